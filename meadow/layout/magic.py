import os
import re
import subprocess
from pathlib import Path

from meadow.layout import capacitors, drawing, transistors
from meadow.layout.common import LayoutError, um

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MAGICRC = PDK_ROOT / "sky130A/libs.tech/magic/sky130A.magicrc"
FINISHED = "LAYOUT FINISHED"

PAINT = """\
proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc generate {device args} {
    global made
    set key [list $device {*}$args]
    if {![info exists made($key)]} {
        units internal
        set made($key) [magic::gencell_makecell sky130::$device {*}$args]
        units microns
    }
    return $made($key)
}
"""

PIN = """\
proc pin {net index layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $net c $layer
    port make $index
}
"""

PROCS = "\n".join([PAINT, transistors.PROC, capacitors.PROC, PIN])


def tcl(plan, gds_path):
    lines = ["drc off", "snap internal", f"set gds_path {{{Path(gds_path).resolve().as_posix()}}}", "", PROCS,
             "# TOP CELL", f"cellname create {plan.cell}", f"load {plan.cell}", "units microns", ""]
    lines.append("# DEVICES")
    for row in plan.rows:
        for element in row.elements:
            lines.append(element.place(row.y))
    lines += ["", "# WELLS, TAPS AND WIRING"]
    lines += [f"rect {layer} {um(x0)} {um(y0)} {um(x1)} {um(y1)}" for layer, x0, y0, x1, y1 in drawing.shapes(plan)]
    lines += ["", "# PORTS"]
    lines += [f"pin {net} {number} {layer} {um(x0)} {um(y0)} {um(x1)} {um(y1)}"
              for net, number, layer, x0, y0, x1, y1 in drawing.pins(plan)]
    lines += ["", "# OUTPUT", f"load {plan.cell}", "select top cell", "gds write $gds_path",
              f'puts "{FINISHED} [box width] [box height]"', "quit -noprompt", ""]
    return "\n".join(lines)


def run_batch(script, finished, error=LayoutError):
    """Magic's output from a batch run of script in its folder, with the log beside it. Without the line
    finished the run failed."""
    script = Path(script)
    log = script.with_suffix(".log")
    environment = dict(os.environ, PDK_ROOT=str(PDK_ROOT))
    try:
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), script.name], cwd=script.parent,
                                env=environment, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise error("magic is not on PATH") from None
    text = result.stdout + result.stderr
    log.write_text(text)
    if finished not in result.stdout:
        tail = "\n".join(text.splitlines()[-15:])
        raise error(f"magic did not finish {script} (exit {result.returncode}); see {log}\n{tail}")
    return text


def run_magic(tcl_path):
    tcl_path = Path(tcl_path)
    text = tcl_path.read_text()
    match = re.search(r"^set gds_path \{(.*)\}$", text, re.M)
    if not match:
        raise LayoutError(f"{tcl_path}: no gds_path line, so it was not written by write_tcl")
    gds = Path(match[1])
    gds.unlink(missing_ok=True)
    try:
        run_batch(tcl_path, FINISHED)
    except LayoutError as error:
        raise LayoutError(f"magic did not write {gds}: {error}") from None
    if not gds.is_file():
        raise LayoutError(f"magic did not write {gds}; see {tcl_path.with_suffix('.log')}")
    return gds
