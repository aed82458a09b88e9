import re
import subprocess
import sys

import pytest

from meadow import cli
from meadow import design as designs

from design_text import HEADER, replaced


# EDITS OF THE COMMITTED DESIGN
def drop_tables(text, prefix):
    kept = []
    current = None
    for line in text.splitlines(keepends=True):
        match = HEADER.match(line)
        if match:
            current = match[1]
        if current is None or not current.startswith(prefix):
            kept.append(line)
    return "".join(kept)


def with_value(table, key, value):
    return lambda text: replaced(text, table, key, f"{key} = {value}")


BAD_TEXT = {
    "w nan": (with_value("device.m4", "w", "nan"), "device m4: 'w' = nan is not a finite number"),
    "l inf": (with_value("device.m9", "l", "inf"), "device m9: 'l' = inf is not a finite number"),
    "cdet nan": (with_value("design", "cdet_ff", "nan"), "[design]: 'cdet_ff' = nan is not a finite number"),
    "cdet minus inf": (with_value("design", "cdet_ff", "-inf"), "[design]: 'cdet_ff' = -inf is not a finite number"),
    "capacitor nan": (with_value("capacitor.cf", "w", "nan"), "capacitor cf: 'w' = nan is not a finite number"),
    "parasitic nan": (with_value("parasitics", "nk", "nan"), "[parasitics]: 'nk' = nan is not a finite number"),
    "cdet past the top": (with_value("design", "cdet_ff", "1000.5"), "'cdet_ff' = 1000.5 is outside 0.0 to 1000.0"),
    "cdet below zero": (with_value("design", "cdet_ff", "-0.1"), "'cdet_ff' = -0.1 is outside 0.0 to 1000.0"),
    "misspelt key": (lambda text: replaced(text, "design", "ikrum_na", "ikrum_nA = 20"),
                     "[design] has unknown keys ['ikrum_nA']"),
    "extra key": (lambda text: replaced(text, "design", "cell", 'cell = "csa"\nikrum_ua = 0.02'),
                  "[design] has unknown keys ['ikrum_ua']"),
    "unknown table": (lambda text: text + '\n[devices.m15]\nkind = "nfet"\nw = 1.0\nl = 1.0\n',
                      "unknown tables or keys ['devices']"),
    "unknown top-level key": (lambda text: "version = 2\n" + text, "unknown tables or keys ['version']"),
    "device as a scalar": (lambda text: 'device = "m4"\n' + drop_tables(text, "device."),
                           "'device' must be the table [device], not 'm4'"),
    "parasitics as a scalar": (lambda text: "parasitics = 3\n" + drop_tables(text, "parasitics"),
                               "'parasitics' must be the table [parasitics], not 3"),
    "design as a scalar": (lambda text: 'design = "csa"\n' + drop_tables(text, "design"),
                           "'design' must be the table [design], not 'csa'"),
    "w off grid": (with_value("device.m4", "w", "5.005"),
                   "device m4: 'w' = 5.005 um is not on the 10 nm grid"),
    "l off grid": (with_value("device.m9", "l", "1.005"),
                   "device m9: 'l' = 1.005 um is not on the 10 nm grid"),
    "l on a 5 nm step": (with_value("device.m13", "l", "8.005"),
                         "device m13: 'l' = 8.005 um is not on the 10 nm grid"),
    "capacitor off grid": (with_value("capacitor.ck", "l", "19.001"),
                           "capacitor ck: 'l' = 19.001 um is not on the 10 nm grid"),
    # matched groups, with either device changed
    "m1 longer": (with_value("device.m1", "l", "2.0"),
                  "the input pair must be of equal units, but m1 and m2 differ in l (2.0 and 1.0)"),
    "m2 longer": (with_value("device.m2", "l", "2.0"),
                  "the input pair must be of equal units, but m1 and m2 differ in l (1.0 and 2.0)"),
    "m1 wider": (with_value("device.m1", "w", "0.5"),
                 "the input pair must be of equal units, but m1 and m2 differ in w (0.5 and 0.42)"),
    "m2 wider": (with_value("device.m2", "w", "0.5"),
                 "the input pair must be of equal units, but m1 and m2 differ in w (0.42 and 0.5)"),
    "m2 with more fingers": (with_value("device.m2", "fingers", "3"),
                             "the input pair must be of equal units, but m1 and m2 differ in fingers (2 and 3)"),
    "m1 as a stack": (lambda text: replaced(text, "device.m1", "fingers", "stack = 2"),
                      "the input pair must be of equal units, but m1 and m2 differ in fingers (1 and 2)"),
    "m5 shorter": (with_value("device.m5", "l", "16.0"),
                   "the mirror on ibias must be of equal units, but mpb and m5 differ in l (18.0 and 16.0)"),
    "mpb shorter": (with_value("device.mpb", "l", "16.0"),
                    "the mirror on ibias must be of equal units, but mpb and m5 differ in l (16.0 and 18.0)"),
    "mpr wider": (with_value("device.mpr", "w", "0.5"),
                  "the mirror on ibias must be of equal units, but mpb and mpr differ in w (0.42 and 0.5)"),
    "m8 wider": (with_value("device.m8", "w", "0.42"),
                 "the mirror on nb must be of equal units, but mnb and m8 differ in w (0.6 and 0.42)"),
    "mnb wider": (with_value("device.mnb", "w", "1.0"),
                  "the mirror on nb must be of equal units, but mnb and m10 differ in w (1.0 and 0.6)"),
    "m13 longer": (with_value("device.m13", "l", "10.0"),
                   "the mirror on kb must be of equal units, but mkd and m13 differ in l (8.0 and 10.0)"),
    "mkd longer": (with_value("device.mkd", "l", "10.0"),
                   "the mirror on kb must be of equal units, but mkd and m13 differ in l (10.0 and 8.0)"),
    "m14 of the other kind": (with_value("device.m14", "kind", '"nfet"'),
                              "the mirror on ikrum must be of equal units, but mkp and m14 differ in kind (pfet and nfet)"),
    "mkl wider": (with_value("device.mkl", "w", "0.5"),
                  "the mirror on ikrum must be of equal units, but mkp and mkl differ in w (0.42 and 0.5)"),
}

