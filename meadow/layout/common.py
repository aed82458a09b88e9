import dataclasses

from meadow import design as designs


class LayoutError(designs.DesignError):
    pass


SUPPLIES = {"nfet": "vss", "pfet": "vdd"}
SPINE_CLEAR = 420  # met2 centre to centre, 280 nm wide with 140 nm spacing


def um(value):
    return f"{value / 1000:.3f}"


def nanometres(value, what):
    return designs.nanometres(value, what, LayoutError)


@dataclasses.dataclass
class Terminal:
    net: str
    x: int
    y: int  # relative to the row centre
    up: bool
    via: str  # "strip", "bar", "m3" or "m4"
