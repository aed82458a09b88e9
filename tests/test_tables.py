import json
import math
import re
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT
from meadow import lookup, pdk, tables

GRID = "tests/cases/tables_grid.toml"
BOLTZMANN = 1.380649e-23
THERMAL_VOLTAGE = BOLTZMANN * 300.15 / 1.602176634e-19


@pytest.fixture(scope="module")
def plain_tables(tmp_path_factory):
    """nfet at tt with ngspice binning on total width, as it does without the kit's start-up lines."""
    kit = pdk.kit()
    folder = tmp_path_factory.mktemp("plain")
    grid = tables.load_grid(ROOT / GRID, "test")
    messages = []
    meta = tables.build(kit, "nfet", "tt", grid, folder / "run", folder / "nfet_tt.npz", init=(),
                        progress=messages.append)
    return lookup.Table(folder / "nfet_tt.npz"), meta, messages


def table(test_tables, device):
    return lookup.load(device, "tt", folder=test_tables[0])


# SCREENING
def test_refused_geometry_is_recorded_and_left_out(plain_tables):
    found, meta, messages = plain_tables
    refused = {(entry["fingers"], entry["width_um"], entry["length_um"]): entry["reason"] for entry in meta["refused"]}
    assert refused[(4, 5.0, 0.5)] == "Pclm = -0.576224 is not positive."
    assert refused[(4, 1.0, 4.0)].startswith("Vsat at current temperature")
    assert any("refused w=5 l=0.5 nf=4" in message for message in messages)
    assert not found.valid[1, 1, 0]
    with pytest.raises(tables.TableError, match="refused W = 5 um, L = 0.5 um, nf = 4 .*Pclm"):
        found.point(width=5, length=0.5, vgs=1.0, vds=1.5, vsb=0, temp=27, fingers=4)
    # every geometry that was not refused is swept
    kept = np.argwhere(found.valid)
    assert len(kept) == meta["geometries"] - len(meta["refused"])
    for f, w, l in kept:
        assert np.all(np.isfinite(found.values["gm"][f, w, l]))


def test_kit_binning_accepts_the_same_geometry(test_tables):
    nfet = table(test_tables, "nfet")
    assert nfet.meta["refused"] == []
    assert nfet.meta["init"] == list(pdk.kit().init)
    assert nfet.valid.all()
    # four fingers of 5 um carry about four times one finger
    single = nfet.point(width=5, length=0.5, vgs=1.5, vds=1.5, vsb=0, temp=27)
    quad = nfet.point(width=5, length=0.5, vgs=1.5, vds=1.5, vsb=0, temp=27, fingers=4)
    assert quad["id"] / single["id"] == pytest.approx(4, rel=0.05)
    assert quad["id_w"] == pytest.approx(single["id_w"], rel=0.05)


def test_refusal_is_read_from_the_log():
    log = ("Fatal: Pclm = -0.576224 is not positive.\n"
           "Fatal error: detected during BSIM4v5.5.0 parameter checking for \n"
           "    model xg7:nhv_model.14 of device instance m.xg7.msky130_fd_pr__nfet_g5v0d10v5\n")
    assert tables.refusal(log) == ("g7", "Pclm = -0.576224 is not positive.")
    assert tables.refusal("Doing analysis at TEMP = 27\n") is None
    with pytest.raises(tables.TableError, match="cannot be read"):
        tables.refusal("Fatal error: detected during parameter checking for something else\n")