GOOD_TEXT = {
    "w on grid": with_value("device.m4", "w", "5.01"),
    "l on grid": with_value("device.m9", "l", "1.01"),
    "cdet at zero": with_value("design", "cdet_ff", "0"),
    "cdet at the top": with_value("design", "cdet_ff", "1000"),
    "w at the top": with_value("device.m6", "w", "100.0"),
    "capacitor at the top": with_value("capacitor.cref", "w", "30.0"),
}

DESIGN_COMMANDS = {
    "netlist": lambda design, folder: ["netlist", str(design), "-o", str(folder / "csa.spice")],
    "layout": lambda design, folder: ["layout", str(design), "--tcl-only", "--tcl", str(folder / "csa.tcl"),
                                      "--gds", str(folder / "csa.gds")],
    "budget": lambda design, folder: ["budget", str(design)],
    "equations": lambda design, folder: ["equations", str(design), "--tables", str(folder / "no_tables")],
}


def one_line(text, expected):
    assert "Traceback" not in text
    lines = text.splitlines()
    assert len(lines) == 1, text
    assert lines[0].startswith("meadow: ")
    assert expected in lines[0]


def run(arguments, root):
    return subprocess.run([sys.executable, "-m", "meadow", *arguments], cwd=root, capture_output=True, text=True)


@pytest.fixture
def output(tmp_path):
    folder = tmp_path / "output"
    folder.mkdir()
    return folder


# BAD DESIGNS
@pytest.mark.parametrize("case", BAD_TEXT)
def test_bad_design_stops_netlist_in_one_line(case, tmp_path, output, design_text, root):
    change, message = BAD_TEXT[case]
    path = tmp_path / "csa.toml"
    path.write_text(change(design_text))
    result = run(DESIGN_COMMANDS["netlist"](path, output), root)
    assert result.returncode == 2
    assert result.stdout == ""
    one_line(result.stderr, message)
    assert not (output / "csa.spice").exists()


@pytest.mark.parametrize("command", DESIGN_COMMANDS)
@pytest.mark.parametrize("case", BAD_TEXT)
def test_bad_design_stops_every_command(case, command, tmp_path, output, design_text, root, monkeypatch, capsys):
    change, message = BAD_TEXT[case]
    path = tmp_path / "csa.toml"
    path.write_text(change(design_text))
    monkeypatch.chdir(root)
    assert cli.main(DESIGN_COMMANDS[command](path, output)) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    one_line(captured.err, message)
    assert list(output.iterdir()) == []


def test_misspelt_key_lists_the_known_keys(tmp_path, design_text):
    path = tmp_path / "csa.toml"
    path.write_text(replaced(design_text, "design", "ikrum_na", "ikrum_nA = 20"))
    with pytest.raises(designs.DesignError, match=r"ikrum_nA.*known: cell, cdet_ff, ibias_na, ikrum_na"):
        designs.load(path)


# UNREADABLE DESIGNS
def unreadable(tmp_path, design_text, kind):
    if kind == "directory":
        folder = tmp_path / "csa.toml"
        folder.mkdir()
        return folder, "is a directory, not a design file"
    path = tmp_path / "csa.toml"
    text = replaced(design_text, "device.m4", "role", 'role = "input transistor"  # \u00b5m')
    path.write_bytes(text.encode("latin-1"))
    offset = text.encode("latin-1").index(b"\xb5")
    return path, f"not UTF-8 text (byte 0xb5 at offset {offset})"


@pytest.mark.parametrize("kind", ["directory", "latin-1"])
@pytest.mark.parametrize("command", DESIGN_COMMANDS)
def test_unreadable_design_stops_every_command(kind, command, tmp_path, output, design_text, root, monkeypatch,
                                               capsys):
    path, message = unreadable(tmp_path, design_text, kind)
    monkeypatch.chdir(root)
    assert cli.main(DESIGN_COMMANDS[command](path, output)) == 2
    one_line(capsys.readouterr().err, f"{path}: {message}")


