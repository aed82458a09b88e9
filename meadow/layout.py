import dataclasses
import os
import re
import subprocess
from pathlib import Path

import jinja2

from meadow import design as designs
from meadow import netlist


class LayoutError(designs.DesignError):
    pass


PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MAGICRC = PDK_ROOT / "sky130A/libs.tech/magic/sky130A.magicrc"
FINISHED = "LAYOUT FINISHED"

# GENERATOR GEOMETRY
# Lengths are integer nanometres. These follow the kit's Magic generator for
# the g5v0d10v5 devices drawn with guard 0 and botc 0, and must change with it.
DIFF_CONTACT = 145  # gate edge to diffusion contact centre
POLY_CONTACT = {"nfet": 275, "pfet": 320}  # gate edge to poly contact centre
POLY_END = 165  # poly contact centre to poly end
POLY_CAP = 130  # poly beyond the diffusion at the end without a contact
LOW_SHIFT = {"nfet": 155, "pfet": 180}  # cell origin above the diffusion centre with no bottom gate contact
BAR_HALF = 115  # met1 on a poly contact
BAR_INSET = 20
CAP_SHIFT = 730  # capacitor centre left of its cell origin
CAP_MARGIN = 200  # met3 bottom plate beyond the capacitor
CAP_TAIL = 1660  # met3 bottom plate beyond the capacitor's right edge
CAP_CLEAR = 1300  # other met3 from a bottom plate (capm.2b, capm.11)

# HOUSE RULES
ROW_WIDTH = 60000
ELEMENT_GAP = 1200  # keeps the generated HVI of neighbours 0.7 um apart (hvi.2a)
DUMMY_GAP = 340  # merges the HVI of a device and its dummy instead
ROW_START = 1000
ROW_END = 500
TAP_GAP = 400
TAP_HALF = 205
TRACK_PITCH = 700
TRACK_HALF = 170
TRACK_MARGIN = 500
TRUNK_PITCH = 800
SPINE_CLEAR = 420  # met2 centre to centre, 280 nm wide with 140 nm spacing
SPINE_SPACE = 140
SPINE_STEP = 50
SPINE_REACH = 5000
WELL_MARGIN = 600
CHANNEL_MIN = 1000
WELL_CHANNEL = 3500
RING_CHANNEL = 6000
RING_LEFT = 1500
RING_RIGHT = 2500
RING_CORNER = 500
SUPPLIES = {"nfet": "vss", "pfet": "vdd"}
PAIR = ("m1", "m2")
INPUT = "m4"
OUTPUT = "out"

FET = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_g5v0d10v5)\s")
MIM = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\s")
SUBCKT = re.compile(r"^\.subckt\s+(\S+)\s+(.*)$", re.I)


def um(value):
    return f"{value / 1000:.3f}"


def nanometres(value, what):
    return designs.nanometres(value, what, LayoutError)


# NETLIST
def connections(text):
    ports, fets, mims = None, {}, {}
    for line in text.splitlines():
        if match := SUBCKT.match(line):
            ports = match[2].split()
        elif match := FET.match(line):
            fets[match[1]] = dict(zip("dgsb", match.groups()[1:5]))
        elif match := MIM.match(line):
            mims[match[1]] = (match[2], match[3])
    if not ports:
        raise LayoutError("the rendered netlist has no .subckt line")
    return ports, fets, mims


def chain(device, fets):
    missing = [name for name in device.instances() if name not in fets]
    if missing:
        raise LayoutError(f"device {device.name}: the netlist lacks {', '.join(missing)}")
    pins = [fets[name] for name in device.instances()]
    gates = {pin["g"] for pin in pins}
    if len(gates) != 1:
        raise LayoutError(f"device {device.name}: its instances do not share one gate net")
    supply = SUPPLIES[device.kind]
    if any(pin["b"] != supply for pin in pins):
        raise LayoutError(f"device {device.name}: bulk must be {supply}, the only well net the layout ties")
    if device.stack > 1:
        nodes = [pins[0]["d"]] + [pin["s"] for pin in pins]
        if any(pins[index]["d"] != pins[index - 1]["s"] for index in range(1, len(pins))):
            raise LayoutError(f"device {device.name}: the stack is not a series chain in the netlist")
    else:
        if any(pin != pins[0] for pin in pins):
            raise LayoutError(f"device {device.name}: its fingers are not in parallel in the netlist")
        nodes = [pins[0]["d"] if index % 2 == 0 else pins[0]["s"] for index in range(len(pins) + 1)]
    return nodes, gates.pop()


# ELEMENTS
@dataclasses.dataclass
class Terminal:
    net: str
    x: int
    y: int  # relative to the row centre
    up: bool
    via: str  # "strip", "bar", "m3" or "m4"


