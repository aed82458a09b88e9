import dataclasses

from meadow.layout.common import SPINE_CLEAR, SUPPLIES, Terminal, nanometres, um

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

PROC = """\
proc place_mos {name instances kind w l nf x y} {
    set cell [generate sky130_fd_pr__${kind}_g5v0d10v5 w $w l $l nf $nf m 1 guard 0 botc 0]
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
    identify $name
}
"""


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


def unit_width(device):
    """Width of one finger of a design device."""
    return nanometres(device.l, f"{device.name} l") + 4 * DIFF_CONTACT


def mos(name, instances, device, nodes, gate):
    return Mos(name, list(instances), device.kind, nanometres(device.w, f"{device.name} w"),
               nanometres(device.l, f"{device.name} l"), list(nodes), gate)


def chunks(device, nodes, gate, limit):
    pitch = nanometres(device.l, f"{device.name} l") + 2 * DIFF_CONTACT
    most = max(1, (limit - 2 * DIFF_CONTACT) // pitch)
    instances = device.instances()
    found = []
    for start in range(0, len(instances), most):
        stop = min(start + most, len(instances))
        found.append(mos(f"{device.name}_{len(found)}", instances[start:stop], device, nodes[start:stop + 1], gate))
    return found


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


# ORIENTATION
def mirrored(element):
    element.nodes, element.instances = element.nodes[::-1], element.instances[::-1]
    return element


def flipped(element, net, right):
    if element.nf == 1 and (element.nodes[-1] == net) != right:
        element.nodes = element.nodes[::-1]
    return element


def facing(element, net, right):
    return flipped(element, net, right) if net in element.nodes else element
