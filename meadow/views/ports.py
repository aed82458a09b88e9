import dataclasses
import re
from pathlib import Path

from meadow import design as designs
from meadow import netlist

DIRECTIONS = ("input", "output", "inout", "supply")
VOLTAGE = re.compile(r"^\d+(\.\d+)?\s*V\b")


class ViewError(designs.DesignError):
    pass


@dataclasses.dataclass(frozen=True)
class Port:
    name: str
    direction: str  # one of DIRECTIONS
    use: str  # analog, power or ground


def schematic_path(cell):
    return Path("cells") / f"{cell}.spice"


def document_path(cell):
    return Path("doc") / f"{cell}.md"


def subckt_ports(path, cell):
    text = designs.read_text(path, "netlist", ViewError)
    ports, _ = netlist.subcircuit(text, cell, ViewError, str(path))
    if not ports:
        raise ViewError(f"{path}: subcircuit {cell} has no ports")
    return ports


def port_table(path):
    """(line number, pin, direction, description) rows of the Ports section of a cell's document."""
    lines = designs.read_text(path, "document", ViewError).splitlines()
    starts = [index for index, line in enumerate(lines) if re.fullmatch(r"##\s+Ports\s*", line)]
    if not starts:
        raise ViewError(f"{path}: no Ports section, which gives each pin's direction")
    if len(starts) > 1:
        raise ViewError(f"{path}: {len(starts)} Ports sections")

    # TABLE OF THE SECTION
    table = []
    for index in range(starts[0] + 1, len(lines)):
        line = lines[index].strip()
        if line.startswith("#"):
            break
        if line.startswith("|"):
            table.append((index + 1, line))
        elif table:
            break
    if len(table) < 2:
        raise ViewError(f"{path}: the Ports section has no table")

    def cells(number, line):
        if not line.endswith("|"):
            raise ViewError(f"{path}:{number}: table row does not end in '|': {line}")
        return [cell.strip() for cell in line[1:-1].split("|")]

    header = [cell.lower() for cell in cells(*table[0])]
    for column in ("pin", "direction"):
        if column not in header:
            raise ViewError(f"{path}:{table[0][0]}: the Ports table has no {column.title()} column")
    if not all(re.fullmatch(r":?-+:?", cell) for cell in cells(*table[1])):
        raise ViewError(f"{path}:{table[1][0]}: the Ports table has no separator row under its header")
    pin, direction = header.index("pin"), header.index("direction")
    description = header.index("description") if "description" in header else None

    rows = []
    for number, line in table[2:]:
        row = cells(number, line)
        if len(row) != len(header):
            raise ViewError(f"{path}:{number}: {len(row)} cells where the header has {len(header)}")
        text = row[description] if description is not None else ""
        rows.append((number, row[pin].strip("`"), row[direction].lower(), text))
    if not rows:
        raise ViewError(f"{path}: the Ports table has no pins")
    return rows


def ports(cell, schematic=None, document=None):
    """The cell's ports in the order of its .subckt line, with the directions of its document."""
    schematic = Path(schematic or schematic_path(cell))
    document = Path(document or document_path(cell))
    order = subckt_ports(schematic, cell)
    rows = port_table(document)

    found = {}
    for number, name, direction, description in rows:
        if name in found:
            raise ViewError(f"{document}:{number}: pin {name} is listed twice")
        if direction not in DIRECTIONS:
            raise ViewError(f"{document}:{number}: pin {name} has direction {direction!r} "
                            f"(known: {', '.join(DIRECTIONS)})")
        if name not in order:
            raise ViewError(f"{document}:{number}: pin {name} is not a port of {cell} in {schematic}")
        use = "analog"
        if direction == "supply":
            # a supply's description must start with its voltage or with "ground"
            if description.lower().startswith("ground"):
                use = "ground"
            elif VOLTAGE.match(description):
                use = "power"
            else:
                raise ViewError(f"{document}:{number}: supply {name} is neither power (a description that starts "
                                f"with its voltage) nor ground (one that starts with 'ground')")
        found[name] = Port(name, direction, use)
    missing = [name for name in order if name not in found]
    if missing:
        raise ViewError(f"{document}: the Ports table lacks {', '.join(missing)}, which {schematic} has")
    return [found[name] for name in order]