@dataclasses.dataclass
class Mos:
    name: str
    instances: list
    kind: str
    w: int
    l: int
    nodes: list
    gate: str
    x: int = 0  # centre, set by placement
    rise: tuple = ()  # nets whose strips are wired up instead of down
    offset = 0

    @property
    def nf(self):
        return len(self.nodes) - 1

    @property
    def pitch(self):
        return self.l + 2 * DIFF_CONTACT

    @property
    def width(self):
        return self.nf * self.pitch + 2 * DIFF_CONTACT

    @property
    def half_height(self):
        return self.w // 2 + POLY_CONTACT[self.kind] + POLY_END

    @property
    def low(self):
        return self.w // 2 + POLY_CAP

    def strip_x(self, index):
        return self.x + (2 * index - self.nf) * self.pitch // 2

    def gate_x(self, index):
        return self.x + (2 * index - self.nf + 1) * self.pitch // 2

    @property
    def bar_y(self):
        return self.w // 2 + POLY_CONTACT[self.kind]

    def terminals(self):
        # a strip may only rise where its drop clears the gate via
        up = self.pitch // 2 >= SPINE_CLEAR
        found = [Terminal(net, self.strip_x(index), 0, up and net in self.rise, "strip") for index, net in enumerate(self.nodes)]
        found.append(Terminal(self.gate, self.gate_x(0), self.bar_y, True, "bar"))
        return found

    def shapes(self, y):
        if self.nf == 1:
            return []
        left = self.gate_x(0) - self.l // 2 + BAR_INSET
        right = self.gate_x(self.nf - 1) + self.l // 2 - BAR_INSET
        return [("m1", left, y + self.bar_y - BAR_HALF, right, y + self.bar_y + BAR_HALF)]

    def place(self, y):
        cells = " ".join(self.instances)
        return f"place_mos {self.name} {{{cells}}} {self.kind} {um(self.w)} {um(self.l)} {self.nf} {um(self.x)} {um(y + LOW_SHIFT[self.kind])}"


