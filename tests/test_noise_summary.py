import subprocess

import pytest

from conftest import ROOT
from meadow import design, lookup, noise_summary, predict
from meadow.noise_summary import SummaryError

# Figures outside their tolerance, listed on signoff/pending as meadow:miss:noise_summary_schematic and
# meadow:miss:noise_summary_extracted. The schematic's ENC is 7.6% low, because the layer's gain stage has no
# second pole and misses the peaking from 30 to 100 MHz. After extraction M4's share is 4.8 points high and
# M13's 2.7 points low, with the total within 0.4%.
LISTED_MISSES = {
    "schematic": ["enc"],
    "extracted": ["share_m4"],
}


@pytest.fixture(scope="module")
def first_cut():
    return design.load(ROOT / "designs" / "csa.toml")


@pytest.fixture(scope="module")
def typical():
    return predict.corners(ROOT / "signoff" / "csa.limits.toml")["tt"]


def layer(first_cut, typical, tables, parasitics):
    nfet, pfet = lookup.load("nfet", "tt", tables), lookup.load("pfet", "tt", tables)
    result = predict.figures(first_cut, nfet, pfet, typical, parasitics=parasitics)
    return result["figures"]["enc_e"], noise_summary.layer_devices(result["shares"])


def side_by_side(enc, shares, measured):
    rows = [f"ENC {enc:.1f} e- predicted, {measured.enc_e:.1f} e- in ngspice"]
    for name in noise_summary.largest(measured.shares, 10):
        rows.append(f"{name:6} {shares.get(name, 0.0) * 100:5.1f}% {measured.shares[name] * 100:5.1f}%")
    return "\n".join(rows)


def held(case, enc, shares, measured):
    found = noise_summary.misses(enc, shares, measured)
    assert found == LISTED_MISSES[case], side_by_side(enc, shares, measured)


# AGAINST NGSPICE
def test_noise_of_each_device_on_the_schematic(first_cut, typical, design_tables, tmp_path):
    schematic = ROOT / "cells" / "csa.spice"
    measured = noise_summary.run(schematic, schematic, typical, first_cut, folder=tmp_path)
    # G_Q from the same run; 14.47 mV/ke- when this was written
    assert 13 < measured.gq * 1000 * noise_summary.ELECTRON * 1e3 < 16
    enc, shares = layer(first_cut, typical, design_tables, parasitics=False)
    held("schematic", enc, shares, measured)


