import dataclasses

from meadow.layout import capacitors, transistors
from meadow.layout.common import SUPPLIES
from meadow.layout.transistors import BAR_HALF, Mos
from meadow.layout.vias import TAP_HALF

# HOUSE RULES
ROW_WIDTH = 60000
ELEMENT_GAP = 1200  # keeps the generated HVI of neighbours 0.7 um apart (hvi.2a)
DUMMY_GAP = 340  # merges the HVI of a device and its dummy instead
ROW_START = 1000
ROW_END = 500
TAP_GAP = 400


@dataclasses.dataclass
class Row:
    kind: str  # "nfet", "pfet" or "mim"
    group: str
    elements: list = dataclasses.field(default_factory=list)
    x0: int = 0
    x1: int = 0
    y: int = 0

    @property
    def half_height(self):
        return max(element.half_height for element in self.elements)

    @property
    def low(self):
        return max(element.low for element in self.elements)

    @property
    def tapped(self):
        return self.kind != "mim"

    @property
    def below(self):
        return self.low + (TAP_GAP + 2 * TAP_HALF if self.tapped else 0)

    @property
    def above(self):
        return self.half_height

    @property
    def tap_y(self):
        return self.y - self.low - TAP_GAP - TAP_HALF


# ROW LENGTH
def limit(devices, capacitor_table, between_dummies=()):
    """Row length that takes the widest single finger or capacitor, and a finger of each named device between its dummies."""
    widest = [transistors.unit_width(device) for device in devices.values()]
    widest += [3 * (transistors.unit_width(devices[name]) + DUMMY_GAP) for name in between_dummies]
    widest += [capacitors.unit_width(capacitor) for capacitor in capacitor_table.values()]
    return max(ROW_WIDTH, max(widest) + ROW_START)


def split(device, nodes, gate, length):
    """A device cut into parts that each fit a row of that length."""
    return transistors.chunks(device, nodes, gate, length - ROW_START)


def fingers(device, nodes, gate):
    """A device cut into one element for each of its instances."""
    return transistors.chunks(device, nodes, gate, 0)


# DUMMIES
def dummy(name, template):
    supply = SUPPLIES[template.kind]
    return Mos(name, [], template.kind, template.w, template.l, [supply, supply], supply)


def flanked(device, nodes, gate, length):
    """A device cut into parts that each fit a row of that length between a dummy at each end."""
    room = length - ROW_START - 2 * (DUMMY_GAP + transistors.unit_width(device))
    found = []
    for part in transistors.chunks(device, nodes, gate, room):
        found.append([dummy(f"{part.name}_dummy_left", part), part, dummy(f"{part.name}_dummy_right", part)])
    return found


def interleave(first, second):
    order = []
    for index in range(max(len(first), len(second))):
        pair = [part[index] for part in (first, second) if index < len(part)]
        order += pair if index % 2 == 0 else pair[::-1]
    return order


# PLACEMENT
def pack(elements, kind, group, length, rows=None):
    rows = [] if rows is None else rows
    for element in elements:
        width = sum(part.width for part in element) + DUMMY_GAP * (len(element) - 1)
        row = next((row for row in rows if row.x1 + ELEMENT_GAP + width <= length), None)
        if row is None:
            row = Row(kind, group, x0=0, x1=ROW_START - ELEMENT_GAP)
            rows.append(row)
        x = row.x1 + ELEMENT_GAP
        for part in element:
            part.x = x + part.width // 2 + part.offset
            row.elements.append(part)
            x += part.width + DUMMY_GAP
        row.x1 = x - DUMMY_GAP
    return rows


def unbroken(elements, kind, group, length):
    """Rows of the elements in order, ten times the usual length, which keeps a group on one row."""
    return pack(elements, kind, group, 10 * length, [])


def shift(row, distance):
    for element in row.elements:
        element.x += distance
    row.x1 += distance


def align(rows):
    """Move the rows together so that the leftmost element starts at the row start, and end each row at its last element."""
    left = min(element.x - element.offset - element.width // 2 for row in rows for element in row.elements)
    for row in rows:
        shift(row, ROW_START - left)
        row.x1 = max(element.x - element.offset + element.width // 2 for element in row.elements)


def crossing(row, net):
    """The x where a column on a net crosses a row: on a strip of the net, or in the gap right of the first element."""
    first = row.elements[0]
    for element in row.elements:
        strips = [element.strip_x(index) for index, node in enumerate(element.nodes) if node == net] if isinstance(element, Mos) else []
        if strips and element.nf > 1:
            return min(strips, key=lambda x: abs(x - element.x))
        if strips:
            return element.x + element.width // 2 + ELEMENT_GAP // 2
    return first.x


# TAPS
def tied(row, element, terminal):
    """Whether a terminal on the row's supply is strapped to the row's tap instead of being routed."""
    if not row.tapped or not isinstance(element, Mos) or terminal.net != SUPPLIES[row.kind]:
        return False
    return terminal.via == "strip" or not element.instances


def ties(row, element):
    found = []
    supply = SUPPLIES[row.kind]
    strips = [element.strip_x(index) for index, net in enumerate(element.nodes) if net == supply]
    for x in strips:
        found.append(("m1", x - 130, row.tap_y, x + 130, row.y))
    if not element.instances and strips:
        # dummy gate, over to its outer strip
        x = strips[0] if element.x < row.elements[len(row.elements) // 2].x else strips[-1]
        top = row.y + element.bar_y
        found += [("m1", min(x, element.gate_x(0)) - 130, top - BAR_HALF, max(x, element.gate_x(0)) + 130, top + BAR_HALF),
                  ("m1", x - 130, row.y, x + 130, top)]
    return found