def test_any_other_ngspice_error_names_deck_and_log(tmp_path, monkeypatch, root):
    library = tmp_path / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    library.parent.mkdir(parents=True)
    library.write_text(".lib tt\n.model broken nmos level=54 version=4.5 wrongparameter=(\n.endl tt\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    grid = tables.load_grid(root / GRID, "test")
    with pytest.raises(tables.TableError, match=r"ngspice failed on .*screen\.sp .*see .*screen\.log"):
        tables.build(pdk.kit(), "nfet", "tt", grid, tmp_path / "run", tmp_path / "nfet_tt.npz")
    assert not (tmp_path / "nfet_tt.npz").exists()


@pytest.mark.parametrize("line", ["Error: no such vector vm#branch", "DC solution failed -",
                                  "op simulation(s) aborted"])
def test_error_lines_are_found(line):
    assert tables._errors(f"Note: all is well\n{line}\n") == [line]


def test_missing_ngspice_fails(monkeypatch):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(tables.TableError, match="ngspice is not installed"):
        tables.ngspice_version()


# AGAINST A DIRECT SIMULATION
@pytest.mark.parametrize("device, vgs", [("nfet", 1.0), ("pfet", 1.2)])
def test_table_against_a_direct_simulation(test_tables, tmp_path, device, vgs):
    found = table(test_tables, device)
    where = dict(width=5, length=1, vgs=vgs, vds=1.5, vsb=0.5, temp=27)
    value = found.point(**where)
    sim = tables.direct(pdk.kit(), device, "tt", tmp_path, **where)

    assert value["gm"] == pytest.approx(sim["gm_op"], rel=0.01)
    assert value["id"] == pytest.approx(sim["id"], rel=0.01)
    assert value["vth"] == pytest.approx(sim["vth_op"], rel=0.01)
    assert value["vdsat"] == pytest.approx(sim["vdsat_op"], rel=0.01)
    # derivatives of the terminal current
    assert value["gm"] == pytest.approx(sim["gm_difference"], rel=0.02)
    assert value["gds"] == pytest.approx(sim["gds_difference"], rel=0.05)
    assert value["gmbs"] == pytest.approx(sim["gmbs_difference"], rel=0.05)
    # capacitances and transit frequency from small-signal AC
    assert value["cgg"] == pytest.approx(sim["cgg_ac"], rel=0.02)
    assert value["cgd"] == pytest.approx(sim["cgd_ac"], rel=0.02)
    assert value["cgs"] == pytest.approx(sim["cgs_ac"], rel=0.02)
    # the charge rows of drain and source, with their signs
    for name in ("cdd", "cds", "css", "csg"):
        assert value[name] == pytest.approx(sim[f"{name}_ac"], rel=0.02, abs=1e-18), name
    assert value["css"] > 0 and value["csg"] < 0
    assert value["ft"] == pytest.approx(sim["ft_gain"], rel=0.05)
    check_noise(found.noise_at(**where), sim, where["temp"])


def check_noise(noise, sim, temp):
    # total drain noise at 1 kHz, 100 kHz and 100 MHz, where the channel noise is nearly all of it
    def total(frequency):
        return noise["thermal"] + noise["flicker_1k"] * (frequency / 1e3) ** -noise["flicker_exponent"]

    assert total(1e3) == pytest.approx(sim["noise_1k"], rel=0.03)
    assert total(1e5) == pytest.approx(sim["noise_100k"], rel=0.03)
    assert total(1e8) == pytest.approx(sim["noise_100m"], rel=0.03)
    assert noise["thermal"] == pytest.approx(sim["noise_100m"], rel=0.03)
    assert noise["gamma"] == pytest.approx(noise["thermal"] / (4 * BOLTZMANN * (temp + 273.15) * sim["gm_op"]),
                                           rel=0.01)


@pytest.mark.parametrize("device, temp", [("nfet", 85), ("pfet", -40)])
def test_table_temperature_against_a_direct_simulation(test_tables, tmp_path, device, temp):
    # the deck sets .temp in the netlist, the table sets the option inside one model load
    where = dict(width=1, length=4, vgs=1.2, vds=0.5, vsb=0, temp=temp)
    value = table(test_tables, device).point(**where)
    sim = tables.direct(pdk.kit(), device, "tt", tmp_path, **where)
    assert value["gm"] == pytest.approx(sim["gm_op"], rel=0.01)
    assert value["id"] == pytest.approx(sim["id"], rel=0.01)
    assert value["vth"] == pytest.approx(sim["vth_op"], rel=0.01)
    # VDS = 0.5 V is the other noise drain voltage of the test grid
    check_noise(table(test_tables, device).noise_at(**where), sim, temp)


@pytest.mark.parametrize("device, vgs", [("nfet", 1.03), ("pfet", 1.23)])
def test_lookup_between_grid_points(test_tables, tmp_path, device, vgs):
    # VGS, L and VDS off the coarse test grid, at unequal fractions of their steps
    where = dict(width=5, length=1.5, vgs=vgs, vds=1.1, vsb=0, temp=27)
    value = table(test_tables, device).point(**where)
    sim = tables.direct(pdk.kit(), device, "tt", tmp_path, **where)
    assert value["id"] == pytest.approx(sim["id"], rel=0.05)
    assert value["gm"] == pytest.approx(sim["gm_op"], rel=0.08)
    assert value["gds"] == pytest.approx(sim["gds_difference"], rel=0.25)
    assert value["cgg"] == pytest.approx(sim["cgg_ac"], rel=0.02)


def test_weak_inversion_gm_id_against_the_slope(test_tables):
    # in weak inversion ID rises by e for every n U_T of VGS, so gm/ID = 1/(n U_T)
    nfet = table(test_tables, "nfet")
    low = nfet.point(width=5, length=1, vgs=0.2, vds=1.5, vsb=0, temp=27)
    high = nfet.point(width=5, length=1, vgs=0.4, vds=1.5, vsb=0, temp=27)
    middle = nfet.point(width=5, length=1, vgs=0.3, vds=1.5, vsb=0, temp=27)
    slope_factor = 0.2 / (THERMAL_VOLTAGE * math.log(high["id"] / low["id"]))
    assert 1.2 < slope_factor < 3.0
    assert middle["gm_id"] == pytest.approx(1 / (slope_factor * THERMAL_VOLTAGE), rel=0.05)


@pytest.mark.parametrize("vgs", [1.0, 1.04])
def test_inverse_lookup_returns_the_bias(test_tables, vgs):
    nfet = table(test_tables, "nfet")
    forward = nfet.point(width=5, length=1, vgs=vgs, vds=1.5, vsb=0, temp=27)
    back = nfet.at_gm_id(forward["gm_id"], width=5, length=1, vds=1.5, vsb=0, temp=27)
    assert back["vgs"] == pytest.approx(vgs, abs=1e-6)
    assert back["id"] == pytest.approx(forward["id"], rel=1e-6)
    assert back["gm"] == pytest.approx(forward["gm"], rel=1e-6)


def test_no_current_leaves_gm_id_out(test_tables):
    nfet = table(test_tables, "nfet")
    value = nfet.point(width=5, length=1, vgs=1.5, vds=0, vsb=0, temp=27)
    assert value["id"] == pytest.approx(0, abs=1e-12) and value["gds"] > 0
    assert "gm_id" not in value
    with pytest.raises(tables.TableError, match="no figure 'gm_id'"):
        lookup.worst([nfet], "gm_id", width=5, length=1, vgs=1.5, vds=0, vsb=0)


def test_temperature_moves_the_threshold(test_tables):
    nfet = table(test_tables, "nfet")
    cold, hot = (nfet.point(width=5, length=1, vgs=1.0, vds=1.5, vsb=0, temp=temp)["vth"] for temp in (-40, 85))
    assert cold - hot == pytest.approx(0.15, abs=0.07)


# EDGES OF THE GRID
EDGE = dict(width=5, length=1, vgs=1.0, vds=1.5, vsb=0, temp=27)


@pytest.mark.parametrize("change, message", [
    ({"length": 0.49}, "L = 0.49 um is outside"),
    ({"length": 4.01}, "L = 4.01 um is outside"),
    ({"vds": -0.01}, "VDS = -0.01 V is outside"),
    ({"vds": 3.31}, "VDS = 3.31 V is outside"),
    ({"vsb": -0.01}, "VSB = -0.01 V is outside"),
    ({"vsb": 0.51}, "VSB = 0.51 V is outside"),
    ({"vgs": -0.01}, "VGS = -0.01 V is outside"),
    ({"vgs": 3.31}, "VGS = 3.31 V is outside"),
    ({"temp": 30}, "temperature"),
    ({"width": 2}, "finger width"),
    ({"fingers": 2}, "finger count"),
])
def test_lookup_just_past_an_edge_fails(test_tables, change, message):
    nfet = table(test_tables, "nfet")
    with pytest.raises(tables.TableError, match=message):
        nfet.point(**{**EDGE, **change})


@pytest.mark.parametrize("change, where", [
    ({"length": 0.5}, (0, 1, 0, 1, 0, 3, 10)),
    ({"length": 4}, (0, 1, 3, 1, 0, 3, 10)),
    ({"vds": 3.3}, (0, 1, 1, 1, 0, 4, 10)),
    ({"vsb": 0.5}, (0, 1, 1, 1, 1, 3, 10)),
    ({"vgs": 3.3}, (0, 1, 1, 1, 0, 3, 33)),
])
def test_lookup_on_an_edge_holds(test_tables, change, where):
    nfet = table(test_tables, "nfet")
    assert nfet.point(**{**EDGE, **change})["id"] == pytest.approx(float(nfet.values["id"][where]), rel=1e-6)


def test_gm_id_past_either_end_fails(test_tables):
    nfet = table(test_tables, "nfet")
    where = dict(width=5, length=1, vds=1.5, vsb=0, temp=27)
    gm = nfet.values["gm"][0, 1, 1, 1, 0, 3]
    current = nfet.values["id"][0, 1, 1, 1, 0, 3]
    ratio = gm / current
    peak, least = np.nanmax(ratio), ratio[-1]
    assert nfet.at_gm_id(peak * 0.999, **where)["vgs"] < 0.8
    assert nfet.at_gm_id(least * 1.001, **where)["vgs"] > 3.2
    with pytest.raises(tables.TableError, match="above the largest"):
        nfet.at_gm_id(peak * 1.001, **where)
    with pytest.raises(tables.TableError, match="below the least"):
        nfet.at_gm_id(least * 0.999, **where)


def test_noise_outside_its_subgrid_fails(test_tables):
    nfet = table(test_tables, "nfet")
    with pytest.raises(tables.TableError, match="VDS of the noise subgrid = 3.3 V is outside"):
        nfet.noise_at(**{**EDGE, "vds": 3.3})


# TABLE FILES
def test_missing_table_fails(tmp_path):
    with pytest.raises(tables.TableError, match=r"no table for nfet at tt: .*nfet_tt\.npz is missing"):
        lookup.load("nfet", "tt", folder=tmp_path)


def test_garbled_table_fails(tmp_path):
    (tmp_path / "nfet_tt.npz").write_bytes(b"this is not a table")
    with pytest.raises(tables.TableError, match="not a readable table"):
        lookup.load("nfet", "tt", folder=tmp_path)


def test_cut_table_fails(test_tables, tmp_path):
    data = (test_tables[0] / "nfet_tt.npz").read_bytes()
    (tmp_path / "nfet_tt.npz").write_bytes(data[:len(data) // 2])
    with pytest.raises(tables.TableError, match="not a readable table"):
        lookup.load("nfet", "tt", folder=tmp_path)


def test_table_without_an_array_fails(test_tables, tmp_path):
    with np.load(test_tables[0] / "nfet_tt.npz") as data:
        arrays = {name: data[name] for name in data.files if name != "gm"}
    np.savez(tmp_path / "nfet_tt.npz", **arrays)
    with pytest.raises(tables.TableError, match="not a readable table"):
        lookup.load("nfet", "tt", folder=tmp_path)


def test_table_of_another_shape_fails(test_tables, tmp_path):
    with np.load(test_tables[0] / "nfet_tt.npz") as data:
        arrays = {name: data[name] for name in data.files}
    arrays["gm"] = arrays["gm"][:, :, :1]
    np.savez(tmp_path / "nfet_tt.npz", **arrays)
    with pytest.raises(tables.TableError, match="do not match"):
        lookup.load("nfet", "tt", folder=tmp_path)


def test_made_up_kit_fails(test_tables):
    with pytest.raises(pdk.KitError, match="'nokit' is not on this machine"):
        lookup.load("nfet", "tt", folder=test_tables[0], kit="nokit")
    with pytest.raises(pdk.KitError, match="no process corner 'xx'"):
        lookup.load("nfet", "xx", folder=test_tables[0])


@pytest.mark.parametrize("arguments, message", [
    (["--kit", "nokit"], "kit 'nokit' is not on this machine"),
    (["--device", "nmos"], "no device 'nmos'"),
    (["--corner", "xx"], "no process corner 'xx'"),
    (["--grid", "huge"], "no grid 'huge'"),
])
def test_command_line_refuses_bad_arguments(root, tmp_path, arguments, message):
    result = subprocess.run([sys.executable, "-m", "meadow", "tables", "--output", str(tmp_path), *arguments],
                            cwd=root, capture_output=True, text=True)
    assert result.returncode == 2
    assert message in result.stderr
    assert not list(tmp_path.iterdir())


def test_command_line_shows_progress_and_writes_the_manifest(test_tables):
    folder, output = test_tables
    assert "2 tables of 16 geometries on the test grid, 2 at a time" in output
    assert re.search(r"nfet tt: 16 geometries in \d+ s, 0 refused \(\d/2\)", output)
    manifest = json.loads((folder / "manifest.json").read_text())
    entry = manifest["tables"]["pfet_tt"]
    assert entry["file"] == "pfet_tt.npz"
    assert entry["kit"] == "sky130A" and entry["corner"] == "tt" and entry["grid"] == "test"
    assert entry["temperatures_c"] == [-40, 27, 85]
    assert entry["ngspice"] == tables.ngspice_version()
    assert entry["refused"] == []
    assert entry["axes"]["lengths_um"] == [0.5, 1, 2, 4]


# GRID FILE
@pytest.mark.parametrize("old, new, message", [
    ("lengths = [0.5, 1, 2, 4]", "lengths = [1, 0.5, 2, 4]", "rise strictly"),
    ("lengths = [0.5, 1, 2, 4]", "lengths = [0.4, 1, 2, 4]", "outside"),
    ("widths = [1, 5]", "widths = [1, \"five\"]", "not a number"),
    ("step = 0.1}", "step = 0.07}", "whole number of"),
    ("vgs = [0.6, 1.0, 1.2, 1.5]", "vgs = [0.65, 1.0]", "not points of the sweep"),
    ("vds = [0.5, 1.5]", "vds = [0.75]", "not points of the sweep"),
    ("[grid.test.noise]", "[grid.test.other]", "unknown keys"),
    ("fingers = [1, 4]", "fingers = [1.5]", "whole number"),
])
def test_bad_grid_is_named(tmp_path, root, old, new, message):
    text = (root / GRID).read_text()
    assert old in text
    path = tmp_path / "grid.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(tables.TableError, match=message):
        tables.load_grid(path, "test")


def test_missing_or_garbled_grid_file_fails(tmp_path):
    with pytest.raises(tables.TableError, match="no such grid file"):
        tables.load_grid(tmp_path / "absent.toml", "test")
    (tmp_path / "grid.toml").write_text("[grid.test\n")
    with pytest.raises(tables.TableError, match="not valid TOML"):
        tables.load_grid(tmp_path / "grid.toml", "test")


def test_project_grids_cover_the_sizing(root):
    for name in ("sizing", "full"):
        grid = tables.load_grid(root / "designs" / "tables.toml", name)
        assert grid.lengths[0] == 0.5 and grid.lengths[-1] >= 8
        assert grid.widths[0] == 0.42 and grid.widths[-1] >= 10
        for axis in (grid.vgs(), grid.vds, grid.vsb):
            assert axis[0] == 0 and axis[-1] >= 3.3
        assert grid.temps == (-40, 27, 85)


# PICKING THE LEAST AND GREATEST
@pytest.mark.parametrize("values, lowest, key", [
    ({"tt": 12.0, "ss": 10.0}, True, "ss"),
    ({"tt": 10.0, "ss": 12.0}, True, "tt"),
    ({"tt": 12.0, "ss": 10.0}, False, "tt"),
    ({"tt": 10.0, "ss": 12.0}, False, "ss"),
])
def test_extreme_in_both_orders(values, lowest, key):
    assert lookup.extreme(values, lowest) == (key, values[key])


def test_extreme_refuses_nothing_or_nan():
    with pytest.raises(tables.TableError, match="nothing"):
        lookup.extreme({})
    with pytest.raises(tables.TableError, match="no finite value"):
        lookup.extreme({"tt": 1.0, "ss": math.nan})


class Fake:
    def __init__(self, corner, values):
        self.corner, self.values = corner, values
        self.axes = {"temps": np.array([-40.0, 85.0])}

    def point(self, temp, **where):
        return {"gm_id": self.values[temp]}


@pytest.mark.parametrize("first, second, expected", [
    ({-40.0: 9.0, 85.0: 7.0}, {-40.0: 8.0, 85.0: 7.5}, ("tt", 85.0)),
    ({-40.0: 8.0, 85.0: 7.5}, {-40.0: 9.0, 85.0: 7.0}, ("ss", 85.0)),
    ({-40.0: 6.0, 85.0: 7.0}, {-40.0: 8.0, 85.0: 7.5}, ("tt", -40.0)),
])
def test_worst_corner_and_temperature(first, second, expected):
    key, value = lookup.worst([Fake("tt", first), Fake("ss", second)], "gm_id", lowest=True)
    assert key == expected
    assert value == min([*first.values(), *second.values()])


def test_worst_refuses_tables_of_two_grids():
    first, second = Fake("tt", {-40.0: 1.0, 85.0: 2.0}), Fake("ss", {-40.0: 1.0, 85.0: 2.0})
    first.meta, second.meta = {"grid": "sizing"}, {"grid": "full"}
    with pytest.raises(tables.TableError, match="different grids"):
        lookup.worst([first, second], "gm_id")


def test_table_of_another_grid_fails(test_tables):
    with pytest.raises(tables.TableError, match="built on the test grid, not the sizing grid"):
        lookup.load("nfet", "tt", folder=test_tables[0], grid="sizing")


def test_worst_names_an_unknown_figure():
    with pytest.raises(tables.TableError, match="no figure 'gain'"):
        lookup.worst([Fake("tt", {-40.0: 1.0, 85.0: 2.0})], "gain")


@pytest.mark.parametrize("peak", [2, 5])
def test_strong_branch_starts_at_the_peak(peak):
    # gm/ID rises to its peak, then falls; a target on both sides must land on the falling side
    ratio = np.concatenate([np.linspace(10, 20, peak + 1), np.linspace(19, 2, 9 - peak)])
    current = np.ones(len(ratio))
    index, fraction = lookup.strong_branch(ratio * current, current, 15.0, "test")
    assert index >= peak
    assert ratio[index] >= 15.0 >= ratio[index + 1]
    assert ratio[index] + fraction * (ratio[index + 1] - ratio[index]) == pytest.approx(15.0)


def test_strong_branch_without_current_fails():
    with pytest.raises(tables.TableError, match="no current flows"):
        lookup.strong_branch(np.zeros(4), np.zeros(4), 10.0, "test")


def test_highest_crossing_is_taken():
    # a second, steeper plateau below the moderate-inversion bump, as the long kit devices have
    ratio = np.array([33.0, 30.0, 20.0, 17.4, 18.2, 15.0, 10.0, 5.0])
    current = np.ones(len(ratio))
    index, fraction = lookup.strong_branch(ratio, current, 17.8, "test")
    assert index == 4
    index, fraction = lookup.strong_branch(ratio, current, 25.0, "test")
    assert index == 1


def test_direct_simulation_without_its_figures_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(tables, "run_ngspice", lambda folder, deck, text, init: (0, "gm_op = 1e-5\n", folder / "x.log"))
    with pytest.raises(tables.TableError, match="not from two noise spectra"):
        tables.direct(pdk.kit(), "nfet", "tt", tmp_path, width=5, length=1, vgs=1, vds=1.5, vsb=0)
    output = "noise_plot = Noise Spectral Density Curves\n" * 2 + "gm_op = 1e-5\n"
    monkeypatch.setattr(tables, "run_ngspice", lambda folder, deck, text, init: (0, output, folder / "x.log"))
    with pytest.raises(tables.TableError, match="no figure vth_op"):
        tables.direct(pdk.kit(), "nfet", "tt", tmp_path, width=5, length=1, vgs=1, vds=1.5, vsb=0)


def test_noise_without_a_figure_is_refused(test_tables, tmp_path):
    with np.load(test_tables[0] / "nfet_tt.npz") as data:
        arrays = {name: data[name] for name in data.files}
    arrays["noise_thermal"][0, 1, 1, 1, 0, 1, 1] = np.nan
    np.savez(tmp_path / "nfet_tt.npz", **arrays)
    broken = lookup.load("nfet", "tt", folder=tmp_path)
    with pytest.raises(tables.TableError, match="no valid noise figure"):
        broken.noise_at(width=5, length=1, vgs=1.0, vds=1.5, vsb=0, temp=27)


def test_table_under_another_name_fails(test_tables, tmp_path):
    (tmp_path / "nfet_tt.npz").write_bytes((test_tables[0] / "pfet_tt.npz").read_bytes())
    with pytest.raises(tables.TableError, match="holds pfet at tt, not nfet at tt"):
        lookup.load("nfet", "tt", folder=tmp_path)


def mixed_table(test_tables, tmp_path):
    """The test table with gm/ID at L = 1 um and L = 2 um replaced by curves with the long devices' second
    plateau, and a moderate-inversion bump to 18.2 /V at L = 1 um but only 17.5 /V at L = 2 um."""
    with np.load(test_tables[0] / "nfet_tt.npz") as data:
        arrays = {name: data[name] for name in data.files}
    count = len(arrays["vgs"])
    humped = np.interp(np.arange(count), [0, 4, 7, 9, 12, count - 1], [33, 30, 17.4, 18.2, 15, 2])
    lower = np.interp(np.arange(count), [0, 4, 7, 9, 12, count - 1], [33, 30, 17.0, 17.5, 15, 2])
    for l, ratio in ((1, humped), (2, lower)):
        current = 1e-9 * np.exp(np.cumsum(ratio) * 0.1)
        arrays["id"][0, 1, l, 1, 0, 3] = current
        arrays["gm"][0, 1, l, 1, 0, 3] = ratio * current
    np.savez(tmp_path / "nfet_tt.npz", **arrays)
    return lookup.load("nfet", "tt", folder=tmp_path)


def test_neighbours_on_two_branches_are_not_blended(test_tables, tmp_path):
    mixed = mixed_table(test_tables, tmp_path)
    where = dict(width=5, vds=1.5, vsb=0, temp=27)
    assert mixed.at_gm_id(17.8, length=1, **where)["vgs"] > 0.9
    assert mixed.at_gm_id(17.8, length=2, **where)["vgs"] < 0.75
    with pytest.raises(tables.TableError, match="cannot be blended"):
        mixed.at_gm_id(17.8, length=1.4, **where)
    # below both peaks the neighbours agree
    assert 0.9 < mixed.at_gm_id(16.0, length=1.4, **where)["vgs"] < 1.3
