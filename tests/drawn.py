import dataclasses
import re
import struct

from meadow.layout import capacitors, placement, transistors

PLACE_MOS = re.compile(r"^place_mos (\S+) \{([^}]*)\} (nfet|pfet) (\S+) (\S+) (\d+) (\S+) (\S+)$")
PLACE_MIM = re.compile(r"^place_mim (\S+) \{([^}]*)\} (\S+) (\S+) (\S+) (\S+)$")
RECT = re.compile(r"^rect (\S+) (\S+) (\S+) (\S+) (\S+)$")
PIN = re.compile(r"^pin (\S+) (\d+) (\S+) (\S+) (\S+) (\S+) (\S+)$")

CONDUCTORS = ("li", "m1", "m2", "m3", "m4")
VIAS = {"mcon": ("li", "m1"), "via1": ("m1", "m2"), "via2": ("m2", "m3"), "via3": ("m3", "m4")}
GDS_LAYERS = {"m1": 68, "m2": 69, "m3": 70, "m4": 71}
DIFFUSION, POLY = (65, 20), (66, 20)
GRID = 5  # manufacturing grid in nm
ROW_TOLERANCE = 100  # nm between gate centres that still share a row


def nm(text):
    return round(float(text) * 1000)


# TCL
@dataclasses.dataclass
class Placed:
    name: str
    instances: list
    kind: str  # "nfet", "pfet" or "mim"
    w: int
    l: int
    nf: int
    x: int
    y: int

    def gates(self):
        """Gate centres of the fingers from left to right, which is the order of the instances."""
        pitch = self.l + 2 * transistors.DIFF_CONTACT
        centre = self.y - transistors.LOW_SHIFT[self.kind]
        return [(self.x + (2 * index - self.nf + 1) * pitch / 2, centre) for index in range(self.nf)]

    def body(self):
        if self.kind == "mim":
            centre = self.x - capacitors.CAP_SHIFT
            return (centre - self.w // 2 - capacitors.CAP_MARGIN, self.y - self.l // 2 - capacitors.CAP_MARGIN,
                    centre + self.w // 2 + capacitors.CAP_MARGIN, self.y + self.l // 2 + capacitors.CAP_MARGIN)
        half = (self.nf * (self.l + 2 * transistors.DIFF_CONTACT) + 2 * transistors.DIFF_CONTACT) // 2
        centre = self.y - transistors.LOW_SHIFT[self.kind]
        return (self.x - half, centre - self.w // 2 - transistors.POLY_CAP,
                self.x + half, centre + self.w // 2 + transistors.POLY_CONTACT[self.kind] + transistors.POLY_END)


@dataclasses.dataclass
class Drawing:
    placed: list
    rects: list  # (layer, box)
    pins: list  # (net, number, layer, box)

    def mos(self):
        return [item for item in self.placed if item.kind != "mim"]

    def holding(self, instances):
        return [item for item in self.placed if set(item.instances) & set(instances)]


def read_tcl(text):
    placed, rects, pins = [], [], []
    for line in text.splitlines():
        if match := PLACE_MOS.match(line):
            name, cells, kind, w, l, nf, x, y = match.groups()
            placed.append(Placed(name, cells.split(), kind, nm(w), nm(l), int(nf), nm(x), nm(y)))
        elif match := PLACE_MIM.match(line):
            name, cells, w, l, x, y = match.groups()
            placed.append(Placed(name, cells.split(), "mim", nm(w), nm(l), 1, nm(x), nm(y)))
        elif match := RECT.match(line):
            rects.append((match[1], tuple(nm(value) for value in match.groups()[1:])))
        elif match := PIN.match(line):
            pins.append((match[1], int(match[2]), match[3], tuple(nm(value) for value in match.groups()[3:])))
        elif line.startswith(("place_", "rect ", "pin ")):
            raise AssertionError(f"unparsed drawing line: {line}")
    return Drawing(placed, rects, pins)


def rows(drawing):
    """Placed transistors grouped by row, each row from left to right."""
    found = {}
    for item in drawing.mos():
        found.setdefault((item.kind, item.y), []).append(item)
    return [sorted(items, key=lambda item: item.x) for _, items in sorted(found.items(), key=lambda pair: pair[0][1])]


def fingers(drawing, instances):
    found = []
    for item in drawing.mos():
        for instance, gate in zip(item.instances, item.gates()):
            if instance in instances:
                found.append(gate)
    return found


# COMMON CENTROID
def centroid(points):
    return sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points)


def centroid_problems(first, second, step=GRID):
    """What keeps two lists of gate centres (x, y) from forming a common-centroid array."""
    if not first or not second:
        return ["a device of the pair has no fingers drawn"]
    problems = []
    (x1, y1), (x2, y2) = centroid(first), centroid(second)
    if abs(x1 - x2) > step or abs(y1 - y2) > step:
        problems.append(f"centroids differ: ({x1:.0f}, {y1:.0f}) against ({x2:.0f}, {y2:.0f}) nm")
    heights = sorted({y for _, y in first + second})
    row = {heights[0]: 0}
    for lower, upper in zip(heights, heights[1:]):
        row[upper] = row[lower] + (upper - lower > ROW_TOLERANCE)
    order = [label for _, _, label in sorted([(row[y], x, "A") for x, y in first] + [(row[y], x, "B") for x, y in second])]
    runs = 1 + sum(1 for left, right in zip(order, order[1:]) if left != right)
    if runs <= 2:
        problems.append(f"fingers are not interleaved: {''.join(order)}")
    return problems


# CONNECTIVITY
def touching(first, second):
    width = min(first[2], second[2]) - max(first[0], second[0])
    height = min(first[3], second[3]) - max(first[1], second[1])
    return width >= 0 and height >= 0 and (width > 0 or height > 0)


def contains(box, x, y):
    return box[0] <= x <= box[2] and box[1] <= y <= box[3]


def inside(inner, outer):
    return outer[0] < inner[0] and outer[1] < inner[1] and inner[2] < outer[2] and inner[3] < outer[3]


class Nets:
    """Electrical groups of the top-cell wiring: touching shapes of one metal, and vias to the metals they join."""

    def __init__(self, rects):
        self.rects = [(layer, box) for layer, box in rects if layer in CONDUCTORS or layer in VIAS]
        self.parent = list(range(len(self.rects)))
        by_layer = {}
        for index, (layer, _) in enumerate(self.rects):
            by_layer.setdefault(layer, []).append(index)
        for layer in CONDUCTORS:
            members = sorted(by_layer.get(layer, []), key=lambda index: self.rects[index][1][0])
            for position, first in enumerate(members):
                box = self.rects[first][1]
                for second in members[position + 1:]:
                    if self.rects[second][1][0] > box[2]:
                        break
                    if touching(box, self.rects[second][1]):
                        self.join(first, second)
        for via, metals in VIAS.items():
            for first in by_layer.get(via, []):
                for layer in metals:
                    for second in by_layer.get(layer, []):
                        if touching(self.rects[first][1], self.rects[second][1]):
                            self.join(first, second)

    def root(self, index):
        while self.parent[index] != index:
            self.parent[index] = self.parent[self.parent[index]]
            index = self.parent[index]
        return index

    def join(self, first, second):
        self.parent[self.root(first)] = self.root(second)

    def under(self, layer, box):
        return {self.root(index) for index, (other, shape) in enumerate(self.rects) if other == layer and touching(shape, box)}

    def at(self, layer, x, y):
        return {self.root(index) for index, (other, shape) in enumerate(self.rects) if other == layer and contains(shape, x, y)}

    def shapes(self, groups):
        return [shape for index, shape in enumerate(self.rects) if self.root(index) in groups]


TERMINAL_LAYERS = {"strip": "m1", "bar": "m1", "m3": "m3", "m4": "m4"}


def terminals(plan):
    """Every terminal that the plan wires or ties to a tap, as (net, layer, x, y)."""
    found = [(terminal.net, TERMINAL_LAYERS[terminal.via], terminal.x, row.y + terminal.y) for _, row, _, terminal in plan.wired]
    for row in plan.rows:
        for element in row.elements:
            for terminal in element.terminals():
                if placement.tied(row, element, terminal):
                    found.append((terminal.net, TERMINAL_LAYERS[terminal.via], terminal.x, row.y + terminal.y))
    return found


def port_problems(drawing, plan):
    """Each pin must sit on wiring that reaches every terminal of its own net and no terminal of another."""
    nets = Nets(drawing.rects)
    owners = {}
    labelled = [net for net, *_ in drawing.pins]
    problems = [f"port {net} has no pin" for net in plan.ports if net not in labelled]
    for net, layer, x, y in terminals(plan):
        groups = nets.at(layer, x, y)
        if not groups:
            problems.append(f"terminal of {net} at ({x}, {y}) on {layer} has no drawn wiring")
        for group in groups:
            owners.setdefault(group, set()).add(net)
    for net, _, layer, box in drawing.pins:
        groups = nets.under(layer, box)
        if not groups:
            problems.append(f"pin {net} touches no {layer} wiring")
            continue
        reached = set().union(*(owners.get(group, set()) for group in groups))
        if reached != {net}:
            problems.append(f"pin {net} is on wiring of {', '.join(sorted(reached)) or 'no terminal'}")
        missed = [(x, y) for other, layer_of, x, y in terminals(plan)
                  if other == net and not nets.at(layer_of, x, y) & groups]
        if missed:
            problems.append(f"pin {net} misses {len(missed)} terminals of its net, the first at {missed[0]}")
    return problems


# GUARD RING
def rings(drawing, layer="mvpsd"):
    """Inner boxes of closed rings of four tap strips."""
    strips = [box for other, box in drawing.rects if other == layer]
    sides = [box for box in strips if box[3] - box[1] > box[2] - box[0]]
    bars = [box for box in strips if box[2] - box[0] > box[3] - box[1]]
    found = []
    for left in sides:
        for right in sides:
            if right[0] <= left[2]:
                continue
            for bottom in bars:
                for top in bars:
                    if top[1] <= bottom[3]:
                        continue
                    if all(touching(side, bar) for side in (left, right) for bar in (bottom, top)):
                        found.append(((left[2], bottom[3], right[0], top[1]), (left, right, bottom, top)))
    return found


# GDS
def real8(data):
    sign = -1 if data[0] & 0x80 else 1
    return sign * int.from_bytes(data[1:8], "big") / 2 ** 56 * 16.0 ** ((data[0] & 0x7F) - 64)


@dataclasses.dataclass
class Cell:
    boxes: list = dataclasses.field(default_factory=list)  # (layer, datatype, box)
    refs: list = dataclasses.field(default_factory=list)  # (cell, x, y, reflected, angle, name)
    texts: list = dataclasses.field(default_factory=list)  # (layer, texttype, x, y, text)


ELEMENTS = {0x08: "boundary", 0x0A: "sref", 0x0C: "text", 0x2D: "box"}
UNSUPPORTED = {0x09: "PATH", 0x0B: "AREF", 0x15: "NODE"}


def read_gds(path):
    data = path.read_bytes()
    cells, cell, element, position, units, ended = {}, None, None, 0, None, False
    while position < len(data):
        length, kind, _ = struct.unpack(">HBB", data[position:position + 4].ljust(4, b"\0"))
        if length < 4:
            raise AssertionError(f"{path}: bad record length {length} at byte {position}")
        if position + length > len(data):
            raise AssertionError(f"{path}: truncated record at byte {position}")
        body = data[position + 4:position + length]
        position += length
        if kind == 0x03:
            units = real8(body[8:16])
        elif kind == 0x06:
            cell = cells.setdefault(body.rstrip(b"\0").decode(), Cell())
        elif kind in UNSUPPORTED:
            raise AssertionError(f"{path}: the reader does not handle {UNSUPPORTED[kind]} elements")
        elif kind in ELEMENTS:
            element = {"kind": ELEMENTS[kind], "reflected": False, "angle": 0.0, "name": None}
        elif element is not None:
            if kind == 0x0D:
                element["layer"] = struct.unpack(">h", body)[0]
            elif kind in (0x0E, 0x16, 0x2E):
                element["type"] = struct.unpack(">h", body)[0]
            elif kind == 0x10:
                element["xy"] = struct.unpack(f">{len(body) // 4}i", body)
            elif kind == 0x12:
                element["cell"] = body.rstrip(b"\0").decode()
            elif kind == 0x1A:
                element["reflected"] = bool(struct.unpack(">H", body)[0] & 0x8000)
            elif kind == 0x1B and abs(real8(body) - 1) > 1e-9:
                raise AssertionError(f"{path}: the reader does not handle a magnified reference")
            elif kind == 0x1C:
                element["angle"] = real8(body)
            elif kind == 0x19:
                element["text"] = body.rstrip(b"\0").decode()
            elif kind == 0x2C:
                element["name"] = body.rstrip(b"\0").decode()
            elif kind == 0x11:
                xy = element["xy"]
                if element["kind"] in ("boundary", "box"):
                    xs, ys = xy[0::2], xy[1::2]
                    cell.boxes.append((element["layer"], element["type"], (min(xs), min(ys), max(xs), max(ys))))
                elif element["kind"] == "sref":
                    cell.refs.append((element["cell"], xy[0], xy[1], element["reflected"], element["angle"], element["name"]))
                else:
                    cell.texts.append((element["layer"], element["type"], xy[0], xy[1], element["text"]))
                element = None
        if kind == 0x04:
            ended = True
            break
    if not ended:
        raise AssertionError(f"{path}: no end of library record")
    if units is None or abs(units - 1e-9) > 1e-15:
        raise AssertionError(f"{path}: database unit is {units} m, not 1 nm")
    return cells


def top_cells(cells):
    used = {ref[0] for cell in cells.values() for ref in cell.refs}
    return [name for name in cells if name not in used]


def transform(ref, box):
    _, dx, dy, reflected, angle, _ = ref
    points = []
    for x, y in ((box[0], box[1]), (box[2], box[3])):
        if reflected:
            y = -y
        for _ in range(round(angle / 90) % 4):
            x, y = -y, x
        points.append((x + dx, y + dy))
    (x0, y0), (x1, y1) = points
    return min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)