@pytest.mark.parametrize("kind", ["directory", "latin-1"])
def test_unreadable_design_stops_netlist_in_one_line(kind, tmp_path, output, design_text, root):
    path, message = unreadable(tmp_path, design_text, kind)
    result = run(DESIGN_COMMANDS["netlist"](path, output), root)
    assert result.returncode == 2
    one_line(result.stderr, message)


def test_utf8_design_still_loads(tmp_path, design_text):
    path = tmp_path / "csa.toml"
    path.write_text(replaced(design_text, "device.m4", "role", 'role = "input transistor, 5 \u00b5m"'),
                    encoding="utf-8")
    assert designs.load(path).devices["m4"].role == "input transistor, 5 \u00b5m"


# OUTPUT PATHS
@pytest.mark.parametrize("arguments, message", [
    (["netlist", "designs/csa.toml", "-o", "{folder}"], "{folder}: is a directory, not a file for the netlist"),
    (["layout", "designs/csa.toml", "--tcl-only", "--tcl", "{folder}", "--gds", "{folder}/csa.gds"],
     "{folder}: is a directory, not a file for the Magic Tcl"),
    (["layout", "designs/csa.toml", "--tcl-only", "--tcl", "{folder}/csa.tcl", "--gds", "{folder}"],
     "{folder}: is a directory, not a file for the GDS"),
    (["netlist", "designs/csa.toml", "-o", "{file}/csa.spice"], "{file} is a file, not a directory"),
    (["tables", "--grid", "test", "--grid-file", "tests/cases/tables_grid.toml", "--corner", "tt", "--device", "nfet",
      "--output", "{file}"], "{file}: is a file, not a directory for the tables"),
])
def test_output_path_of_the_wrong_kind_stops_in_one_line(arguments, message, tmp_path, root):
    folder = tmp_path / "taken"
    folder.mkdir()
    file = tmp_path / "plain"
    file.write_text("kept\n")
    result = run([argument.format(folder=folder, file=file) for argument in arguments], root)
    assert result.returncode == 2
    one_line(result.stderr, message.format(folder=folder, file=file))
    assert list(folder.iterdir()) == []
    assert file.read_text() == "kept\n"


@pytest.mark.parametrize("arguments", [
    ["equations", "designs/csa.toml", "--limits", "{folder}"],
    ["tables", "--grid-file", "{folder}", "--corner", "tt", "--device", "nfet"],
])
def test_other_input_that_is_a_directory_stops_in_one_line(arguments, tmp_path, root, monkeypatch, capsys):
    monkeypatch.chdir(root)
    assert cli.main([argument.format(folder=tmp_path) for argument in arguments]) == 2
    error = capsys.readouterr().err
    one_line(error, f"{tmp_path}: ")
    assert "is a directory" in error.lower()


def test_committed_design_loads(root):
    design = designs.load(root / "designs" / "csa.toml")
    for group, names, keys in designs.MATCHED:
        units = {tuple(getattr(design.devices[name], key) for key in keys) for name in names}
        assert len(units) == 1, group


# DESIGNS JUST INSIDE THE LIMITS
@pytest.mark.parametrize("case", GOOD_TEXT)
def test_design_just_inside_the_limits_passes(case, tmp_path, output, design_text, root):
    path = tmp_path / "csa.toml"
    path.write_text(GOOD_TEXT[case](design_text))
    design = designs.load(path)
    for arguments in (DESIGN_COMMANDS["netlist"](path, output), DESIGN_COMMANDS["budget"](path, output)):
        result = run(arguments, root)
        assert result.returncode == 0, result.stderr
        assert result.stderr == ""
    assert (output / "csa.spice").is_file()
    if case == "w on grid":
        assert design.devices["m4"].w == 5.01
        assert "w=5.01" in (output / "csa.spice").read_text()


def test_layout_takes_a_size_just_on_grid(tmp_path, output, design_text, root):
    path = tmp_path / "csa.toml"
    path.write_text(replaced(design_text, "device.m4", "w", "w = 5.01"))
    result = run(DESIGN_COMMANDS["layout"](path, output), root)
    assert result.returncode == 0, result.stderr
    assert (output / "csa.tcl").is_file()


# GRID RULE
@pytest.mark.parametrize("value, nanometres", [(0.42, 420), (5.01, 5010), (19.0, 19000), (100.0, 100000)])
def test_grid_rule_takes_sizes_on_grid(value, nanometres):
    assert designs.nanometres(value, "size") == nanometres


@pytest.mark.parametrize("value", [5.005, 0.425, 1.0001, 19.999])
def test_grid_rule_refuses_sizes_off_grid(value):
    with pytest.raises(designs.DesignError, match=f"size = {value} um is not on the 10 nm grid"):
        designs.nanometres(value, "size")
