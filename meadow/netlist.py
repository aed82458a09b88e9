from pathlib import Path

import jinja2

TEMPLATES = Path(__file__).parent / "templates"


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
