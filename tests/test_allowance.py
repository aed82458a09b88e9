import re
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT
from design_text import edited, replaced
from meadow import allowance, cli
from meadow import design as designs
from meadow import layout

SMALL = ROOT / "tests" / "cases" / "allowance" / "small.spice"
# node totals of the small cell in fF
SMALL_TOTALS = {"in": 7.0, "out": 7.0, "fold": 14.0, "gp": 4.0, "nb": 6.0, "tail": 3.0, "nk": 101.0, "cf": 1.0}


def design_with(text, tmp_path, **values):
    for node, value in {**SMALL_TOTALS, **values}.items():
        text = edited(text, "parasitics", node, value)
    path = tmp_path / "csa.toml"
    path.write_text(text)
    return path


def check(design, netlist, tmp_path, monkeypatch, capsys, *extra):
    monkeypatch.chdir(ROOT)
    code = cli.main(["allowance", str(design), str(netlist), "--work", str(tmp_path / "work"), *extra])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def printed(output):
    return {match[1]: float(match[2]) for match in re.finditer(r"^(\w+)_ff = (\S+)", output, re.M)}


def one_line(error):
    lines = error.splitlines()
    assert len(lines) == 1, error
    assert lines[0].startswith("meadow: ")
    return lines[0]


# BOUNDS
def test_small_cell_at_its_allowances(tmp_path, design_text, monkeypatch, capsys):
    code, output, error = check(design_with(design_text, tmp_path), SMALL, tmp_path, monkeypatch, capsys)
    assert (code, error) == (0, "")
    assert printed(output) == pytest.approx(SMALL_TOTALS)


@pytest.mark.parametrize("node, value, passes", [
    ("tail", 2.99, False),  # just above
    ("tail", 3.15, True),  # 0.15 fF short, within 5%
    ("tail", 3.16, False),  # 0.16 fF short, past 5%
    ("cf", 0.99, False),
    ("cf", 1.09, True),  # within the 0.1 fF floor
    ("cf", 1.11, False),
    ("nk", 100.9, False),
    ("nk", 106.3, True),
    ("nk", 106.4, False),
])
def test_each_bound(node, value, passes, tmp_path, design_text, monkeypatch, capsys):
    code, _, error = check(design_with(design_text, tmp_path, **{node: value}), SMALL, tmp_path, monkeypatch, capsys)
    if passes:
        assert (code, error) == (0, "")
        return
    assert code == 1
    line = one_line(error)
    figure = SMALL_TOTALS[node]
    if value < figure:
        assert f"{node} carries {figure:.2f} fF in {SMALL}, above its allowance of {value:.2f} fF" in line
    else:
        assert f"{node} carries {figure:.2f} fF in {SMALL}, {value - figure:.2f} fF below its allowance" in line


def test_every_node_outside_is_named(tmp_path, design_text, monkeypatch, capsys):
    for values in ({"tail": 2.5, "fold": 20.0}, {"tail": 4.0, "fold": 13.0}):
        code, _, error = check(design_with(design_text, tmp_path, **values), SMALL, tmp_path, monkeypatch, capsys)
        assert code == 1
        line = one_line(error)
        assert "fold carries 14.00 fF" in line and "tail carries 3.00 fF" in line


def test_node_without_allowance_is_held_at_zero(tmp_path, design_text, monkeypatch, capsys):
    path = design_with(design_text, tmp_path)
    path.write_text(re.sub(r"^tail = .*\n", "", path.read_text(), flags=re.M))
    assert "tail" not in designs.load(path).parasitics
    code, _, error = check(path, SMALL, tmp_path, monkeypatch, capsys)
    assert code == 1
    assert "tail carries 3.00 fF" in one_line(error) and "above its allowance of 0.00 fF" in error