def flat_boxes(cells, name):
    found = [(layer, datatype, box) for layer, datatype, box in cells[name].boxes]
    for ref in cells[name].refs:
        found += [(layer, datatype, transform(ref, box)) for layer, datatype, box in flat_boxes(cells, ref[0])]
    return found


def extent(boxes):
    return (min(box[0] for box in boxes), min(box[1] for box in boxes),
            max(box[2] for box in boxes), max(box[3] for box in boxes))


def drawn_gates(cells, ref):
    """Gate centres, lengths and widths of a referenced transistor cell, from its poly over diffusion."""
    boxes = flat_boxes(cells, ref[0])
    diffusion = [box for layer, datatype, box in boxes if (layer, datatype) == DIFFUSION]
    poly = [box for layer, datatype, box in boxes if (layer, datatype) == POLY]
    found = []
    for box in sorted(poly):
        crossed = [other for other in diffusion if box[1] < other[1] and other[3] < box[3]
                   and other[0] < box[0] and box[2] < other[2]]
        if crossed:
            x0, y0, x1, y1 = transform(ref, (box[0], crossed[0][1], box[2], crossed[0][3]))
            found.append(((x0 + x1) / 2, (y0 + y1) / 2, x1 - x0, y1 - y0, transform(ref, box)))
    return found