def test_noise_of_each_device_after_extraction(first_cut, typical, design_tables, tmp_path):
    gds = ROOT / "build" / "gds" / "csa.gds"
    assert gds.is_file(), f"{gds} is missing: run make layout before the tests"
    result = subprocess.run(["signoff", "extract", "signoff/csa.toml", "csa"], cwd=ROOT, capture_output=True,
                            text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    extracted = ROOT / "build" / "extracted" / "csa.spice"
    measured = noise_summary.run(extracted, ROOT / "cells" / "csa.spice", typical, first_cut, folder=tmp_path)
    assert measured.devices.get(noise_summary.DUMMIES, 0.0) < 1e-3 * measured.total
    enc, shares = layer(first_cut, typical, design_tables, parasitics=True)
    held("extracted", enc, shares, measured)


def test_the_layer_prints_the_error_of_the_closed_form(design_tables):
    result = subprocess.run(["python3", "-m", "meadow", "equations", "designs/csa.toml", "--tables",
                             str(design_tables), "--corner", "tt"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert any(line.startswith("closed_form_error_pct = -") for line in result.stdout.splitlines())


# THE SUMMARY'S PARSER
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
SCHEMATIC = f"""* two devices
.subckt csa in out ibias ikrum vdd vss
Xm4_1 fold in vss vss {NFET} w=5.0 l=1.0 nf=1
Xm4_2 fold in vss vss {NFET} w=5.0 l=1.0 nf=1
Xm13 tail kb vss vss {NFET} w=0.42 l=8.0 nf=1
.ends csa
"""
EXTRACTED = f""".subckt csa in out ibias ikrum vdd vss
X0 vss in fold vss {NFET} ad=0.7 pd=5.3 as=0.7 ps=5.3 w=5 l=1
X1 fold in vss vss {NFET} ad=0.7 pd=5.3 as=0.7 ps=5.3 w=5 l=1
X2 tail kb vss vss {NFET} ad=0.1 pd=1.4 as=0.1 ps=1.4 w=0.42 l=8
X3 vss vss vss vss {NFET} ad=0.1 pd=1.4 as=0 ps=0 w=0.42 l=1
.ends csa
"""


def owners():
    return noise_summary.mapping(noise_summary.instances(SCHEMATIC), noise_summary.instances(EXTRACTED))


def summary_text(values, total=None, gain="14.5"):
    lines = [f"gq_mv_per_ke = {gain}"] if gain else []
    if total is not False:
        total = total if total is not None else sum(value ** 2 for value in values.values()) ** 0.5
        lines.append(f"onoise_total = {total:.6e}")
    for name, value in values.items():
        lines.append(f"onoise_total.m.xdut.{name}.m{NFET} = {value:.6e}")
        lines.append(f"onoise_total.m.xdut.{name}.m{NFET}.id = {value:.6e}")
    return "\n".join(lines) + "\n"


def test_extracted_devices_map_by_nets_and_size():
    assert owners() == {"x0": "m4", "x1": "m4", "x2": "m13", "x3": noise_summary.DUMMIES}


def test_summary_sums_fingers_and_reads_g_q():
    found = noise_summary.parse(summary_text({"x0": 3e-4, "x1": 4e-4, "x2": 1e-4, "x3": 0.0}), owners())
    assert found.devices["m4"] == pytest.approx(25e-8)
    assert found.shares["m4"] == pytest.approx(25 / 26)
    assert found.enc_e == pytest.approx(26e-8 ** 0.5 / (14.5e-3 / (1000 * noise_summary.ELECTRON))
                                        / noise_summary.ELECTRON)


def wires(values):
    return "".join(f"onoise_total_r.xdut.{name} = {value:.6e}\nonoise_total_r.xdut.{name}_thermal = {value:.6e}\n"
                   f"onoise_total_r.xdut.{name}_1overf = 0.000000e+00\n" for name, value in values.items())


def test_wiring_resistors_are_summed_as_wiring():
    devices = {"x0": 3e-4, "x1": 4e-4, "x2": 1e-4, "x3": 0.0}
    resistors = {"rw0": 2e-5, "rw1": 1e-5}
    total = (sum(value ** 2 for value in devices.values()) + sum(value ** 2 for value in resistors.values())) ** 0.5
    found = noise_summary.parse(summary_text(devices, total=total) + wires(resistors), owners())
    assert found.devices[noise_summary.WIRING] == pytest.approx(5e-10)
    assert found.devices["m4"] == pytest.approx(25e-8)


def test_wiring_resistor_listed_twice_fails():
    devices = {"x0": 3e-4, "x1": 4e-4, "x2": 1e-4, "x3": 0.0}
    text = summary_text(devices) + wires({"rw0": 1e-9}) + "onoise_total_r.xdut.rw0 = 1e-9\n"
    with pytest.raises(SummaryError, match="listed twice"):
        noise_summary.parse(text, owners())


def test_pieces_of_extracted_nets_map_to_their_devices():
    text = EXTRACTED.replace("X1 fold in vss", "X1 fold__a_1t0 in__label0xt2 vss__label5xt1")
    assert noise_summary.mapping(noise_summary.instances(SCHEMATIC), noise_summary.instances(text))["x1"] == "m4"


@pytest.mark.parametrize("text, message", [
    (summary_text({"x0": 3e-4, "x1": 4e-4, "x2": 1e-4, "x3": 0.0}, total=False), "no total output noise"),
    (summary_text({}, total=1e-3), "no noise of any instance"),
    (summary_text({"x0": 3e-4, "x1": 4e-4, "x2": 1e-4, "x3": 0.0}, gain=None), "no G_Q"),
    ("", "no G_Q"),
    (summary_text({"x0": 3e-4, "x1": 4e-4, "x2": 1e-4, "x3": 0.0}).replace("e-04\n", "e-04x\n", 1),
     "unreadable number"),
    (summary_text({"x0": 3e-4, "x1": 4e-4, "x2": 1e-4, "x3": 0.0}).replace("gq_mv_per_ke = 14.5", "gq_mv_per_ke = n/a"),
     "unreadable number"),
    (summary_text({"x0": 3e-4, "x1": 4e-4, "x2": 1e-4, "x3": 0.0, "x9": 1e-4}), "no design device for x9"),
    (summary_text({"x0": 3e-4, "x1": 4e-4, "x3": 0.0}), "lacks x2"),
    (summary_text({"x0": 3e-4, "x1": 4e-4, "x2": 1e-4, "x3": 0.0}, total=6e-4), "add up to"),
    (summary_text({"x0": 3e-4}) + "onoise_total.xdut.x0 = 1e-4\n", "unreadable noise summary line"),
])
def test_missing_or_garbled_summary_fails(text, message):
    with pytest.raises(SummaryError, match=message):
        noise_summary.parse(text, owners())


def test_continued_instance_is_read_whole():
    continued = EXTRACTED.replace(f"X2 tail kb vss vss {NFET} ad=0.1", f"X2 tail kb vss vss {NFET}\n+ ad=0.1", 1)
    assert "\n+ ad=0.1" in continued
    assert noise_summary.instances(continued) == noise_summary.instances(EXTRACTED)
    with pytest.raises(SummaryError, match="continuation line with nothing to continue"):
        noise_summary.instances("+ w=1\n" + EXTRACTED)


def test_unmatched_or_ambiguous_device_fails():
    stray = EXTRACTED.replace("X2 tail kb vss", "X2 tail kb nk")
    with pytest.raises(SummaryError, match="x2 .* matches no schematic device"):
        noise_summary.mapping(noise_summary.instances(SCHEMATIC), noise_summary.instances(stray))
    lost = EXTRACTED.replace(f"X2 tail kb vss vss {NFET} ad=0.1 pd=1.4 as=0.1 ps=1.4 w=0.42 l=8\n", "")
    with pytest.raises(SummaryError, match="no extracted instance of m13"):
        noise_summary.mapping(noise_summary.instances(SCHEMATIC), noise_summary.instances(lost))
    twin = SCHEMATIC.replace(".ends", f"Xm14 tail kb vss vss {NFET} w=0.42 l=8.0 nf=1\n.ends")
    with pytest.raises(SummaryError, match="matches m13, m14"):
        noise_summary.mapping(noise_summary.instances(twin), noise_summary.instances(EXTRACTED))


def test_missing_netlist_fails(first_cut, typical, tmp_path):
    with pytest.raises(SummaryError, match="the netlist is missing"):
        noise_summary.run(tmp_path / "none.spice", ROOT / "cells" / "csa.spice", typical, first_cut)


# THE COMPARISON
def test_largest_in_both_orders():
    assert noise_summary.largest({"a": 0.5, "b": 0.3, "c": 0.2}, 2) == ["a", "b"]
    assert noise_summary.largest({"a": 0.2, "b": 0.3, "c": 0.5}, 2) == ["c", "b"]


def test_tolerances_at_their_edges():
    measured = noise_summary.Summary(1.0, 1.0, {"a": 0.5, "b": 0.3, "c": 0.2})
    enc = measured.enc_e
    assert noise_summary.misses(enc * 1.049, {"a": 0.529, "b": 0.271, "c": 0.2}, measured) == []
    assert noise_summary.misses(enc * 1.051, {"a": 0.531, "b": 0.269, "c": 0.2}, measured) == \
        ["enc", "share_a", "share_b"]
    assert noise_summary.misses(enc * 0.949, {"a": 0.5, "b": 0.3}, measured) == ["enc", "share_c"]


def test_layer_sources_group_by_device():
    grouped = noise_summary.layer_devices({"M4 thermal": 0.4, "M4 flicker": 0.1, "M3 unit 1": 0.2,
                                           "M3 unit 2": 0.1, "MNB to M10 and M8": 0.2})
    assert grouped == pytest.approx({"m4": 0.5, "m3": 0.3, "mnb": 0.2})
    with pytest.raises(SummaryError, match="names no device"):
        noise_summary.layer_devices({"series resistor": 0.1})
