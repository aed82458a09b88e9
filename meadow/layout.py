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
# the g5v0d10v5 devices drawn with guard 0, and must change with it.
DIFF_CONTACT = 145  # gate edge to diffusion contact centre
POLY_CONTACT = {"nfet": 275, "pfet": 320}  # gate edge to poly contact centre
POLY_END = 165  # poly contact centre to poly end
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

FET = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_g5v0d10v5)\s")
MIM = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\s")
SUBCKT = re.compile(r"^\.subckt\s+(\S+)\s+(.*)$", re.I)


def um(value):
    return f"{value / 1000:.3f}"


def nanometres(value, what):
    scaled = round(value * 1000)
    if abs(scaled - value * 1000) > 1e-6 or scaled % 10:
        raise LayoutError(f"{what} = {value} um is not on the 10 nm grid that the generators need")
    return scaled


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
    via: str  # "strip", "bar", "tap", "m3" or "m4"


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

    def strip_x(self, index):
        return self.x + (2 * index - self.nf) * self.pitch // 2

    def gate_x(self, index):
        return self.x + (2 * index - self.nf + 1) * self.pitch // 2

    @property
    def bar_y(self):
        return self.w // 2 + POLY_CONTACT[self.kind]

    def terminals(self):
        found = [Terminal(net, self.strip_x(index), 0, False, "strip") for index, net in enumerate(self.nodes)]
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
        return f"place_mos {self.name} {{{cells}}} {self.kind} {um(self.w)} {um(self.l)} {self.nf} {um(self.x)} {um(y)}"


@dataclasses.dataclass
class Mim:
    name: str
    instance: str
    w: int
    l: int
    top: str
    bottom: str
    x: int = 0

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

    def terminals(self):
        return [Terminal(self.top, self.top_x, 0, False, "m4"), Terminal(self.bottom, self.bottom_x, 0, True, "m3")]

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
    def tapped(self):
        return self.kind != "mim"

    @property
    def below(self):
        return self.half_height + (TAP_GAP + 2 * TAP_HALF if self.tapped else 0)

    @property
    def above(self):
        return self.half_height

    @property
    def tap_y(self):
        return self.y - self.half_height - TAP_GAP - TAP_HALF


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
    rows = []

    # INPUT DEVICE
    device = devices[INPUT]
    spare = limit - ROW_START - 2 * (DUMMY_GAP + nanometres(device.l, f"{INPUT} l") + 4 * DIFF_CONTACT)
    for part in chunks(device, *chains[INPUT], spare):
        left, right = dummy(f"{part.name}_dummy_left", part), dummy(f"{part.name}_dummy_right", part)
        rows += pack([[left, part, right]], device.kind, "ring", limit, [])

    # PAIR
    first, second = (chunks(devices[name], *chains[name], 0) for name in PAIR)
    array = interleave(first, second)
    array = [dummy(f"{PAIR[0]}_dummy_left", first[0])] + array + [dummy(f"{PAIR[1]}_dummy_right", second[0])]
    pair_rows = pack([array], kinds.pop(), "ring", limit, [])
    rows += pair_rows

    # OTHER DEVICES ON THE INPUT
    extra = {"nfet": [], "pfet": []}
    for name in sorted(guarded - set(PAIR) - {INPUT}):
        for part in chunks(devices[name], *chains[name], limit - ROW_START):
            extra[devices[name].kind].append([part])
    guarded_caps = [[cap] for cap in caps if "in" in (cap.top, cap.bottom)]
    if extra["nfet"]:
        rows += pack(extra["nfet"], "nfet", "ring", limit, [])
    rows += pack(guarded_caps, "mim", "ring", limit, [])
    if extra["pfet"]:
        rows += pack(extra["pfet"], "pfet", "ring", limit, [])

    # REST
    for kind in ("nfet", "pfet"):
        parts = []
        for name, device in devices.items():
            if name not in guarded and device.kind == kind:
                parts += [[part] for part in chunks(device, *chains[name], limit - ROW_START)]
        parts.sort(key=lambda element: -element[0].width)
        rows += pack(parts, kind, "main", limit, [])
    rows += pack(sorted(([cap] for cap in caps if "in" not in (cap.top, cap.bottom)), key=lambda element: -element[0].width),
                 "mim", "main", limit, [])
    return ports, rows


# ROUTING
@dataclasses.dataclass
class Track:
    net: str
    channel: int
    upper: bool
    xs: list
    y: int = 0


def route(ports, rows):
    terminals = [(index, row, element, terminal) for index, row in enumerate(rows)
                 for element in row.elements for terminal in element.terminals()]
    for index, row in enumerate(rows):
        if row.tapped:
            terminals.append((index, row, None, Terminal(SUPPLIES[row.kind], row.x0 + 400, None, False, "tap")))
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
    ports, rows = floorplan(design, text)
    return Plan(design.cell, ports, rows)