@dataclasses.dataclass
class Mim:
    name: str
    instance: str
    w: int
    l: int
    top: str
    bottom: str
    x: int = 0
    flip: bool = False  # top plate wired up, bottom plate down

    @property
    def centre(self):
        return self.x - CAP_SHIFT

    @property
    def top_x(self):
        return self.centre - self.w // 2 - CAP_MARGIN - CAP_CLEAR - 250

    @property
    def bottom_x(self):
        return self.centre + self.w // 2 + CAP_TAIL + 300 + 190

    @property
    def width(self):
        return (self.bottom_x + 250 + CAP_CLEAR // 2) - (self.top_x - 250 - CAP_CLEAR // 2)

    @property
    def offset(self):
        return self.x - (self.top_x + self.bottom_x) // 2

    @property
    def half_height(self):
        return self.l // 2 + CAP_MARGIN + CAP_CLEAR

    @property
    def low(self):
        return self.half_height

    def terminals(self):
        return [Terminal(self.top, self.top_x, 0, self.flip, "m4"), Terminal(self.bottom, self.bottom_x, 0, not self.flip, "m3")]

    def shapes(self, y):
        plate = self.centre - self.w // 2 + CAP_MARGIN
        edge = self.centre + self.w // 2 + CAP_TAIL
        return [("m4", self.top_x - 165, y - 300, plate + 300, y + 300),
                ("m3", edge - 100, y - 250, self.bottom_x + 250, y + 250)]

    def place(self, y):
        return f"place_mim {self.name} {{{self.instance}}} {um(self.w)} {um(self.l)} {um(self.x)} {um(y)}"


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


def mos(name, instances, device, nodes, gate):
    return Mos(name, list(instances), device.kind, nanometres(device.w, f"{device.name} w"),
               nanometres(device.l, f"{device.name} l"), list(nodes), gate)


def dummy(name, template):
    supply = SUPPLIES[template.kind]
    return Mos(name, [], template.kind, template.w, template.l, [supply, supply], supply)


def chunks(device, nodes, gate, limit):
    pitch = nanometres(device.l, f"{device.name} l") + 2 * DIFF_CONTACT
    most = max(1, (limit - 2 * DIFF_CONTACT) // pitch)
    instances = device.instances()
    found = []
    for start in range(0, len(instances), most):
        stop = min(start + most, len(instances))
        found.append(mos(f"{device.name}_{len(found)}", instances[start:stop], device, nodes[start:stop + 1], gate))
    return found


# PLACEMENT
def pack(elements, kind, group, limit, rows=None):
    rows = [] if rows is None else rows
    for element in elements:
        width = sum(part.width for part in element) + DUMMY_GAP * (len(element) - 1)
        row = next((row for row in rows if row.x1 + ELEMENT_GAP + width <= limit), None)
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


def interleave(first, second):
    order = []
    for index in range(max(len(first), len(second))):
        pair = [part[index] for part in (first, second) if index < len(part)]
        order += pair if index % 2 == 0 else pair[::-1]
    return order


def floorplan(design, text):
    ports, fets, mims = connections(text)
    devices, capacitors = design.devices, design.capacitors
    for name in (*PAIR, INPUT):
        if name not in devices:
            raise LayoutError(f"the design has no device {name}")
    chains = {name: chain(device, fets) for name, device in devices.items()}
    widest = [nanometres(device.l, f"{name} l") + 4 * DIFF_CONTACT for name, device in devices.items()]
    widest.append(3 * (nanometres(devices[INPUT].l, f"{INPUT} l") + 4 * DIFF_CONTACT + DUMMY_GAP))
    widest += [Mim(name, "", nanometres(capacitor.w, f"{name} w"), 0, "", "").width for name, capacitor in capacitors.items()]
    limit = max(ROW_WIDTH, max(widest) + ROW_START)

    caps = []
    for name, capacitor in capacitors.items():
        for instance in capacitor.instances():
            if instance not in mims:
                raise LayoutError(f"capacitor {name}: the netlist lacks {instance}")
            top, bottom = mims[instance]
            caps.append(Mim(instance[1:], instance, nanometres(capacitor.w, f"{name} w"),
                            nanometres(capacitor.l, f"{name} l"), top, bottom))

    guarded = {name for name, (nodes, gate) in chains.items() if "in" in nodes or gate == "in"} | set(PAIR) | {INPUT}
    kinds = {devices[name].kind for name in PAIR}
    if len(kinds) != 1:
        raise LayoutError("the pair devices must be of one kind")
    fold = signal(chains[INPUT][0], devices[INPUT].kind)
    if fold is None:
        raise LayoutError(f"device {INPUT}: its drain is a supply")
    placed = set(guarded)

    # OUTPUT BRANCH
    # The nfets on the output and on its cascode node share the input row, so out and that node stay local.
    branch = [name for name, device in devices.items()
              if name not in placed and device.kind == devices[INPUT].kind and OUTPUT in chains[name][0]]
    inner = {net for name in branch for net in chains[name][0]} - {OUTPUT, *SUPPLIES.values()}
    branch += [name for name, device in devices.items() if name not in placed | set(branch)
               and device.kind == devices[INPUT].kind and inner & {*chains[name][0], chains[name][1]}]
    placed |= set(branch)
    feedback = [cap for cap in caps if {cap.top, cap.bottom} == {"in", OUTPUT}]
    for cap in feedback:
        cap.flip = cap.top == "in"

    # FOLD COLUMN
    folded = [name for name, device in devices.items()
              if name not in placed and (fold in chains[name][0] or chains[name][1] == fold)]
    placed |= set(folded)
    single = [name for name in folded if len(chains[name][0]) <= 2]
    single.sort(key=lambda name: fold not in chains[name][0])
    sources = [name for name in folded if name not in single]

    rows = []

    # OTHER DEVICES ON THE INPUT
    # A stack on the input folds back and forth over rows, with its input end on the left of the top
    # row, where it rises straight into the pair's channel.
    extra = {"nfet": [], "pfet": []}
    for name in sorted(guarded - set(PAIR) - {INPUT}):
        parts = chunks(devices[name], *chains[name], limit - ROW_START)
        if parts[-1].nodes[-1] == "in":
            parts = [mirrored(part) for part in parts[::-1]]
        for number, part in enumerate(parts):
            if number % 2:
                mirrored(part)
            if "in" in part.nodes:
                part.rise = ("in",)
        extra[devices[name].kind] += [[part] for part in parts[::-1]]
    guarded_caps = [[cap] for cap in caps if "in" in (cap.top, cap.bottom) and cap not in feedback]
    stack_rows = pack(extra["pfet"], "pfet", "ring", limit, []) if extra["pfet"] else []
    rows += stack_rows
    rows += pack(guarded_caps, "mim", "ring", limit, [])
    if extra["nfet"]:
        rows += pack(extra["nfet"], "nfet", "ring", limit, [])

    # PAIR
    first, second = (chunks(devices[name], *chains[name], 0) for name in PAIR)
    array = interleave(first, second)
    # The shared source rises to the channel above, so that no drop runs beside the input strips' drops.
    common = set(first[0].nodes) & set(second[0].nodes)
    for number, element in enumerate(array):
        inward = [net for net in element.nodes if net not in common]
        if inward:
            flipped(element, inward[0], number < len(array) / 2)
        element.rise = tuple(common)
    array = [dummy(f"{PAIR[0]}_dummy_left", first[0])] + array + [dummy(f"{PAIR[1]}_dummy_right", second[0])]

    # TAIL SINK
    # The device that sinks the tail sits at the left end of the pair's row with its tail strip facing the
    # pair, where its gate meets the bias spine without running along the tail. Every femtofarad on the
    # tail shows as undershoot after a pulse, so the tail stays one short track.
    kind = kinds.pop()
    sinks = [name for name, (nodes, gate) in chains.items()
             if name not in placed and common & set(nodes) and devices[name].kind == kind]
    tail = []
    for name in sinks:
        for part in chunks(devices[name], *chains[name], limit - ROW_START):
            part.rise = tuple(common)
            tail.append([facing(part, sorted(common)[0], True)])
    placed |= set(sinks)
    pair_row = pack(tail + [array], kind, "ring", 10 * limit, [])[0]
    rows.append(pair_row)

    # INPUT DEVICE
    device = devices[INPUT]
    spare = limit - ROW_START - 2 * (DUMMY_GAP + nanometres(device.l, f"{INPUT} l") + 4 * DIFF_CONTACT)
    parts = chunks(device, *chains[INPUT], spare)
    input_rows = []
    for number, part in enumerate(parts):
        left, right = dummy(f"{part.name}_dummy_left", part), dummy(f"{part.name}_dummy_right", part)
        group = [[left, part, right]]
        if number == len(parts) - 1:
            before = [[cap] for cap in feedback]
            before += [[part] for name in branch if OUTPUT in chains[name][0] for part in centred(devices[name], *chains[name], OUTPUT)]
            after = [[part] for name in branch if OUTPUT not in chains[name][0] for part in centred(devices[name], *chains[name])]
            group = before + group + after
        input_rows += pack(group, device.kind, "ring", 10 * limit, [])
    rows += input_rows

    # FOLD DEVICES
    column = []
    for kind in ("pfet", "nfet"):
        near = [name for name in single if devices[name].kind == kind]
        if near:
            elements = [facing(mos(name, devices[name].instances(), devices[name], *chains[name]), fold, name == near[0]) for name in near]
            column += pack([[element] for element in elements], kind, "main", 10 * limit, [])
    for name in sources:
        for part in centred(devices[name], *chains[name]):
            column += pack([[part]], devices[name].kind, "main", 10 * limit, [])

    # ALIGNMENT
    # The fold devices line up on one column above the input device. The pair's first input strip
    # sits under the feedback capacitor's top plate terminal, and the input end of a stack under that.
    anchors = [anchor(row, fold) for row in input_rows[-1:] + column]
    for row, x in zip(input_rows[-1:] + column, anchors):
        shift(row, anchors[0] - x)
    inputs = [terminal.x for element in pair_row.elements for terminal in element.terminals() if terminal.net == "in"]
    tops = [cap.top_x for cap in feedback if cap.top == "in"]
    outputs = [terminal.x for element in input_rows[-1].elements for terminal in element.terminals() if terminal.net == OUTPUT]
    if inputs and tops:
        shift(pair_row, tops[0] - min(inputs))
    elif outputs:
        middle = len(pair_row.elements) // 2
        shift(pair_row, (min(outputs) + max(outputs) - pair_row.elements[middle - 1].x - pair_row.elements[middle].x) // 2)
    inputs = [terminal.x for element in pair_row.elements for terminal in element.terminals() if terminal.net == "in"]
    ends = [terminal.x for row in stack_rows for element in row.elements for terminal in element.terminals() if terminal.net == "in"]
    if inputs and ends:
        for row in stack_rows:
            shift(row, min(inputs) - min(ends))
    everything = rows + column
    left = min(element.x - element.offset - element.width // 2 for row in everything for element in row.elements)
    for row in everything:
        shift(row, ROW_START - left)
        row.x1 = max(element.x - element.offset + element.width // 2 for element in row.elements)

    # REST
    main = list(column)
    for kind in ("pfet", "nfet"):
        parts = []
        for name, device in devices.items():
            if name not in placed and device.kind == kind:
                parts += [[part] for part in chunks(device, *chains[name], limit - ROW_START)]
        parts.sort(key=lambda element: -element[0].width)
        main = pack(parts, kind, "main", limit, main) if kind == "pfet" else main + pack(parts, kind, "main", limit, [])
    main += pack(sorted(([cap] for cap in caps if "in" not in (cap.top, cap.bottom)), key=lambda element: -element[0].width),
                 "mim", "main", limit, [])
    return ports, rows + main, (fold, OUTPUT, "in", *sorted(common))


def shift(row, distance):
    for element in row.elements:
        element.x += distance
    row.x1 += distance


def signal(nodes, kind):
    found = [net for net in nodes if net != SUPPLIES[kind]]
    return found[0] if found else None


def centred(device, nodes, gate, facing=None):
    """Split parallel fingers into pairs that share one strip on the signal net, with the supply on the outer strips."""
    if device.stack > 1 or device.fingers < 2:
        element = mos(device.name, device.instances(), device, nodes, gate)
        return [element if facing is None else flipped(element, facing, False)]
    inner = signal(nodes, device.kind) or nodes[0]
    outer = nodes[1] if inner == nodes[0] else nodes[0]
    instances = device.instances()
    found = []
    for start in range(0, len(instances), 2):
        group = instances[start:start + 2]
        found.append(mos(f"{device.name}_{len(found)}", group, device, [outer, inner, outer][:len(group) + 1], gate))
    return found


def mirrored(element):
    element.nodes, element.instances = element.nodes[::-1], element.instances[::-1]
    return element


def flipped(element, net, right):
    if element.nf == 1 and (element.nodes[-1] == net) != right:
        element.nodes = element.nodes[::-1]
    return element


def facing(element, net, right):
    return flipped(element, net, right) if net in element.nodes else element


def anchor(row, fold):
    """The x where the fold column crosses a row: on a fold strip, or in the gap right of the first element."""
    first = row.elements[0]
    for element in row.elements:
        strips = [element.strip_x(index) for index, net in enumerate(element.nodes) if net == fold] if isinstance(element, Mos) else []
        if strips and element.nf > 1:
            return min(strips, key=lambda x: abs(x - element.x))
        if strips:
            return element.x + element.width // 2 + ELEMENT_GAP // 2
    return first.x


# ROUTING
@dataclasses.dataclass
class Track:
    net: str
    channel: int
    upper: bool
    xs: list
    y: int = 0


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


def route(ports, rows):
    terminals = [(index, row, element, terminal) for index, row in enumerate(rows)
                 for element in row.elements for terminal in element.terminals() if not tied(row, element, terminal)]
    count = {}
    for *_, terminal in terminals:
        count[terminal.net] = count.get(terminal.net, 0) + 1
    # an inner node of a stack is met once and needs no wire
    wired = [item for item in terminals if count[item[3].net] > 1 or item[3].net in ports]

    # Gates are wired up into the lower half of the channel above their row and
    # diffusions down into the upper half of the one below, so no two drops in a
    # channel overlap and a channel never needs more than one track per net and half.
    tracks = {}
    for index, row, element, terminal in wired:
        channel = index + 1 if terminal.up else index
        key = (terminal.net, channel, not terminal.up)
        tracks.setdefault(key, Track(terminal.net, channel, not terminal.up, [])).xs.append(terminal.x)
    return wired, tracks


def layout_plan(design):
    if not isinstance(design, designs.Design):
        raise LayoutError(f"expected a loaded design, not {type(design).__name__}")
    try:
        text = netlist.render(design, "meadow layout")
    except jinja2.TemplateError as error:
        raise LayoutError(f"the design does not render as a netlist: {error}") from None
    ports, rows, signals = floorplan(design, text)
    return Plan(design.cell, ports, rows, signals)


class Plan:
    def __init__(self, cell, ports, rows, signals=()):
        self.cell, self.ports, self.rows, self.signals = cell, ports, rows, signals
        self.wired, self.tracks = route(ports, rows)
        self.skip = set()
        self.stack()
        spines = self.spines()

        # Tracks that would only join their spine take no slot, provided the spines stay where they were.
        self.trunk_x = spines
        skip = {key for key, track in self.tracks.items() if self.bare(track)}
        if skip:
            self.skip = skip
            self.stack()
            if self.spines() != spines:
                self.skip = set()
                self.stack()

        per_net = {}
        for track in self.tracks.values():
            per_net.setdefault(track.net, []).append(track)
        supplies = {SUPPLIES[row.kind] for row in rows if row.tapped} | {"vss"}
        self.trunked = sorted(net for net, found in per_net.items() if len(found) > 1 and net not in spines)
        self.trunked = sorted(set(self.trunked) | supplies)
        self.bus = len(self.trunked) * TRUNK_PITCH + ROW_START
        for row in rows:
            for element in row.elements:
                element.x += self.bus
            row.x0, row.x1 = self.bus, row.x1 + self.bus + ROW_END
        self.wired, self.tracks = route(ports, rows)
        self.trunk_x = {net: index * TRUNK_PITCH for index, net in enumerate(self.trunked)}
        self.trunk_x |= {net: x + self.bus for net, x in spines.items()}
        self.stack()

    def span(self, net):
        ys = [track.y for track in self.tracks.values() if track.net == net]
        ys += [row.tap_y for row in self.rows if row.tapped and SUPPLIES[row.kind] == net]
        if net == "vss" and any(row.group == "ring" for row in self.rows):
            ys.append(self.ring()[1])
        return min(ys), max(ys)

    def bare(self, track):
        # a track whose drops all sit on the spine is left out, as its met3 would fall under the minimum area
        return set(track.xs) == {self.trunk_x.get(track.net)}

    def drops(self):
        index_of = {id(row): index for index, row in enumerate(self.rows)}
        found = []
        for _, row, element, terminal in self.wired:
            index = index_of[id(row)]
            channel = index + 1 if terminal.up else index
            track = self.tracks[terminal.net, channel, not terminal.up]
            y = row.y + terminal.y - (BAR_HALF - 130 if terminal.via == "bar" else 0)
            found.append((terminal, y, track))
        return found

    def spines(self):
        """Pick a local met2 spine for every signal or bias net that spans channels, clear of other met2."""
        per_net = {}
        for track in self.tracks.values():
            per_net.setdefault(track.net, []).append(track)
        walls = [(terminal.net, terminal.x, min(y, track.y) - 190, max(y, track.y) + 190) for terminal, y, track in self.drops()]
        bodies = []
        for row in self.rows:
            for element in row.elements:
                own = {}
                for terminal in element.terminals():
                    own.setdefault(terminal.net, set()).add(terminal.x)
                bodies.append((element.x - element.offset - element.width // 2, element.x - element.offset + element.width // 2,
                               row.y - element.low, row.y + element.half_height, own))
        nets = [net for net, found in per_net.items() if len(found) > 1 and net not in SUPPLIES.values()]
        nets.sort(key=lambda net: (net not in self.signals, -len(per_net[net]), net))
        found = {}
        for net in nets:
            tracks = per_net[net]
            low, high = min(track.y for track in tracks) - 250, max(track.y for track in tracks) + 250
            own = sorted({x for track in tracks for x in track.xs})
            grid = range((own[0] - SPINE_REACH) // SPINE_STEP * SPINE_STEP, own[-1] + SPINE_REACH, SPINE_STEP)

            def cost(x):
                return sum(max(0, min(track.xs) - x) + max(0, x - max(track.xs)) for track in tracks)

            def clear(x):
                for other, wall_x, bottom, top in walls:
                    if top + SPINE_SPACE <= low or high + SPINE_SPACE <= bottom:
                        continue
                    if other == net and wall_x == x:
                        continue
                    if abs(wall_x - x) < SPINE_CLEAR:
                        return False
                # a spine crosses a device or capacitor only on one of its own terminals
                for left, right, bottom, top, own in bodies:
                    if top <= low or high <= bottom or x + SPINE_SPACE <= left or right <= x - SPINE_SPACE:
                        continue
                    if x not in own.get(net, ()):
                        return False
                return True

            middle = own[len(own) // 2]
            for x in sorted({*own, *grid}, key=lambda x: (cost(x), abs(x - middle))):
                if x >= ROW_START // 2 and clear(x):
                    found[net] = x
                    walls.append((net, x, low, high))
                    break
        return found

    def stack(self):
        rows, channels = self.rows, len(self.rows) + 1
        halves = {(channel, upper): [track for key, track in self.tracks.items()
                                     if (track.channel, track.upper) == (channel, upper) and key not in self.skip]
                  for channel in range(channels) for upper in (False, True)}
        slots = {key: self.slots(found) for key, found in halves.items()}
        heights = []
        for channel in range(channels):
            below = rows[channel - 1] if channel > 0 else None
            above = rows[channel] if channel < len(rows) else None
            used = sum(len(slots[channel, upper]) for upper in (False, True))
            height = max(CHANNEL_MIN, used * TRACK_PITCH + 2 * TRACK_MARGIN)
            if below is None or above is None or below.group != above.group:
                height = max(height, RING_CHANNEL)
            elif below.kind != above.kind:
                height = max(height, WELL_CHANNEL)
            heights.append(height)
        self.channels = []
        y = 0
        for channel in range(channels):
            bottom, top = y, y + heights[channel]
            for number, track in enumerate(slots[channel, False]):
                if track:
                    track.y = bottom + TRACK_MARGIN + number * TRACK_PITCH + TRACK_PITCH // 2
            for number, track in enumerate(slots[channel, True]):
                if track:
                    track.y = top - TRACK_MARGIN - number * TRACK_PITCH - TRACK_PITCH // 2
            for key in self.skip:
                if key[1] == channel:
                    track = self.tracks[key]
                    track.y = top - TRACK_MARGIN - TRACK_PITCH // 2 if track.upper else bottom + TRACK_MARGIN + TRACK_PITCH // 2
            self.channels.append((bottom, top))
            if channel < len(rows):
                rows[channel].y = top + rows[channel].below
                y = rows[channel].y + rows[channel].above
        self.height = y
        self.width = max(row.x1 for row in rows)

    def slots(self, tracks):
        # Signal tracks take the slots nearest their row, and a free slot parts a signal track from
        # the next track where the two run side by side.
        found = []
        for track in sorted(tracks, key=lambda track: (track.net not in self.signals, track.net)):
            last = found[-1] if found else None
            if last and last.net in self.signals and self.beside(track, last):
                found.append(None)
            found.append(track)
        return found

    def extent(self, track):
        # as drawn, out to the net's spine or trunk once that is known
        xs = list(track.xs)
        if track.net in getattr(self, "trunk_x", {}):
            xs.append(self.trunk_x[track.net])
        return min(xs), max(xs)

    def beside(self, track, other):
        (left, right), (other_left, other_right) = self.extent(track), self.extent(other)
        return left <= other_right + TRACK_PITCH and other_left <= right + TRACK_PITCH

    def ring(self):
        inside = [index for index, row in enumerate(self.rows) if row.group == "ring"]
        bottom = sum(self.channels[inside[0]]) // 2
        top = sum(self.channels[inside[-1] + 1]) // 2
        right = max(self.rows[index].x1 for index in inside) + RING_RIGHT
        return -RING_LEFT, bottom, right, top

    def wells(self):
        found, group = [], []
        for row in self.rows + [None]:
            if row is not None and row.kind == "pfet" and (not group or group[-1].group == row.group):
                group.append(row)
                continue
            if group:
                found.append((min(item.x0 for item in group) - WELL_MARGIN, group[0].y - group[0].below - WELL_MARGIN,
                              max(item.x1 for item in group) + WELL_MARGIN, group[-1].y + group[-1].above + WELL_MARGIN))
            group = [row] if row is not None and row.kind == "pfet" else []
        return found


# DRAWING
def strip(found, kind, contact, x0, y0, x1, y1, corner=0):
    horizontal = x1 - x0 > y1 - y0
    cx, cy = (x0 + x1) // 2, (y0 + y1) // 2
    if horizontal:
        a, b = x0 + 150 + corner, x1 - 150 - corner
        found += [(kind, x0, cy - TAP_HALF, x1, cy + TAP_HALF), ("li", x0 + 70, cy - 165, x1 - 70, cy + 165),
                  ("m1", x0 + 90, cy - 145, x1 - 90, cy + 145), (contact, a, cy - 85, b, cy + 85), ("mcon", a, cy - 85, b, cy + 85)]
    else:
        a, b = y0 + 150 + corner, y1 - 150 - corner
        found += [(kind, cx - TAP_HALF, y0, cx + TAP_HALF, y1), ("li", cx - 165, y0 + 70, cx + 165, y1 - 70),
                  ("m1", cx - 145, y0 + 90, cx + 145, y1 - 90), (contact, cx - 85, a, cx + 85, b), ("mcon", cx - 85, a, cx + 85, b)]


def via1(found, x, y, kind):
    if kind == "bar":
        found += [("m1", x - 180, y - 130, x + 180, y + 130)]
    else:
        found += [("m1", x - 130, y - 180, x + 130, y + 180)]
    found += [("m2", x - 140, y - 180, x + 140, y + 180), ("via1", x - 130, y - 130, x + 130, y + 130)]


def via2(found, x, y):
    found += [("m2", x - 140, y - 190, x + 140, y + 190), ("m3", x - 190, y - 165, x + 190, y + 165),
              ("via2", x - 140, y - 140, x + 140, y + 140)]


def via3(found, x, y):
    found += [("m3", x - 250, y - 250, x + 250, y + 250), ("m4", x - 165, y - 165, x + 165, y + 165),
              ("via3", x - 160, y - 160, x + 160, y + 160)]


ORDER = ["nwell", "mvpsd", "mvnsd", "li", "m1", "m2", "m3", "m4", "mvpsc", "mvnsc", "mcon", "via1", "via2", "via3"]
CONTACTS = {"nfet": ("mvpsd", "mvpsc"), "pfet": ("mvnsd", "mvnsc")}


def shapes(plan):
    found = []

    # WELLS AND TAPS
    for box in plan.wells():
        found.append(("nwell", *box))
    for row in plan.rows:
        if row.tapped:
            strip(found, *CONTACTS[row.kind], row.x0, row.tap_y - TAP_HALF, row.x1, row.tap_y + TAP_HALF)
            x = plan.trunk_x[SUPPLIES[row.kind]]
            found.append(("m1", x - 180, row.tap_y - 145, row.x0 + 90, row.tap_y + 145))
            via1(found, x, row.tap_y, "bar")
    if any(row.group == "ring" for row in plan.rows):
        x0, y0, x1, y1 = plan.ring()
        strip(found, "mvpsd", "mvpsc", x0 - TAP_HALF, y0 - TAP_HALF, x1 + TAP_HALF, y0 + TAP_HALF)
        strip(found, "mvpsd", "mvpsc", x0 - TAP_HALF, y1 - TAP_HALF, x1 + TAP_HALF, y1 + TAP_HALF)
        strip(found, "mvpsd", "mvpsc", x0 - TAP_HALF, y0 - TAP_HALF, x0 + TAP_HALF, y1 + TAP_HALF, RING_CORNER)
        strip(found, "mvpsd", "mvpsc", x1 - TAP_HALF, y0 - TAP_HALF, x1 + TAP_HALF, y1 + TAP_HALF, RING_CORNER)
        via1(found, plan.trunk_x["vss"], y0, "bar")

    # DEVICE STRAPS
    for row in plan.rows:
        for element in row.elements:
            found += element.shapes(row.y)
            if row.tapped and isinstance(element, Mos):
                found += ties(row, element)

    # DROPS
    for terminal, y, track in plan.drops():
        if terminal.via in ("bar", "strip"):
            via1(found, terminal.x, y, terminal.via)
        else:
            if terminal.via == "m4":
                via3(found, terminal.x, y)
            via2(found, terminal.x, y)
        low, high = sorted((y, track.y))
        found.append(("m2", terminal.x - 140, low - 180, terminal.x + 140, high + 190))
        if not plan.bare(track):
            via2(found, terminal.x, track.y)

    # TRACKS AND TRUNKS
    spans = {}
    for track in plan.tracks.values():
        xs = list(track.xs)
        if track.net in plan.trunk_x:
            spans.setdefault(track.net, []).append(track.y)
            if plan.bare(track):
                continue
            xs.append(plan.trunk_x[track.net])
            via2(found, plan.trunk_x[track.net], track.y)
        found.append(("m3", min(xs) - 250, track.y - TRACK_HALF, max(xs) + 250, track.y + TRACK_HALF))
    for net in set(spans) | set(plan.trunked):
        x, (low, high) = plan.trunk_x[net], plan.span(net)
        found.append(("m2", x - 140, low - 250, x + 140, high + 250))
    return sorted(found, key=lambda shape: ORDER.index(shape[0]))


def pins(plan):
    found = []
    for number, net in enumerate(plan.ports, 1):
        if net in plan.trunk_x:
            x, (low, high) = plan.trunk_x[net], plan.span(net)
            found.append((net, number, "m2", x - 140, low - 140, x + 140, high + 140))
            continue
        tracks = [track for track in plan.tracks.values() if track.net == net]
        if not tracks:
            raise LayoutError(f"port {net} has no wiring in the layout")
        track = tracks[0]
        found.append((net, number, "m3", min(track.xs) - 140, track.y - TRACK_HALF, max(track.xs) + 140, track.y + TRACK_HALF))
    return found


PROCS = """\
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

proc place_mos {name instances kind w l nf x y} {
    set cell [generate sky130_fd_pr__${kind}_g5v0d10v5 w $w l $l nf $nf m 1 guard 0 botc 0]
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
    identify $name
}

proc place_mim {name instances w l x y} {
    set cell [generate sky130_fd_pr__cap_mim_m3_1 w $w l $l nx 1 ny 1]
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
    identify $name
}

proc pin {net index layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $net c $layer
    port make $index
}
"""


def tcl(plan, gds_path):
    lines = ["drc off", "snap internal", f"set gds_path {{{Path(gds_path).resolve().as_posix()}}}", "", PROCS,
             "# TOP CELL", f"cellname create {plan.cell}", f"load {plan.cell}", "units microns", ""]
    lines.append("# DEVICES")
    for row in plan.rows:
        for element in row.elements:
            lines.append(element.place(row.y))
    lines += ["", "# WELLS, TAPS AND WIRING"]
    lines += [f"rect {layer} {um(x0)} {um(y0)} {um(x1)} {um(y1)}" for layer, x0, y0, x1, y1 in shapes(plan)]
    lines += ["", "# PORTS"]
    lines += [f"pin {net} {number} {layer} {um(x0)} {um(y0)} {um(x1)} {um(y1)}" for net, number, layer, x0, y0, x1, y1 in pins(plan)]
    lines += ["", "# OUTPUT", f"load {plan.cell}", "select top cell", "gds write $gds_path",
              f'puts "{FINISHED} [box width] [box height]"', "quit -noprompt", ""]
    return "\n".join(lines)


def write_tcl(design, tcl_path, gds_path):
    plan = layout_plan(design)
    tcl_path = Path(tcl_path)
    tcl_path.parent.mkdir(parents=True, exist_ok=True)
    Path(gds_path).parent.mkdir(parents=True, exist_ok=True)
    tcl_path.write_text(tcl(plan, gds_path))
    return tcl_path


def run_magic(tcl_path):
    tcl_path = Path(tcl_path)
    text = tcl_path.read_text()
    match = re.search(r"^set gds_path \{(.*)\}$", text, re.M)
    if not match:
        raise LayoutError(f"{tcl_path}: no gds_path line, so it was not written by write_tcl")
    gds = Path(match[1])
    gds.unlink(missing_ok=True)
    log = tcl_path.with_suffix(".log")
    environment = dict(os.environ, PDK_ROOT=str(PDK_ROOT))
    try:
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), tcl_path.name], cwd=tcl_path.parent,
                                env=environment, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise LayoutError("magic is not on PATH") from None
    log.write_text(result.stdout + result.stderr)
    if FINISHED not in result.stdout or not gds.is_file():
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-15:])
        raise LayoutError(f"magic did not write {gds} (exit {result.returncode}); see {log}\n{tail}")
    return gds
