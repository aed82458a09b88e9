import dataclasses

from meadow.layout.common import LayoutError, Terminal, nanometres, um

# GENERATOR GEOMETRY
# Lengths are integer nanometres. These follow the kit's Magic generator for
# the cap_mim_m3_1 drawn as one unit (nx 1 ny 1), and must change with it.
CAP_SHIFT = 730  # capacitor centre left of its cell origin
CAP_MARGIN = 200  # met3 bottom plate beyond the capacitor
CAP_TAIL = 1660  # met3 bottom plate beyond the capacitor's right edge
CAP_CLEAR = 1300  # other met3 from a bottom plate (capm.2b, capm.11)

PROC = """\
proc place_mim {name instances w l x y} {
    set cell [generate sky130_fd_pr__cap_mim_m3_1 w $w l $l nx 1 ny 1]
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
    identify $name
}
"""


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


def unit_width(capacitor):
    return Mim(capacitor.name, "", nanometres(capacitor.w, f"{capacitor.name} w"), 0, "", "").width


def units(capacitors, mims):
    """One Mim for every instance of the design's capacitors, on the plates that the netlist gives it."""
    found = []
    for name, capacitor in capacitors.items():
        for instance in capacitor.instances():
            if instance not in mims:
                raise LayoutError(f"capacitor {name}: the netlist lacks {instance}")
            top, bottom = mims[instance]
            found.append(Mim(instance[1:], instance, nanometres(capacitor.w, f"{name} w"),
                             nanometres(capacitor.l, f"{name} l"), top, bottom))
    return found
