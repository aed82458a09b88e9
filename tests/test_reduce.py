import os
import subprocess
from pathlib import Path

import pytest

from meadow import reduce
from meadow.reduce import ReduceError

ROOT = Path(__file__).resolve().parent.parent
PIECES = ROOT / "tests" / "cases" / "mesh" / "pieces.spice"


def merged(text=None, nets=reduce.MERGED):
    return reduce.merge(PIECES.read_text() if text is None else text, "csa", nets)


# MERGING
def test_supply_pieces_join_their_ports():
    reduction = merged()
    assert reduction.resistors == {"vdd": 3, "vss": 2}
    assert reduction.kept == 5
    assert reduction.capacitors == 1  # C4 between two pieces of vdd
    lines = reduction.text.splitlines()
    assert "X0 fold__a_1t0 in__label0xt1 vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.7 pd=5.3 as=0.7 ps=5.3 w=5 l=1" in lines
    assert "X1 out__label1xt0 gp fold__a_1t1 vdd sky130_fd_pr__pfet_g5v0d10v5 ad=1.1 pd=8.5 as=1.1 ps=8.5 w=4 l=0.5" in lines
    assert "C1 out__label1xt0 vdd 1.5f" in lines and "C3 vdd vss 4.0f" in lines
    assert "Rw5 in in__label0xt1 210.5" in lines and "Rw9 fold__a_1t0 fold__a_1t1 12.0" in lines
    assert not any("vdd__" in line or "vss__" in line for line in lines)


def test_only_the_named_nets_are_merged():
    reduction = merged(nets=("vdd",))
    assert reduction.resistors == {"vdd": 3}
    assert "Rw3 vss vss__label5xt0 0.2" in reduction.text


def test_a_net_whose_name_begins_another_is_not_taken():
    text = PIECES.read_text().replace("gp fold", "vddx fold")
    assert " vddx " in merged(text).text


def test_written_file_names_its_source(tmp_path):
    output = tmp_path / "reduced" / "csa.spice"
    reduce.write(PIECES, output, "csa")
    first = output.read_text().splitlines()[0]
    assert first.startswith("* csa, Magic's RC extraction") and "python3 -m meadow reduce" in first


@pytest.mark.parametrize("change, message", [
    (("Rw9 fold__a_1t0 fold__a_1t1 12.0", "Rw9 fold__a_1t0 vdd__label4xt0 12.0"), "a resistor joins two nets"),
    (("Rw9 fold__a_1t0 fold__a_1t1 12.0", "Rw9 fold__a_1t0 gp 12.0"), "a resistor joins two nets"),
    (("Rw9 fold__a_1t0 fold__a_1t1 12.0", "Rw9 fold__a_1t0 12.0"), "unreadable resistor"),
    (("C2 fold__a_1t1 vss__label5xt1 3.0f", "C2 fold__a_1t1 3.0f"), "unreadable capacitor"),
    (("Rw9 fold__a_1t0 fold__a_1t1 12.0", "Rw9 fold__a_1t0 fold__a_1t1 12x0"), "unreadable resistor"),
    (("C2 fold__a_1t1 vss__label5xt1 3.0f", "C2 fold__a_1t1 vss__label5xt1 three"), "unreadable capacitor"),
    (("C2 fold__a_1t1", "L2 fold__a_1t1"), "does not know"),
    ((".subckt csa", ".subckt mux4"), "subcircuit 'mux4' is not the cell csa"),
    ((" vdd vss\n", " vdd\n"), "has no port vss"),
    ((".ends csa\n", ""), "has no .ends"),
    ((".ends csa\n", ".ends csa\nC9 in vss 1f\n"), "outside the subcircuit"),
])
def test_garbled_extractions_fail(change, message):
    text = PIECES.read_text()
    assert change[0] in text
    with pytest.raises(ReduceError, match=message):
        merged(text.replace(*change))


def test_an_extraction_without_supply_resistance_fails():
    text = "\n".join(line for line in PIECES.read_text().splitlines()
                     if not (line.startswith("Rw") and ("vdd" in line or "vss" in line)))
    with pytest.raises(ReduceError, match="no RC extraction"):
        merged(text)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ReduceError):
        reduce.write(tmp_path / "absent.spice", tmp_path / "out.spice", "csa")