# JUNCTIONS
def test_junctions_land_on_their_nets():
    transistors = [
        allowance.Transistor("X1", ("tail", "g", "vss", "vss"), "nfet"),
        allowance.Transistor("X2", ("in", "g", "tail", "vss"), "nfet"),
        allowance.Transistor("X3", ("fold", "g", "vdd", "vdd"), "pfet"),
    ]
    found = allowance.junctions(transistors, {"X1": (1.0, 10.0), "X2": (2.0, 20.0), "X3": (3.0, 30.0)})
    # a source on its bulk carries no junction
    assert found == {"tail": 21.0, "in": 2.0, "fold": 3.0, "vss": 23.0, "vdd": 3.0}
    swapped = allowance.junctions(transistors[1:2], {"X2": (20.0, 2.0)})
    assert swapped["tail"] == 2.0 and swapped["in"] == 20.0


def test_pieces_of_an_rc_extraction_land_on_their_nets(tmp_path):
    text = SMALL.read_text().replace("Cw0 in vss", "Cw0 in__label0xt1 vss__label5xt0").replace(
        "Cw4 fold vdd", "Cw4 fold__a_1t0 vdd__label4xn3")
    text = text.replace(".ends csa", "Rw0 in in__label0xt1 210.5\nRw1 fold fold__a_1t0 12\n.ends csa")
    path = tmp_path / "extracted.spice"
    path.write_text(text)
    wires = allowance.wiring(allowance.read(path, "csa"))
    assert wires["in"] == pytest.approx(7e-15) and wires["fold"] == pytest.approx(14e-15)
    assert not any("__" in net for net in wires)


@pytest.mark.parametrize("line, message", [("Rw0 in fold 210.5", "a wiring resistor joins two nets"),
                                           ("Rw0 in in__label0xt1 2x0", "unreadable resistance")])
def test_garbled_wiring_resistor_fails(tmp_path, line, message):
    path = tmp_path / "extracted.spice"
    path.write_text(SMALL.read_text().replace(".ends csa", f"{line}\n.ends csa"))
    with pytest.raises(allowance.AllowanceError, match=message):
        allowance.read(path, "csa")


# UNREADABLE INPUT
def variant(tmp_path, change):
    path = tmp_path / "extracted.spice"
    path.write_text(change(SMALL.read_text()))
    return path


BAD_NETLISTS = {
    "missing tail": (lambda text: re.sub(r"^Cw[67] .*\n(\+.*\n)?", "", text, flags=re.M),
                     "no net tail, which the allowance tail needs"),
    "missing out": (lambda text: text.replace(" out ", " outx ").replace("Cw3 out", "Cw3 outx"),
                    "no net out"),
    "garbled value": (lambda text: text.replace("tail vss 2.0e-15", "tail vss 2.0x-15"), ":11: unreadable capacitance: Cw6 tail vss"),
    "garbled line": (lambda text: text.replace("Cw8 nk vdd", "Cw8 nk vdd 3e-15 extra"), ":14: unreadable line"),
    "stray word": (lambda text: text.replace(".ends csa", "capacitance 3\n.ends csa"), ":17: unreadable line"),
    "unknown device": (lambda text: text.replace("sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__res_high_po"),
                       ":4: a device that the check does not know"),
    "garbled parameter": (lambda text: text.replace("l=2 w=2", "l=2 w=two"), ":4: unreadable value of w"),
    "other cell": (lambda text: text.replace(".subckt csa", ".subckt mux4"), "subcircuit 'mux4' is not the cell csa"),
    "no ends": (lambda text: text.replace(".ends csa\n", ""), "subcircuit csa has no .ends"),
    "line outside": (lambda text: text + "Cw9 in vss 1e-15\n", ":18: unreadable line outside the subcircuit"),
    "empty": (lambda text: "* nothing\n", "no subcircuit csa"),
}