def geometry_problems(drawing, cells, top):
    """Where the generated transistors differ from what the layout geometry assumes of them."""
    refs = {ref[5]: ref for ref in cells[top].refs}
    problems = [] if drawing.mos() else ["no transistor is placed"]
    for item in drawing.placed:
        ref = refs.get(item.name)
        if ref is None:
            problems.append(f"{item.name}: no instance of that name in {top}")
            continue
        if (ref[1], ref[2], ref[3], ref[4]) != (item.x, item.y, False, 0.0):
            problems.append(f"{item.name}: placed at {ref[1:5]}, not at ({item.x}, {item.y}) unrotated")
        if item.kind == "mim":
            continue
        drawn = drawn_gates(cells, ref)
        expected = item.gates()
        if len(drawn) != len(expected):
            problems.append(f"{item.name}: {len(drawn)} gates drawn, {len(expected)} expected")
            continue
        centre = expected[0][1]
        low = centre - item.w // 2 - transistors.POLY_CAP
        high = centre + item.w // 2 + transistors.POLY_CONTACT[item.kind] + transistors.POLY_END
        for (x, y, length, width, poly), (ex, ey) in zip(drawn, expected):
            if (x, y, length, width) != (ex, ey, item.l, item.w):
                problems.append(f"{item.name}: gate ({x}, {y}) {length} x {width}, expected ({ex}, {ey}) {item.l} x {item.w}")
            if (poly[1], poly[3]) != (low, high):
                problems.append(f"{item.name}: poly from {poly[1]} to {poly[3]}, expected {low} to {high}")
        taps = [box for layer, datatype, box in flat_boxes(cells, ref[0]) if (layer, datatype) == (65, 44)]
        if taps:
            problems.append(f"{item.name}: the generated cell draws its own tap")
    return problems


def gds_fingers(drawing, cells, top, instances):
    refs = {ref[5]: ref for ref in cells[top].refs}
    found = []
    for item in drawing.mos():
        if item.name in refs:
            gates = drawn_gates(cells, refs[item.name])
            found += [(x, y) for instance, (x, y, *_) in zip(item.instances, gates) if instance in instances]
    return found