def test_command_line(tmp_path):
    output = tmp_path / "csa.spice"
    result = subprocess.run(["python3", "-m", "meadow", "reduce", str(PIECES), str(output)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "vdd: 3 wiring resistors merged" in result.stdout and output.is_file()
    result = subprocess.run(["python3", "-m", "meadow", "reduce", str(tmp_path / "absent.spice"), str(output)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0 and "absent.spice" in result.stderr


# FIGURES OF THE CHECK
def points(out, idd, **nodes):
    found = {"v(out)": out, "i(vdd)": idd, "v(vdd)": 3.3}
    found |= {f"v(xdut.{name})": value for name, value in nodes.items()}
    return found


@pytest.mark.parametrize("first, second", [(1.0005, 1.0002), (1.0002, 1.0005)])
def test_largest_shift_is_taken_in_either_order(first, second):
    full = points(1.2, -4.5e-6, a=first, b=second, vdd__label4xt0=3.2998)
    reduced = points(1.2001, -4.5e-6, a=1.0, b=1.0)
    figures = reduce.compare(full, reduced)
    assert figures["node_shift_uv"] == pytest.approx(500)
    assert figures["node_shift_at"] == ("v(xdut.a)" if first > second else "v(xdut.b)")
    assert figures["out_shift_uv"] == pytest.approx(100)


@pytest.mark.parametrize("first, second", [(3.2997, 3.2999), (3.2999, 3.2997)])
def test_largest_supply_drop_is_taken_in_either_order(first, second):
    full = points(1.2, -4.5e-6, a=1.0, vdd__label4xt0=first, vdd__label4xt1=second, vss__label5xt0=150e-6)
    figures = reduce.compare(full, points(1.2, -4.5e-6, a=1.0))
    assert figures["supply_drop_uv"] == pytest.approx(300)


def test_a_vss_piece_is_held_against_ground():
    full = points(1.2, -4.5e-6, a=1.0, vdd__label4xt0=3.3, vss__label5xt0=450e-6)
    assert reduce.compare(full, points(1.2, -4.5e-6, a=1.0))["supply_drop_uv"] == pytest.approx(450)


@pytest.mark.parametrize("full, reduced, message", [
    ({"v(out)": 1.2, "v(xdut.a)": 1.0}, points(1.2, -4.5e-6, a=1.0), "lacks i\\(vdd\\)"),
    (points(1.2, -4.5e-6, a=1.0, vdd__label4xt0=3.3), {"i(vdd)": -4.5e-6, "v(xdut.a)": 1.0}, "lacks"),
    (points(1.2, -4.5e-6, vdd__label4xt0=3.3), points(1.2, -4.5e-6, b=1.0), "share no internal node"),
    (points(1.2, -4.5e-6, a=1.0, b=1.0), points(1.2, -4.5e-6, a=1.0, b=1.0), "no piece of vdd, vss"),
])
def test_missing_figures_fail(full, reduced, message):
    with pytest.raises(ReduceError, match=message):
        reduce.compare(full, reduced)


# HAND CALCULATION
# A 1 kOhm piece of vdd feeds 200 kOhm in series to ground, with out half way down; merged, the piece is gone.
DIVIDER = """.subckt csa in out ibias ikrum vdd vss
{wire}
Rtop {top} mid 50k
Rmiddle mid out 50k
Rbottom out vss 100k
Rin in vss 1meg
Rbias ibias vss 1meg
Rkrum ikrum vss 1meg
.ends csa
"""


def test_check_against_a_divider(tmp_path, monkeypatch, capsys):
    full = tmp_path / "full.spice"
    full.write_text(DIVIDER.format(wire="Rw0 vdd vdd__label4xt0 1k", top="vdd__label4xt0"))
    reduced = tmp_path / "reduced.spice"
    reduced.write_text(DIVIDER.format(wire="", top="vdd"))
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    monkeypatch.chdir(ROOT)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(reduced), SIGNOFF_VDD="3.3", SIGNOFF_CDET="100f", SIGNOFF_CLOAD="30f")
    reduce.check(full, environment)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    # the input and bias resistors draw from the deck's sources, not from vdd
    current_full, current_reduced = 3.3 / 201e3, 3.3 / 200e3
    assert float(printed["supply_drop_uv"]) == pytest.approx(current_full * 1e3 * 1e6, rel=1e-3)
    assert float(printed["out_shift_uv"]) == pytest.approx((1.65 - 3.3 * 100 / 201) * 1e6, rel=1e-3)
    assert float(printed["idd_change_pct"]) == pytest.approx((current_reduced / current_full - 1) * 100, rel=1e-3)


def test_check_without_its_inputs_fails(tmp_path, monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.chdir(ROOT)
    assert reduce.main([str(PIECES)]) == 1
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "absent"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(PIECES))
    for name, value in (("SIGNOFF_VDD", "3.3"), ("SIGNOFF_CDET", "100f"), ("SIGNOFF_CLOAD", "30f")):
        monkeypatch.setenv(name, value)
    assert reduce.main([str(PIECES)]) == 1
    assert "mesh:" in capsys.readouterr().err
