from pathlib import Path

import jinja2

from meadow import design as designs
from meadow import netlist
from meadow.layout import connections, floorplans
from meadow.layout.common import LayoutError
from meadow.layout.magic import FINISHED, MAGICRC, run_magic, tcl
from meadow.layout.routing import Plan


def check_roles(design, floorplan, nets):
    """Refuse roles that the floorplan lacks or does not read, and names that the design or its netlist does not have."""
    layout, source = design.layout, design.source
    for table, given, needed in (("nets", layout.nets, floorplan.NETS), ("devices", layout.devices, floorplan.DEVICES)):
        missing = [role for role in needed if role not in given]
        if missing:
            raise LayoutError(f"{source}: [layout.{table}] lacks {', '.join(missing)}, which the {layout.floorplan} floorplan reads")
        unknown = sorted(set(given) - set(needed))
        if unknown:
            raise LayoutError(f"{source}: [layout.{table}] has roles {unknown} that the {layout.floorplan} floorplan does not read")
    for role, count in floorplan.DEVICES.items():
        names = layout.devices[role]
        if len(names) != count:
            raise LayoutError(f"{source}: [layout.devices] '{role}' names {len(names)} devices, "
                              f"and the {layout.floorplan} floorplan takes {count}")
        for name in names:
            if name not in design.devices:
                raise LayoutError(f"{source}: [layout.devices] '{role}' names {name}, a device that the design does not have")
    for role in floorplan.NETS:
        if layout.nets[role] not in nets:
            raise LayoutError(f"{source}: [layout.nets] '{role}' = {layout.nets[role]!r} is not a net of the netlist")


def layout_plan(design):
    if not isinstance(design, designs.Design):
        raise LayoutError(f"expected a loaded design, not {type(design).__name__}")
    if design.layout is None:
        raise LayoutError(f"{design.source}: the design has no [layout] table, so it cannot be drawn")
    floorplan = floorplans.find(design.layout.floorplan)
    try:
        text = netlist.render(design, "meadow layout")
    except jinja2.TemplateError as error:
        raise LayoutError(f"the design does not render as a netlist: {error}") from None
    ports, fets, mims = connections.connections(text)
    check_roles(design, floorplan, connections.nets(ports, fets, mims))
    rows, signals = floorplan.floorplan(design, fets, mims)
    return Plan(design.cell, ports, rows, signals)


def write_tcl(design, tcl_path, gds_path):
    plan = layout_plan(design)
    tcl_path = Path(tcl_path)
    tcl_path.parent.mkdir(parents=True, exist_ok=True)
    Path(gds_path).parent.mkdir(parents=True, exist_ok=True)
    tcl_path.write_text(tcl(plan, gds_path))
    return tcl_path
