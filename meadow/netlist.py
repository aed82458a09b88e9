from pathlib import Path

import jinja2

TEMPLATES = Path(__file__).parent / "templates"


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
