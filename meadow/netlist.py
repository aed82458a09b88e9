import math
import re
from pathlib import Path

import jinja2

TEMPLATES = Path(__file__).parent / "templates"


# SPICE NUMBERS
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
         "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?", re.IGNORECASE)


def number(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise ValueError(text)
    value = float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)
    if not math.isfinite(value):
        raise ValueError(text)
    return value


def logical_lines(text, error=ValueError, where="netlist"):
    """(line number, line) pairs of a SPICE text, continuations joined and blank and comment lines dropped."""
    found = []
    for index, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not found:
                raise error(f"{where}:{index}: continuation line with nothing to continue")
            found[-1] = (found[-1][0], found[-1][1] + " " + line[1:].strip())
        else:
            found.append((index, line))
    return found


def subcircuit(text, cell, error=ValueError, where="netlist"):
    """Ports and (line number, line) pairs of the one subcircuit of a flat netlist. Any other line outside it
    than a closing .end fails."""
    ports, body, closed = None, [], False
    for index, line in logical_lines(text, error, where):
        words = line.split()
        head = words[0].lower()
        if ports is None or closed:
            if head == ".subckt" and ports is None:
                if len(words) < 2 or words[1] != cell:
                    name = words[1] if len(words) > 1 else ""
                    raise error(f"{where}:{index}: subcircuit {name!r} is not the cell {cell}")
                ports = tuple(words[2:])
            elif head != ".end" or not closed:
                raise error(f"{where}:{index}: unreadable line outside the subcircuit {cell}: {line}")
            continue
        if head == ".ends":
            closed = True
            continue
        body.append((index, line))
    if ports is None:
        raise error(f"{where}: no subcircuit {cell}")
    if not closed:
        raise error(f"{where}: subcircuit {cell} has no .ends")
    return ports, body


def environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True)


def render(design, command):
    template = environment().get_template("csa.spice.j2")
    return template.render(cell=design.cell, command=command, source=design.source, devices=design.devices,
                           capacitors=design.capacitors)


def write(design, path, command):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(render(design, command))
    return path