class Plan:
    def __init__(self, cell, ports, rows):
        self.cell, self.ports, self.rows = cell, ports, rows
        _, tracks = route(ports, rows)
        per_net = {}
        for track in tracks.values():
            per_net.setdefault(track.net, []).append(track)
        self.trunked = sorted(net for net, found in per_net.items() if len(found) > 1 or net == "vss")
        self.trunk_x = {net: index * TRUNK_PITCH for index, net in enumerate(self.trunked)}
        self.bus = len(self.trunked) * TRUNK_PITCH + ROW_START
        for row in rows:
            for element in row.elements:
                element.x += self.bus
            row.x0, row.x1 = self.bus, row.x1 + self.bus + ROW_END
        self.wired, self.tracks = route(ports, rows)
        self.stack()

    def stack(self):
        rows, channels = self.rows, len(self.rows) + 1
        halves = {(channel, upper): [track for track in self.tracks.values() if (track.channel, track.upper) == (channel, upper)]
                  for channel in range(channels) for upper in (False, True)}
        heights = []
        for channel in range(channels):
            below = rows[channel - 1] if channel > 0 else None
            above = rows[channel] if channel < len(rows) else None
            used = len(halves[channel, False]) + len(halves[channel, True])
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
            for number, track in enumerate(sorted(halves[channel, False], key=lambda track: track.net)):
                track.y = bottom + TRACK_MARGIN + number * TRACK_PITCH + TRACK_PITCH // 2
            for number, track in enumerate(sorted(halves[channel, True], key=lambda track: track.net)):
                track.y = top - TRACK_MARGIN - number * TRACK_PITCH - TRACK_PITCH // 2
            self.channels.append((bottom, top))
            if channel < len(rows):
                rows[channel].y = top + rows[channel].below
                y = rows[channel].y + rows[channel].above
        self.height = y
        self.width = max(row.x1 for row in rows)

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

    # DROPS
    index_of = {id(row): index for index, row in enumerate(plan.rows)}
    for _, row, element, terminal in plan.wired:
        index = index_of[id(row)]
        channel = index + 1 if terminal.up else index
        track = plan.tracks[terminal.net, channel, not terminal.up]
        if terminal.via == "tap":
            y = row.tap_y
            via1(found, terminal.x, y, "bar")
        elif terminal.via == "bar":
            y = row.y + terminal.y - BAR_HALF + 130
            via1(found, terminal.x, y, "bar")
        elif terminal.via == "strip":
            y = row.y + terminal.y
            via1(found, terminal.x, y, "strip")
        else:
            y = row.y + terminal.y
            if terminal.via == "m4":
                via3(found, terminal.x, y)
            via2(found, terminal.x, y)
        low, high = sorted((y, track.y))
        found.append(("m2", terminal.x - 140, low - 180, terminal.x + 140, high + 190))
        via2(found, terminal.x, track.y)

    # TRACKS AND TRUNKS
    spans = {}
    for track in plan.tracks.values():
        xs = list(track.xs)
        if track.net in plan.trunk_x:
            xs.append(plan.trunk_x[track.net])
            via2(found, plan.trunk_x[track.net], track.y)
            spans.setdefault(track.net, []).append(track.y)
        found.append(("m3", min(xs) - 250, track.y - TRACK_HALF, max(xs) + 250, track.y + TRACK_HALF))
    if any(row.group == "ring" for row in plan.rows):
        spans.setdefault("vss", []).append(plan.ring()[1])
    for net, ys in spans.items():
        x = plan.trunk_x[net]
        found.append(("m2", x - 140, min(ys) - 250, x + 140, max(ys) + 250))
    return sorted(found, key=lambda shape: ORDER.index(shape[0]))


def pins(plan):
    found = []
    for number, net in enumerate(plan.ports, 1):
        if net in plan.trunk_x:
            ys = [track.y for track in plan.tracks.values() if track.net == net]
            x = plan.trunk_x[net]
            found.append((net, number, "m2", x - 140, min(ys) - 140, x + 140, max(ys) + 140))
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
    set cell [generate sky130_fd_pr__${kind}_g5v0d10v5 w $w l $l nf $nf m 1 guard 0]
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
                                env=environment, capture_output=True, text=True, timeout=600, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise LayoutError("magic is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise LayoutError(f"magic ran for over 10 minutes on {tcl_path}") from None
    log.write_text(result.stdout + result.stderr)
    if FINISHED not in result.stdout or not gds.is_file():
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-15:])
        raise LayoutError(f"magic did not write {gds} (exit {result.returncode}); see {log}\n{tail}")
    return gds
