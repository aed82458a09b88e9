import os
import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from meadow import cli
from meadow import design as designs
from meadow.views import lef, ports, symbol

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "views"
SCHEMATIC = ROOT / "cells" / "csa.spice"
DOCUMENT = ROOT / "doc" / "csa.md"
GDS = ROOT / "build" / "gds" / "csa.gds"
METALS = {67: "li1", 68: "met1", 69: "met2", 70: "met3", 71: "met4", 72: "met5"}  # GDS layer numbers


@pytest.fixture(scope="module")
def design():
    return designs.load(ROOT / "designs" / "csa.toml")


def subckt_order():
    line = next(line for line in SCHEMATIC.read_text().splitlines() if line.startswith(".subckt"))
    return line.split()[2:]


def project(folder, document_text=None):
    """A copy of the files that the views command reads by default, in folder."""
    for relative in ("designs/csa.toml", "cells/csa.spice", "doc/csa.md"):
        (folder / relative).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / relative, folder / relative)
    if document_text is not None:
        (folder / "doc" / "csa.md").write_text(document_text)
    return folder


def run(capsys, *arguments):
    status = cli.main(["views", *arguments])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


# XSCHEM NETLIST OF AN INSTANCE
def netlist_instance(folder, symbol_text):
    """Netlist tests/cases/views/csa_instance.sch by batch xschem with the given csa.sym beside it."""
    folder.mkdir()
    shutil.copy(CASES / "csa_instance.sch", folder)
    (folder / "csa.sym").write_text(symbol_text)
    home = folder / "home"
    # an empty HOME without .xschem can make xschem exit 1 with no netlist
    (home / ".xschem").mkdir(parents=True)
    output = folder / "netlist"
    output.mkdir()
    # several runs in one second can collide without undo_type memory
    log = folder / "xschem.log"
    command = ["xschem", "-n", "-s", "-q", "-x", "--tcl", "set undo_type memory", "-l", str(log), "-o", str(output),
               "--netlist_filename", "csa_instance.spice", str(folder / "csa_instance.sch")]
    result = subprocess.run(command, cwd=folder, env=dict(os.environ, HOME=str(home)), capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    said = result.stdout + result.stderr + (log.read_text() if log.is_file() else "")
    # xschem exits non-zero after a netlist error, such as an input that nothing drives
    assert result.returncode == 0, said
    path = output / "csa_instance.spice"
    assert path.is_file(), said
    text = path.read_text()
    lines = [line for line in text.splitlines() if line.startswith("x1 ")]
    assert len(lines) == 1, text
    return lines[0], text


def instance_nets(line):
    words = line.split()
    assert words[-1] == "csa", line
    # the test schematic labels the net on each pin n_PIN
    return [word.removeprefix("n_") for word in words[1:-1]]


def test_symbol_instance_lists_the_subckt_order(tmp_path, design):
    path = symbol.write(design, tmp_path, SCHEMATIC, DOCUMENT)
    line, text = netlist_instance(tmp_path / "xschem", path.read_text())
    print(line)
    assert instance_nets(line) == subckt_order() == ["in", "out", "ibias", "ikrum", "vdd", "vss"]
    # no empty .subckt of the cell to shadow the real one
    assert not re.search(r"^\.subckt\s+csa\b", text, re.M | re.I), text


def test_symbol_with_two_pins_swapped_gives_the_wrong_order(tmp_path, design):
    lines = symbol.write(design, tmp_path, SCHEMATIC, DOCUMENT).read_text().splitlines()
    # deliberate test fault: the pin records of in and out exchange places in the file, each keeping its position
    starts = {name: next(index for index, line in enumerate(lines) if line.startswith("B 5 ") and f"name={name} " in line)
              for name in ("in", "out")}
    first, second = sorted(starts.values())
    assert lines[first + 1].startswith("L ") and lines[first + 2].startswith("T ")
    swapped = lines[:first] + lines[second:second + 3] + lines[first + 3:second] + lines[first:first + 3] + lines[second + 3:]
    line, _ = netlist_instance(tmp_path / "xschem", "\n".join(swapped) + "\n")
    assert instance_nets(line) == ["out", "in", "ibias", "ikrum", "vdd", "vss"]
    assert instance_nets(line) != subckt_order()


def test_symbol_pins_and_directions(tmp_path, design):
    text = symbol.write(design, tmp_path, SCHEMATIC, DOCUMENT).read_text()
    assert text.startswith("v {xschem version=3.4.7 file_version=1.2\n")
    pins = re.findall(r"^B 5 \S+ \S+ \S+ \S+ \{name=(\S+) dir=(\S+)\}$", text, re.M)
    assert pins == [("in", "inout"), ("out", "out"), ("ibias", "in"), ("ikrum", "in"), ("vdd", "inout"),
                    ("vss", "inout")]
    assert "type=subcircuit\n" in text and 'format="@name @pinlist @symname"' in text and 'template="name=x1"' in text


def test_symbol_is_the_same_on_a_second_write(tmp_path, design):
    written = []
    for name in ("one", "two"):
        (tmp_path / name).mkdir()
        written.append(symbol.write(design, tmp_path / name, SCHEMATIC, DOCUMENT).read_bytes())
    assert written[0] == written[1]


# PORT TABLE FAULTS
ROW = {"in": "| in | inout | input, after the pad network |",
       "ikrum": "| ikrum | input | I_K = 20 nA drawn out of the pin, reference of the Krummenacher network |",
       "vss": "| vss | supply | ground, substrate and guard ring |"}


def edited_document(edit):
    text = DOCUMENT.read_text()
    for row in ROW.values():
        assert text.count(row) == 1, row
    return edit(text)


DOCUMENT_FAULTS = {
    "no section": (lambda text: text.replace("## Ports\n", "## Pins\n"), "no Ports section"),
    "no table": (lambda text: re.sub(r"(## Ports\n\n)(\|.*\n)+", r"\1The pins follow the netlist.\n", text),
                 "has no table"),
    "extra port": (lambda text: text.replace(ROW["vss"], ROW["vss"] + "\n| trim | input | offset trim |"),
                   "pin trim is not a port of csa"),
    "missing port": (lambda text: text.replace(ROW["ikrum"] + "\n", ""), "lacks ikrum"),
    "bad direction": (lambda text: text.replace(ROW["in"], ROW["in"].replace("inout", "bidir")),
                      "pin in has direction 'bidir'"),
    "pin twice": (lambda text: text.replace(ROW["in"], ROW["in"] + "\n" + ROW["in"]), "pin in is listed twice"),
    "short row": (lambda text: text.replace(ROW["in"], "| in | inout |"), "2 cells where the header has 3"),
    "unknown supply": (lambda text: text.replace(ROW["vss"], "| vss | supply | substrate and guard ring |"),
                       "supply vss is neither power"),
}


@pytest.mark.parametrize("fault", DOCUMENT_FAULTS)
def test_symbol_refuses_a_bad_port_table(fault, tmp_path, design):
    edit, message = DOCUMENT_FAULTS[fault]
    document = tmp_path / "csa.md"
    document.write_text(edited_document(edit))
    with pytest.raises(ports.ViewError, match=re.escape(message)):
        symbol.write(design, tmp_path, SCHEMATIC, document)
    assert not (tmp_path / "csa.sym").exists()


def test_missing_port_table_exits_2(tmp_path, capsys, monkeypatch):
    edit, message = DOCUMENT_FAULTS["no section"]
    monkeypatch.chdir(project(tmp_path, edited_document(edit)))
    status, out, err = run(capsys, "designs/csa.toml", "--output", "views", "--only", "symbol")
    assert status == 2 and f"meadow: {Path('doc/csa.md')}: no Ports section" in err


@pytest.mark.parametrize("missing", ["doc/csa.md", "cells/csa.spice"])
def test_missing_source_exits_2(missing, tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(project(tmp_path))
    (tmp_path / missing).unlink()
    status, out, err = run(capsys, "designs/csa.toml", "--output", "views", "--only", "symbol")
    assert status == 2 and f"{Path(missing)}: no such" in err


def test_netlist_without_the_cell_fails(tmp_path, design):
    schematic = tmp_path / "csa.spice"
    schematic.write_text(SCHEMATIC.read_text().replace(".subckt csa ", ".subckt amp "))
    with pytest.raises(ports.ViewError, match="is not the cell csa"):
        symbol.write(design, tmp_path, schematic, DOCUMENT)


# LEF
def lef_macro(text):
    """SIZE and, for each PIN, its DIRECTION, USE and rectangles by layer, read apart from meadow.views.lef."""
    size = re.search(r"^  SIZE ([\d.]+) BY ([\d.]+) ;$", text, re.M)
    origin = re.search(r"^  ORIGIN (-?[\d.]+) (-?[\d.]+) ;$", text, re.M)
    assert size and origin, text[:400]
    pins = {}
    name = layer = None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["PIN"]:
            name, layer = words[1], None
            pins[name] = {"rects": []}
        elif name and words[:1] == ["END"] and words[1:2] == [name]:
            name = None
        elif name and words[:1] in (["DIRECTION"], ["USE"]):
            pins[name][words[0]] = words[1]
        elif name and words[:1] == ["LAYER"]:
            layer = words[1]
        elif name and words[:1] == ["RECT"]:
            pins[name]["rects"].append((layer, *map(float, words[1:5])))
    return (float(size[1]), float(size[2])), (float(origin[1]), float(origin[2])), pins


def gds_labels(path, cell):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(cell)
    found = {}
    for index in layout.layer_indexes():
        number = layout.get_info(index).layer
        for shape in top.shapes(index).each():
            if shape.is_text():
                found.setdefault(shape.text_string, []).append((METALS.get(number, str(number)),
                                                                shape.text_dpos.x, shape.text_dpos.y))
    return top.dbbox(), found


@pytest.fixture(scope="module")
def written_lef(tmp_path_factory, design):
    assert GDS.is_file(), f"{GDS} is missing; make layout writes it"
    folder = tmp_path_factory.mktemp("lef")
    return lef.write(design, folder, GDS, SCHEMATIC, DOCUMENT)


def test_lef_size_is_the_gds_extent(written_lef):
    box, _ = gds_labels(GDS, "csa")
    (width, height), (x, y), _ = lef_macro(written_lef.read_text())
    assert (width, height) == (round(box.width(), 3), round(box.height(), 3))
    assert (-x, -y) == (round(box.left, 3), round(box.bottom, 3))


def test_lef_has_one_pin_per_port_on_the_metal_of_its_label(written_lef):
    _, labels = gds_labels(GDS, "csa")
    _, _, pins = lef_macro(written_lef.read_text())
    assert list(pins) == subckt_order()
    wanted = {"in": ("INOUT", "ANALOG"), "out": ("OUTPUT", "ANALOG"), "ibias": ("INPUT", "ANALOG"),
              "ikrum": ("INPUT", "ANALOG"), "vdd": ("INOUT", "POWER"), "vss": ("INOUT", "GROUND")}
    for name, pin in pins.items():
        assert (pin.get("DIRECTION"), pin.get("USE")) == wanted[name]
        metals = {metal for metal, _, _ in labels[name]}
        assert len(metals) == 1, labels[name]
        metal = metals.pop()
        assert {layer for layer, *_ in pin["rects"]} == {metal}, (name, pin["rects"])
        for _, x, y in labels[name]:
            assert any(x0 <= x <= x1 and y0 <= y <= y1 for _, x0, y0, x1, y1 in pin["rects"]), (name, x, y)


def test_lef_is_the_same_from_another_folder(tmp_path, design, written_lef):
    again = lef.write(design, tmp_path, GDS, SCHEMATIC, DOCUMENT)
    assert again.read_bytes() == written_lef.read_bytes()
    assert str(tmp_path) not in again.read_text() and str(written_lef.parent) not in again.read_text()


def test_missing_gds_exits_2(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(project(tmp_path))
    status, out, err = run(capsys, "designs/csa.toml", "--output", "views", "--only", "lef")
    assert status == 2 and f"meadow: {Path('build/gds/csa.gds')}: no such GDS" in err
    assert not (tmp_path / "views" / "csa.lef").exists()


def test_gds_that_is_not_gds_fails(tmp_path, design):
    gds = tmp_path / "csa.gds"
    gds.write_text("rect met2 0 0 1 1\n")
    with pytest.raises(ports.ViewError, match="not a GDS file"):
        lef.write(design, tmp_path, gds, SCHEMATIC, DOCUMENT)


def draw_cell(path, cell, labels):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    drawing, pin = layout.layer(69, 20), layout.layer(69, 16)
    for index, name in enumerate(labels):
        top.shapes(drawing).insert(db.Box(index * 2000, 0, index * 2000 + 280, 5000))
        top.shapes(pin).insert(db.Box(index * 2000, 0, index * 2000 + 280, 5000))
        top.shapes(pin).insert(db.Text(name, db.Trans(index * 2000 + 140, 2500)))
    layout.write(str(path))
    return path


def test_gds_of_another_cell_fails(tmp_path, design):
    gds = draw_cell(tmp_path / "amp.gds", "amp", subckt_order())
    with pytest.raises(ports.ViewError, match="no cell csa"):
        lef.write(design, tmp_path, gds, SCHEMATIC, DOCUMENT)


def test_gds_without_a_port_label_fails(tmp_path, design):
    gds = draw_cell(tmp_path / "csa.gds", "csa", [name for name in subckt_order() if name != "ikrum"])
    with pytest.raises(ports.ViewError, match="port ikrum has no label"):
        lef.write(design, tmp_path, gds, SCHEMATIC, DOCUMENT)
    assert not (tmp_path / "csa.lef").exists()


def test_gds_with_every_label_gives_every_pin(tmp_path, design):
    gds = draw_cell(tmp_path / "csa.gds", "csa", subckt_order())
    _, _, pins = lef_macro(lef.write(design, tmp_path, gds, SCHEMATIC, DOCUMENT).read_text())
    assert list(pins) == subckt_order()
    assert all({layer for layer, *_ in pin["rects"]} == {"met2"} for pin in pins.values())


MAGIC_FAULTS = {
    "fails": ("exit 1", "magic did not finish"),
    "writes nothing": ("echo LEF FINISHED", "magic did not finish"),
    "stops early": ("touch csa.lef", "magic did not finish"),
    "garbled": ("echo 'VERSION 5.7 ;' > csa.lef; echo LEF FINISHED", "no SIZE"),
}


@pytest.mark.parametrize("fault", MAGIC_FAULTS)
def test_magic_that_writes_no_lef_fails(fault, tmp_path, design, monkeypatch):
    script, message = MAGIC_FAULTS[fault]
    gds = draw_cell(tmp_path / "csa.gds", "csa", subckt_order())
    folder = tmp_path / "bin"
    folder.mkdir()
    fake = folder / "magic"
    fake.write_text(f"#!/bin/sh\n{script}\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(ports.ViewError, match=message):
        lef.write(design, tmp_path, gds, SCHEMATIC, DOCUMENT)
    assert not (tmp_path / "csa.lef").exists()


def test_missing_magic_fails(tmp_path, design, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "nothing"))
    gds = draw_cell(tmp_path / "csa.gds", "csa", subckt_order())
    with pytest.raises(ports.ViewError, match="magic is not on PATH"):
        lef.write(design, tmp_path, gds, SCHEMATIC, DOCUMENT)