@pytest.mark.parametrize("case", BAD_NETLISTS)
def test_unreadable_netlist_fails(case, tmp_path, design_text, monkeypatch, capsys):
    change, message = BAD_NETLISTS[case]
    code, output, error = check(design_with(design_text, tmp_path), variant(tmp_path, change), tmp_path, monkeypatch,
                                capsys)
    assert code == 2
    assert output == ""
    assert message in one_line(error)


@pytest.mark.parametrize("kind", ["missing", "directory"])
def test_missing_netlist_fails(kind, tmp_path, design_text, monkeypatch, capsys):
    path = tmp_path / "csa.spice"
    if kind == "directory":
        path.mkdir()
    code, _, error = check(design_with(design_text, tmp_path), path, tmp_path, monkeypatch, capsys)
    assert code == 2
    assert one_line(error) == (f"meadow: {path}: no such extracted netlist" if kind == "missing"
                               else f"meadow: {path}: is a directory, not an extracted netlist")


def test_unknown_corner_and_kit_fail(tmp_path, design_text, monkeypatch, capsys):
    design = design_with(design_text, tmp_path)
    code, _, error = check(design, SMALL, tmp_path, monkeypatch, capsys, "--corner", "slow")
    assert code == 2 and "has no corner 'slow'" in one_line(error)
    monkeypatch.setenv("PDK", "nokit")
    code, _, error = check(design, SMALL, tmp_path, monkeypatch, capsys)
    assert code == 2 and "kit 'nokit' is not on this machine" in one_line(error)


def test_transistors_without_the_ports_fail(tmp_path, design_text, monkeypatch, capsys):
    path = variant(tmp_path, lambda text: text.replace(" ikrum ", " ").replace(
        "Cw8", "X1 tail vdd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1\nCw8"))
    code, _, error = check(design_with(design_text, tmp_path), path, tmp_path, monkeypatch, capsys)
    assert code == 2 and "the subcircuit lacks the ports ikrum" in one_line(error)


def test_failed_simulation_fails(tmp_path, design_text, monkeypatch, capsys):
    # no model bin of the kit takes a 0.1 um wide device
    path = variant(tmp_path, lambda text: text.replace(
        "Cw8", "X1 tail vdd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.1 l=1\nCw8"))
    code, output, error = check(design_with(design_text, tmp_path), path, tmp_path, monkeypatch, capsys)
    assert code == 2 and output == ""
    assert "ngspice failed on" in one_line(error)


