import os
import re
import subprocess
from pathlib import Path

import klayout.db as db

from meadow.layout.magic import MAGICRC, PDK_ROOT
from meadow.views import ports as cell_ports
from meadow.views.ports import ViewError

FINISHED = "LEF FINISHED"
CLASS = {"input": "input", "output": "output", "inout": "inout", "supply": "inout"}


def gds_path(cell):
    return Path("build") / "gds" / f"{cell}.gds"


def bounding_box(gds, cell):
    """The cell's extent in um, every layer of the GDS included."""
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise ViewError(f"{gds}: unreadable GDS ({str(error).splitlines()[0]})") from None
    if not layout.has_cell(cell):
        raise ViewError(f"{gds}: no cell {cell}")
    box = layout.cell(cell).dbbox()
    if box.empty():
        raise ViewError(f"{gds}: cell {cell} is empty")
    return box.left, box.bottom, box.right, box.top


def tcl(cell, gds, lef, box, found):
    x0, y0, x1, y1 = box
    lines = ["drc off", f"gds read {{{gds.resolve().as_posix()}}}", f"load {cell}", ""]

    # SIZE
    # Magic drops the thick-oxide marker (hvi) on reading the GDS, and the marker overhangs the wells,
    # so the abstract is given the extent of the GDS itself
    lines += ["units microns", f"box values {x0:.3f}um {y0:.3f}um {x1:.3f}um {y1:.3f}um", "units internal",
              "property FIXED_BBOX [box values]", ""]

    # PINS
    for port in found:
        lines += [f"port {port.name} class {CLASS[port.direction]}", f"port {port.name} use {port.use}"]

    lines += ["", "# OUTPUT", f"lef write {{{lef.resolve().as_posix()}}} -hide", f'puts "{FINISHED}"',
              "quit -noprompt", ""]
    return "\n".join(lines)


def pins(text):
    """Name, direction and use of each PIN of a LEF macro, with its layers."""
    found = {}
    for match in re.finditer(r"^\s*PIN (\S+)\n(.*?)^\s*END \1\s*$", text, re.M | re.S):
        body = match[2]
        direction = re.search(r"^\s*DIRECTION (\S+) ;", body, re.M)
        use = re.search(r"^\s*USE (\S+) ;", body, re.M)
        found[match[1]] = (direction[1] if direction else None, use[1] if use else None,
                           re.findall(r"^\s*LAYER (\S+) ;", body, re.M))
    return found


def check(lef, found, box):
    text = lef.read_text()
    size = re.search(r"^\s*SIZE (\S+) BY (\S+) ;", text, re.M)
    width, height = round(box[2] - box[0], 3), round(box[3] - box[1], 3)
    if not size or (float(size[1]), float(size[2])) != (width, height):
        written = f"{size[1]} by {size[2]}" if size else "no SIZE"
        raise ViewError(f"{lef}: {written} where the GDS is {width:g} by {height:g} um")
    written = pins(text)
    extra = sorted(set(written) - {port.name for port in found})
    if extra:
        raise ViewError(f"{lef}: pins {', '.join(extra)} are not ports of the cell")
    for port in found:
        if port.name not in written:
            raise ViewError(f"{lef}: no PIN {port.name}, so its label is missing from the GDS or is no port")
        direction, use, layers = written[port.name]
        wanted = (CLASS[port.direction].upper(), port.use.upper())
        if (direction, use) != wanted or not layers:
            raise ViewError(f"{lef}: PIN {port.name} has DIRECTION {direction}, USE {use} and layers {layers}, "
                            f"not {wanted[0]} and {wanted[1]} on metal")


def write(design, output, gds=None, schematic=None, document=None):
    cell = design.cell
    gds = Path(gds or gds_path(cell))
    found = cell_ports.ports(cell, schematic, document)
    if not gds.is_file():
        raise ViewError(f"{gds}: no such GDS; make layout writes it")
    box = bounding_box(gds, cell)

    output = Path(output)
    lef = output / f"{cell}.lef"
    script = output / f"{cell}_lef.tcl"
    log = output / f"{cell}_lef.log"
    lef.unlink(missing_ok=True)
    script.write_text(tcl(cell, gds, lef, box, found))
    environment = dict(os.environ, PDK_ROOT=str(PDK_ROOT))
    try:
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), script.name], cwd=output,
                                env=environment, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise ViewError("magic is not on PATH") from None
    text = result.stdout + result.stderr
    log.write_text(text)
    try:
        if FINISHED not in result.stdout or not lef.is_file():
            tail = "\n".join(text.splitlines()[-15:])
            raise ViewError(f"magic did not finish writing {lef} (exit {result.returncode}); see {log}\n{tail}")
        if missing := re.search(r"^No port found with name (\S+?)\.?$", text, re.M):
            raise ViewError(f"{gds}: port {missing[1]} has no label in cell {cell}; see {log}")
        check(lef, found, box)
    except ViewError:
        lef.unlink(missing_ok=True)
        raise

    # the one change to Magic's text is this first line, because Magic writes no note of what made the file
    lef.write_text(f"# Generated by `python3 -m meadow views` from {gds.as_posix()} through Magic's lef write -hide. "
                   "Do not edit.\n" + lef.read_text())
    return lef
