import dataclasses
import math
import os
import re
import subprocess
import sys

import pytest

from conftest import ROOT
from meadow import budget, design, equations, lookup, operating, predict
from meadow.tables import TableError

TEMP = 300.15
THERMAL_VOLTAGE = equations.BOLTZMANN * TEMP / equations.ELECTRON


def run(*arguments, env=None):
    return subprocess.run([sys.executable, "-m", "meadow", "equations", *arguments], cwd=ROOT, capture_output=True,
                          text=True, env=env)


def figures(output):
    found = {}
    for line in output.splitlines():
        match = re.match(r"([a-z0-9_]+) = (\S+)", line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


@pytest.fixture(scope="module")
def printed(design_tables):
    result = run("designs/csa.toml", "--tables", str(design_tables))
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def test_every_asked_figure_is_printed(printed):
    found = figures(printed)
    for name in ("dc_gain_db", "gbp_mhz", "gain_mv_per_ke", "gain_closed_mv_per_ke", "gain_f3_mv_per_ke", "h1", "h2",
                 "enc_e", "enc_15_e", "enc_18_e", "enc0_e", "undershoot_pct", "undershoot_tau_us", "recovery_us"):
        assert name in found and math.isfinite(found[name]), name
    for source in ("M4 thermal", "M4 flicker", "M5", "M10", "M1", "M3"):
        assert any(line.startswith(source + " ") and line.endswith("%") for line in printed.splitlines()), source


def test_return_time_constant_by_hand(printed, root):
    # M1 at I_K/2 = 10 nA in weak inversion: gm_n = I / (n U_T); tau2 = 2 C_F / gm_n
    found = figures(printed)
    current = budget.device_currents(design.load(root / "designs" / "csa.toml"))["m1"]
    gmn = current / (found["slope_nfet"] * THERMAL_VOLTAGE)
    assert found["tau2_ns"] * 1e-9 == pytest.approx(2 * found["cf_ff"] * 1e-15 / gmn, rel=0.05)


def test_gain_bandwidth_by_hand(printed, root):
    # M4 at 3 uA in weak inversion: GBP = I4 / (n U_T) / (2 pi C_Z)
    found = figures(printed)
    current = budget.device_currents(design.load(root / "designs" / "csa.toml"))["m4"]
    gbp = current / (found["slope_nfet"] * THERMAL_VOLTAGE) / (2 * math.pi * found["cz_ff"] * 1e-15)
    assert found["gbp_mhz"] * 1e6 == pytest.approx(gbp, rel=0.05)


def test_undershoot_and_h2_agree(printed):
    found = figures(printed)
    share = 2 * found["kappa_g"] * found["cf_ff"] * 1e-15 / (found["ck_pf"] * 1e-12)
    assert found["undershoot_pct"] == pytest.approx(100 * share, rel=1e-3)
    assert found["h2"] == pytest.approx(share, rel=1e-3)


def test_schematic_leaves_the_allowances_out(design_tables, printed):
    result = run("designs/csa.toml", "--tables", str(design_tables), "--schematic")
    assert result.returncode == 0, result.stderr
    extracted, schematic = figures(printed), figures(result.stdout)
    parasitics = design.load(ROOT / "designs" / "csa.toml").parasitics
    # four digits are printed
    assert extracted["cz_ff"] - schematic["cz_ff"] == pytest.approx(parasitics["out"] * 1e15, abs=0.01)
    assert extracted["cf_ff"] - schematic["cf_ff"] == pytest.approx(parasitics["cf"] * 1e15, abs=0.01)


def test_a_series_resistor_adds_its_term(design_tables, printed):
    result = run("designs/csa.toml", "--tables", str(design_tables), "--rs", "20000", "--input-side", "2")
    assert result.returncode == 0, result.stderr
    assert any(line.startswith("series resistor ") for line in result.stdout.splitlines())
    assert figures(result.stdout)["enc_e"] > figures(printed)["enc_e"]


def refused(result, text):
    assert result.returncode == 2
    assert text in result.stderr
    assert figures(result.stdout) == {}


def test_garbled_design_is_refused(tmp_path, design_tables):
    path = tmp_path / "garbled.toml"
    path.write_text("[design\ncell = csa\n")
    refused(run(str(path), "--tables", str(design_tables)), "not valid TOML")


def test_missing_parameter_is_refused(tmp_path, design_tables, design_text):
    path = tmp_path / "missing.toml"
    path.write_text(design_text.replace("ikrum_na = 20\n", ""))
    refused(run(str(path), "--tables", str(design_tables)), "'ikrum_na' is missing")


def test_missing_tables_are_refused(tmp_path):
    refused(run("designs/csa.toml", "--tables", str(tmp_path)), "no table for nfet at tt")


def test_unknown_corner_is_refused(design_tables):
    refused(run("designs/csa.toml", "--tables", str(design_tables), "--corner", "slow"), "no corner 'slow'")


def test_unknown_kit_is_refused(design_tables):
    refused(run("designs/csa.toml", "--tables", str(design_tables), env={**os.environ, "PDK": "nokit"}),
            "kit 'nokit' is not on this machine")


def test_bad_parasitics_are_refused(tmp_path, design_tables, design_text):
    path = tmp_path / "odd.toml"
    path.write_text(design_text.replace("[parasitics]\n", "[parasitics]\ndrain = 3.0\n"))
    refused(run(str(path), "--tables", str(design_tables)), "nodes that the schematic does not have: drain")


# OPERATING POINT
SIMULATED_NETS = {"in": "in", "out": "out", "vref": "xdut.vref", "fold": "xdut.fold", "tail": "xdut.tail",
                  "nk": "xdut.nk", "gp": "xdut.gp", "nc": "xdut.nc", "gn": "xdut.gn"}
# About twice the worst distance seen on the committed design and the resized copy: 0.6 mV on in, 2.3 on fold,
# 1.7 on nc, 3.4 on gp and gn, 6.9 on vref, 12.8 on the tail, 28 on out and 56 on nk. The solver sets out at
# V_REF, while the pair settles it about 20 mV lower, and takes nk from M3's VGS alone.
NODE_TOLERANCE = {"in": 0.005, "fold": 0.005, "nc": 0.005, "gp": 0.01, "gn": 0.01, "vref": 0.015, "tail": 0.025,
                  "out": 0.05, "nk": 0.1}


def resized(design):
    """M4 with six fingers of 0.5 um, M7 twice as wide and a shorter replica diode, which move in, the folding
    node and V_REF."""
    changes = {"m4": {"fingers": 6, "l": 0.5}, "m7": {"w": 2.0}, "mr": {"l": 12.0}}
    devices = {name: dataclasses.replace(device, **changes.get(name, {})) for name, device in design.devices.items()}
    return dataclasses.replace(design, devices=devices)


@pytest.fixture(params=["committed", "resized"])
def tested_design(request, root):
    committed = design.load(root / "designs" / "csa.toml")
    return committed if request.param == "committed" else resized(committed)


def simulated_point(tested, folder):
    """Node voltages, M4's gm/ID and the supply current from ngspice's op of the design at tt."""
    import jinja2

    from meadow import netlist, pdk

    kit = pdk.kit()
    (folder / "csa.spice").write_text(netlist.render(tested, "tests/test_predict.py"))
    paths = [f"m.xdut.{instance.lower()}.m{kit.model('nfet')}" for instance in tested.devices["m4"].instances()]
    template = jinja2.Template((ROOT / "tests" / "cases" / "csa_operating_point.sp.j2").read_text())
    (folder / "op.sp").write_text(template.render(library=kit.library_path(), cells=folder / "csa.spice",
                                                  cell=tested.cell, ibias=f"{tested.ibias_na:g}n",
                                                  ikrum=f"{tested.ikrum_na:g}n", nets=SIMULATED_NETS.values(),
                                                  paths=paths))
    (folder / ".spiceinit").write_text("\n".join([*kit.init, "set num_threads=1"]) + "\n")
    result = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    printed = dict(re.findall(r"^(\S+) = (\S+)$", result.stdout, re.M))
    wanted = [f"v({net})" for net in SIMULATED_NETS.values()] + ["i(vdd)"]
    wanted += [f"@{path}[{name}]" for path in paths for name in ("gm", "id")]
    missing = [name for name in wanted if name not in printed]
    assert not missing, f"ngspice printed no {missing}: " + result.stdout + result.stderr
    nodes = {node: float(printed[f"v({net})"]) for node, net in SIMULATED_NETS.items()}
    gm = sum(float(printed[f"@{path}[gm]"]) for path in paths)
    current = sum(float(printed[f"@{path}[id]"]) for path in paths)
    return nodes, gm / current, -float(printed["i(vdd)"])


def test_operating_point_against_ngspice(tested_design, design_tables, tmp_path, root):
    nfet, pfet = lookup.load("nfet", "tt", design_tables), lookup.load("pfet", "tt", design_tables)
    nodes, gm_id, supply = simulated_point(tested_design, tmp_path)
    point = operating.solve(tested_design, nfet, pfet, vdd=3.3, temp=27)
    for node, tolerance in NODE_TOLERANCE.items():
        assert point.nodes[node] == pytest.approx(nodes[node], abs=tolerance), node
    assert point.devices["m4"].gm_id == pytest.approx(gm_id, rel=0.03)
    # the hand count leaves out the mirrors' channel-length modulation
    assert budget.supply_current(tested_design) == pytest.approx(supply, rel=0.05)


def test_resized_copy_moves_the_operating_point(design_tables, root):
    nfet, pfet = lookup.load("nfet", "tt", design_tables), lookup.load("pfet", "tt", design_tables)
    committed = design.load(root / "designs" / "csa.toml")
    before = operating.solve(committed, nfet, pfet, vdd=3.3, temp=27).nodes
    after = operating.solve(resized(committed), nfet, pfet, vdd=3.3, temp=27).nodes
    # each shift well past the tolerance above
    for node, least in (("in", 0.1), ("fold", 0.015), ("vref", 0.05)):
        assert abs(after[node] - before[node]) > least, node


def test_least_margin_in_both_orders():
    def device(name, vds):
        return operating.Device(name, 1e-9, vgs=0.5, vds=vds, vsb=0.0, vdsat=0.1, gm=1e-8, gds=1e-10, gmbs=0.0,
                                cgg=1e-15, cgs=1e-15, cgd=1e-16, cdd=1e-16, cds=1e-16, css=1e-15, csg=-1e-15,
                                gamma=1.0, flicker_vg2_1k=0.0, flicker_exponent=1.0)

    first = operating.Operating("tt", 3.3, 27, {}, {"a": device("a", 0.2), "b": device("b", 0.5)})
    second = operating.Operating("tt", 3.3, 27, {}, {"a": device("a", 0.5), "b": device("b", 0.2)})
    assert first.least_margin(["a", "b"])[0] == "a"
    assert second.least_margin(["a", "b"])[0] == "b"
    assert second.least_margin(["a", "b"])[1] == pytest.approx(0.1)


def test_width_between_tabulated_ones(design_tables):
    # 0.6 um lies between 0.42 and 1 um; at equal current density its gm/ID lies between theirs
    nfet = lookup.load("nfet", "tt", design_tables)
    figures = {}
    for width in (0.42, 0.6, 1.0):
        transistor = design.Transistor("m", "nfet", width, 8.0)
        figures[width] = operating.evaluate(nfet, transistor, 150e-9 * width / 0.6, vds=1.0, vsb=0.0, temp=27)
    low, middle, high = (figures[width].gm_id for width in (0.42, 0.6, 1.0))
    assert min(low, high) <= middle <= max(low, high)
    assert figures[0.6].gm == pytest.approx(middle * 150e-9)


def test_stack_is_one_unit_at_n_times_the_current(design_tables):
    pfet = lookup.load("pfet", "tt", design_tables)
    stack = operating.evaluate(pfet, design.Transistor("m3", "pfet", 0.42, 20.0, stack=4), 10e-9, vds=2.5, vsb=0.0,
                               temp=27)
    unit = operating.evaluate(pfet, design.Transistor("u", "pfet", 0.42, 20.0), 40e-9, vds=2.5, vsb=0.0, temp=27)
    assert stack.gm_id == pytest.approx(unit.gm_id, rel=1e-9)
    assert stack.gm == pytest.approx(unit.gm / 4, rel=1e-9)


def test_current_lookup_round_trip(design_tables):
    nfet = lookup.load("nfet", "tt", design_tables)
    found = nfet.at_current(745e-9, width=5, length=1, vds=2.0, vsb=0.0, temp=27)
    back = nfet.point(width=5, length=1, vgs=found["vgs"], vds=2.0, vsb=0.0, temp=27)
    assert back["id"] == pytest.approx(745e-9, rel=1e-3)
    with pytest.raises(TableError, match="above the largest"):
        nfet.at_current(1.0, width=5, length=1, vds=2.0, vsb=0.0, temp=27)
    with pytest.raises(TableError, match="below the least"):
        nfet.at_current(1e-30, width=5, length=1, vds=2.0, vsb=0.0, temp=27)
    with pytest.raises(TableError, match="must be positive"):
        nfet.at_current(-1e-9, width=5, length=1, vds=2.0, vsb=0.0, temp=27)


def test_mim_capacitance_at_each_passives_corner(root):
    # 2 um x 2 um: 2.00 fF/um2 x 2.15^2 = 9.245 fF, 2.23 x 2.245^2 = 11.24 fF, 1.78 x 2.055^2 = 7.517 fF
    cf = design.load(root / "designs" / "csa.toml").capacitors["cf"]
    assert cf.farads("nominal") == pytest.approx(9.245e-15, rel=1e-4)
    assert cf.farads("high") == pytest.approx(11.239e-15, rel=1e-4)
    assert cf.farads("low") == pytest.approx(7.517e-15, rel=1e-4)


def test_corners_of_the_limits_file(root):
    corners = predict.corners(root / "signoff" / "csa.limits.toml")
    assert corners["ss"].passives == "high" and corners["ff"].passives == "low"
    assert corners["tt"].cdet == pytest.approx(100e-15)


def test_garbled_limits_file_is_refused(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[corner]]\nname = 'tt'\nprocess = 'tt'\n")
    with pytest.raises(design.DesignError, match="lacks a readable"):
        predict.corners(path)


# AGAINST THE TRANSISTORS
def test_prediction_against_the_schematic(design_tables, root, tmp_path):
    """The figures of the schematic at tt from ngspice beside the equation layer's, with no wiring."""
    import jinja2

    from meadow import pdk

    template = jinja2.Template((root / "tests" / "cases" / "csa_small_signal.sp.j2").read_text())
    deck = template.render(library=pdk.kit().library_path(), cells=root / "cells" / "csa.spice")
    (tmp_path / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    simulated = figures(result.stdout)
    for name in ("height_mv", "peaking_ns", "gain_db", "noise_uv"):
        assert name in simulated, result.stdout

    printed = run("designs/csa.toml", "--tables", str(design_tables), "--schematic")
    assert printed.returncode == 0, printed.stderr
    predicted = figures(printed.stdout)
    # the 1 ke- peak was 15.96 mV against 15.97 mV when this was written; (4) alone gives 11.3 mV
    assert predicted["gain_mv_per_ke"] == pytest.approx(simulated["height_mv"], rel=0.03)
    assert predicted["peaking_ns"] == pytest.approx(simulated["peaking_ns"], rel=0.15)
    assert abs(predicted["dc_gain_db"] - simulated["gain_db"]) < 3
    # the linear channel has no second pole in the gain stage and was 11% low in ENC here
    # uV over mV per ke- is electrons
    enc = simulated["noise_uv"] / simulated["height_mv"]
    assert predicted["enc_e"] == pytest.approx(enc, rel=0.15)


def test_unknown_or_unreadable_mim_corner_is_refused(tmp_path, monkeypatch):
    from meadow import pdk

    with pytest.raises(pdk.KitError, match="no passives corner 'odd'"):
        pdk.kit().mim("odd")
    folder = tmp_path / "sky130A" / "libs.tech" / "combined" / "continuous"
    folder.mkdir(parents=True)
    (folder / "parameters_cap_high.spice").write_text(".param sw_cap_mim_ca = 2.23e-15\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(pdk.KitError, match="no readable sw_cap_mim_ca"):
        pdk.kit().mim("high")
    with pytest.raises(pdk.KitError, match="are missing"):
        pdk.kit().mim("low")


@pytest.mark.parametrize("content, text", [
    (b"kind = \"analog\"\n# \xff\n", "not UTF-8"),
    (b"corner = 3\n", "list of [[corner]] tables"),
    (b"[[corner]]\nname = \"tt\"\n", "lacks a readable"),
])
def test_unreadable_limits_are_refused(tmp_path, design_tables, content, text):
    path = tmp_path / "limits.toml"
    path.write_bytes(content)
    refused(run("designs/csa.toml", "--tables", str(design_tables), "--limits", str(path)), text)