def test_command_line_exit_codes(tmp_path, design_text):
    design = design_with(design_text, tmp_path, tail=2.99)
    result = subprocess.run([sys.executable, "-m", "meadow", "allowance", str(design), str(SMALL)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "tail carries 3.00 fF" in one_line(result.stderr)
    result = subprocess.run([sys.executable, "-m", "meadow", "allowance", str(design), str(tmp_path / "none.spice")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2
    assert "no such extracted netlist" in one_line(result.stderr)


# THE COMMITTED LAYOUT
@pytest.fixture(scope="module")
def extracted():
    gds = ROOT / "build" / "gds" / "csa.gds"
    assert gds.is_file(), f"{gds} is missing: run make layout before the tests"
    assert shutil.which("signoff"), "signoff is not on PATH"
    result = subprocess.run(["signoff", "extract", "signoff/csa.toml", "csa"], cwd=ROOT, capture_output=True,
                            text=True)
    path = ROOT / "build" / "extracted" / "csa.spice"
    assert result.returncode == 0 and path.is_file(), result.stdout + result.stderr
    return path


def test_committed_layout_within_its_allowances(extracted, tmp_path, monkeypatch, capsys):
    code, output, error = check(ROOT / "designs" / "csa.toml", extracted, tmp_path, monkeypatch, capsys)
    assert (code, error) == (0, "")
    assert set(printed(output)) == set(SMALL_TOTALS)


def magic_tail(gds, folder):
    """Wiring on the tail and the diffusions that touch it, from Magic's own extraction of the flattened cell."""
    design = designs.load(ROOT / "designs" / "csa.toml")
    plan = layout.layout_plan(design)
    track = next(track for track in plan.tracks.values() if track.net == "tail" and not plan.bare(track))
    x, y = min(track.xs) / 1000, track.y / 1000
    folder.mkdir()
    shutil.copy(gds, folder / "csa.gds")
    (folder / "count.tcl").write_text("\n".join([
        "drc off", "gds read csa.gds", f"load {design.cell}", "select top cell", "expand", "flatten flat",
        "load flat", f"box values {x}um {y}um {x}um {y}um", "label tail c m3", "extract do local",
        "extract no resistance", "extract all", 'puts "COUNTED"', "quit -noprompt", ""]))
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(layout.MAGICRC), "count.tcl"],
                            cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert "COUNTED" in result.stdout, result.stdout + result.stderr
    text = (folder / "flat.ext").read_text()
    scale = re.search(r"^scale (\S+) (\S+) (\S+)$", text, re.M)
    capacitance, length = float(scale[2]) * 1e-18, float(scale[3]) * 1e-8  # attofarads, micrometres
    wiring = sum(float(value) for value in re.findall(r'^node "tail" \S+ (\S+) ', text, re.M))
    wiring += sum(float(value) for value in re.findall(r'^cap "tail" "[^"]+" (\S+)$', text, re.M))
    wiring += sum(float(value) for value in re.findall(r'^cap "[^"]+" "tail" (\S+)$', text, re.M))
    diffusions = []
    for line in text.splitlines():
        if line.startswith("device ") and '"tail"' in line:
            found = re.findall(r'"tail" \d+ (\d+),(\d+)', line)
            assert found, line
            diffusions += [(int(area) * length ** 2, int(perimeter) * length) for area, perimeter in found]
    return wiring * capacitance, diffusions


def test_tail_against_a_second_count(extracted, tmp_path):
    """The check's tail against Magic's own extraction and a separate ngspice run of its diffusions."""
    found = {node.name: node for node in allowance.check(ROOT / "designs" / "csa.toml", extracted,
                                                          limits=ROOT / "signoff" / "csa.limits.toml",
                                                          work=tmp_path / "work")}
    wiring, diffusions = magic_tail(ROOT / "build" / "gds" / "csa.gds", tmp_path / "magic")
    # two pair sources on each side and the tail sink's drain
    assert len(diffusions) == 5
    assert found["tail"].wiring == pytest.approx(wiring, rel=0.02)

    # Each diffusion as the drain of an idle nfet at the tail's 0.35 V, the operating point of the device
    # listing at tt, so only the drain junction is read.
    from meadow import pdk

    kit = pdk.kit()
    lines = ["tail diffusions alone", f".lib {kit.library_path()} tt", ".temp 27", "vt t 0 0.35"]
    for index, (area, perimeter) in enumerate(diffusions):
        lines.append(f"x{index} t 0 0 0 {kit.model('nfet')} w=0.42 l=1 ad={area:.6g} pd={perimeter:.6g}")
    lines += [".control", "op"] + [f"print @m.x{index}.m{kit.model('nfet')}[capbd]" for index in range(len(diffusions))]
    lines += [".endc", ".end", ""]
    (tmp_path / "diffusions.sp").write_text("\n".join(lines))
    (tmp_path / ".spiceinit").write_text("\n".join([*kit.init, "set num_threads=1"]) + "\n")
    result = subprocess.run(["ngspice", "-b", "diffusions.sp"], cwd=tmp_path, capture_output=True, text=True)
    values = [float(value) for value in re.findall(r"\[capbd\] = (\S+)", result.stdout)]
    assert result.returncode == 0 and len(values) == 5, result.stdout + result.stderr
    assert found["tail"].junctions == pytest.approx(sum(values), rel=0.05)
    assert found["tail"].total == pytest.approx(wiring + sum(values), rel=0.03)
