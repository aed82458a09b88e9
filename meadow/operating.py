import dataclasses
import math

import numpy as np

from meadow import budget, equations, lookup
from meadow.tables import TableError

# figures that scale with width at a given current density
EXTENSIVE = ("id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cdd", "cds", "css", "csg")


@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    current: float
    vgs: float
    vds: float
    vsb: float
    vdsat: float
    gm: float
    gds: float
    gmbs: float
    cgg: float
    cgs: float
    cgd: float
    cdd: float  # drain and source charge rows, dQ/dV
    cds: float
    css: float
    csg: float
    gamma: float
    flicker_vg2_1k: float  # gate-referred flicker density at 1 kHz, V^2/Hz
    flicker_exponent: float
    notes: tuple = ()

    @property
    def gm_id(self):
        return self.gm / self.current

    @property
    def margin(self):
        return self.vds - self.vdsat

    def thermal(self, temp):
        """Drain current density of the channel noise, A^2/Hz, as (14)."""
        return equations.parallel_density(self.gm, self.gamma, temp)

    def flicker_1k(self):
        """Drain current density of the flicker noise at 1 kHz, A^2/Hz."""
        return self.flicker_vg2_1k * self.gm ** 2


def _widths(table, width):
    widths = [float(value) for value in table.axes["widths"]]
    for value in widths:
        if math.isclose(value, width, rel_tol=1e-9):
            return [(value, 1.0)]
    if not widths[0] < width < widths[-1]:
        raise TableError(f"{table}: W = {width:g} um is outside the tabulated widths "
                         f"({widths[0]:g} to {widths[-1]:g} um)")
    upper = next(index for index, value in enumerate(widths) if value > width)
    low, high = widths[upper - 1], widths[upper]
    weight = math.log(width / low) / math.log(high / low)
    return [(low, 1.0 - weight), (high, weight)]


def unit_points(table, transistor, current, *, vds, vsb, temp):
    """The lookup of one unit of a design transistor at each tabulated width that it blends, with the weight
    and the width ratio; a unit carries current/fingers, or stack times current in a series stack."""
    unit_current = current / transistor.fingers * transistor.stack
    points = []
    for width, weight in _widths(table, transistor.w):
        scale = transistor.w / width
        point = table.at_current(unit_current / scale, width=width, length=transistor.l, vds=vds, vsb=vsb, temp=temp)
        points.append((weight, width, scale, point))
    return points


def _clamp(value, axis, what, notes):
    low, high = float(axis[0]), float(axis[-1])
    if value < low or value > high:
        near = min(max(value, low), high)
        notes.append(f"noise at {what} = {near:g} V, the nearest of the noise subgrid, for {value:.3f} V")
        return near
    return value


def evaluate(table, transistor, current, *, vds, vsb, temp):
    """Small-signal figures of a design transistor at its drain current.

    A device of parallel fingers is that many units at an equal share of the current. A series stack of n
    units with one gate carries the inversion level of one unit at n times the current, so its gm/ID, VGS and
    VDsat are that unit's, its gm is gm/ID times the current, its output conductance the unit's over n^2 and
    its gate capacitance n times the unit's. A width between two tabulated ones is the blend, in the
    logarithm of width, of both at the same current density.
    """
    if vds <= 0:
        raise TableError(f"{transistor.name}: VDS = {vds:.3f} V, the device is not biased")
    fingers, stack = transistor.fingers, transistor.stack
    notes = []
    blends = []
    for weight, width, scale, point in unit_points(table, transistor, current, vds=vds, vsb=vsb, temp=temp):
        noise_vds = _clamp(vds, table.axes["noise_vds"], "VDS", notes)
        noise_vsb = _clamp(vsb, table.axes["noise_vsb"], "VSB", notes)
        noise = table.noise_at(width=width, length=transistor.l, vgs=point["vgs"], vds=noise_vds, vsb=noise_vsb,
                               temp=temp)
        figures = {name: point[name] * scale for name in EXTENSIVE}
        figures.update(vgs=point["vgs"], vdsat=point["vdsat"], gamma=noise["gamma"],
                       flicker_exponent=noise["flicker_exponent"], flicker_vg2_1k=noise["flicker_vg2_1k"] / scale)
        blends.append((weight, figures))
    figures = {}
    for name in blends[0][1]:
        pairs = [(weight, values[name]) for weight, values in blends]
        figures[name] = lookup.blend(name if name != "flicker_vg2_1k" else "flicker", pairs)
    gm_id = figures["gm"] / figures["id"]
    if stack > 1:
        gm = gm_id * current
        figures.update(gm=gm, gmbs=figures["gmbs"] / stack, gds=figures["gds"] / stack ** 2,
                       cgg=figures["cgg"] * stack, flicker_vg2_1k=figures["flicker_vg2_1k"] / stack)
    else:
        figures.update({name: figures[name] * fingers for name in EXTENSIVE})
        figures["flicker_vg2_1k"] /= fingers
    figures.pop("id")
    return Device(transistor.name, current, vds=vds, vsb=vsb, notes=tuple(dict.fromkeys(notes)), **figures)


@dataclasses.dataclass(frozen=True)
class Operating:
    corner: str
    vdd: float
    temp: float
    nodes: dict
    devices: dict

    def least_margin(self, names):
        margins = {name: self.devices[name].margin for name in names}
        return lookup.extreme(margins, lowest=True)


# devices that must be saturated; the mirror diodes are saturated by construction
SATURATED = ("m4", "m5", "m6", "m9", "m10", "m1", "m2", "m3", "m13", "m14")


def solve(design, nfet, pfet, *, vdd, temp, corner="", iterations=6):
    """Node voltages and small-signal figures at zero leakage, with the Krummenacher loop holding out at V_REF.

    Each node follows from the VGS of the device that sets it at its mirrored current; the drain voltages that
    feed back into those VGS are refined by repeating the pass.
    """
    currents = budget.device_currents(design)
    devices = design.devices
    tables = {"nfet": nfet, "pfet": pfet}
    for table, kind in ((nfet, "nfet"), (pfet, "pfet")):
        if getattr(table, "device", kind) != kind:
            raise TableError(f"{table} is not a {kind} table")

    def vgs(name, vds, vsb=0.0):
        transistor = devices[name]
        points = unit_points(tables[transistor.kind], transistor, currents[name], vds=vds, vsb=vsb, temp=temp)
        return sum(weight * point["vgs"] for weight, _, _, point in points)

    nodes = {"vdd": vdd, "fold": vdd - 1.1, "gp": vdd - 2.0, "in": 0.8, "vref": 1.0, "nc": 0.8, "gn": 1.6,
             "tail": 0.3, "nk": vdd - 1.3}
    for _ in range(iterations):
        nodes["vref"] = vgs("mr", nodes["vref"])
        nodes["out"] = nodes["vref"]
        nodes["in"] = vgs("m4", nodes["fold"])
        nodes["fold"] = vdd - vgs("m7", vdd - nodes["gp"])
        nodes["gp"] = nodes["fold"] - vgs("m6", max(nodes["fold"] - nodes["out"], 1e-3), vdd - nodes["fold"])
        nodes["nc"] = vgs("m11", nodes["gn"])
        nodes["gn"] = nodes["nc"] + vgs("m9", max(nodes["out"] - nodes["nc"], 1e-3), nodes["nc"])
        nodes["tail"] = nodes["vref"] - vgs("m1", max(nodes["in"] - nodes["tail"], 1e-3), nodes["tail"])
        nodes["nk"] = vdd - vgs("m3", vdd - nodes["in"])
    for name, value in nodes.items():
        if not 0 < value <= vdd:
            raise TableError(f"node {name} sits at {value:.3f} V, outside the supply: the design has no "
                             f"operating point at {corner or 'this corner'}")
    # the mirror diodes
    for node, name, rail in (("nb", "mnb", 0.0), ("kb", "mkd", 0.0), ("ibias", "mpb", vdd), ("ikrum", "mkp", vdd)):
        drop = 1.0
        for _ in range(3):
            drop = vgs(name, drop)
        nodes[node] = vdd - drop if rail else drop

    bias = {
        "m4": (nodes["fold"], 0.0), "m5": (vdd - nodes["fold"], 0.0), "m6": (nodes["fold"] - nodes["out"],
                                                                          vdd - nodes["fold"]),
        "m7": (vdd - nodes["gp"], 0.0), "m8": (nodes["gp"], 0.0), "m9": (nodes["out"] - nodes["nc"], nodes["nc"]),
        "m10": (nodes["nc"], 0.0), "m11": (nodes["gn"], 0.0), "m12": (vdd - nodes["gn"], 0.0),
        "m1": (nodes["in"] - nodes["tail"], nodes["tail"]), "m2": (nodes["nk"] - nodes["tail"], nodes["tail"]),
        "m3": (vdd - nodes["in"], 0.0), "m13": (nodes["tail"], 0.0), "m14": (vdd - nodes["nk"], 0.0),
        "mpb": (vdd - nodes["ibias"], 0.0), "mpn": (vdd - nodes["nb"], 0.0), "mnb": (nodes["nb"], 0.0),
        "mkp": (vdd - nodes["ikrum"], 0.0), "mkl": (vdd - nodes["kb"], 0.0), "mkd": (nodes["kb"], 0.0),
        "mpr": (vdd - nodes["vref"], 0.0), "mr": (nodes["vref"], 0.0),
    }
    figures = {}
    for name, (vds, vsb) in bias.items():
        transistor = devices[name]
        figures[name] = evaluate(tables[transistor.kind], transistor, currents[name], vds=vds, vsb=vsb, temp=temp)
    return Operating(corner, vdd, temp, nodes, figures)


def weak_inversion_gm_id(table, *, width, length, vds, vsb, temp):
    """gm/ID at the top of the weak-inversion plateau of the nearest tabulated geometry."""
    widths = table.axes["widths"]
    lengths = table.axes["lengths"]
    w = int(np.argmin(np.abs(np.log(widths / width))))
    l = int(np.argmin(np.abs(np.log(lengths / length))))
    t = table._exact("temps", temp, "temperature (C)")
    b = int(np.argmin(np.abs(table.axes["vsb"] - vsb)))
    d = int(np.argmin(np.abs(table.axes["vds"] - vds)))
    at = (0, w, l, t, b, d)
    gm, current = table.values["gm"][at], table.values["id"][at]
    with np.errstate(divide="ignore", invalid="ignore"):
        ratio = np.where(current > 0, gm / current, np.nan)
    tail = lookup.strong_tail(ratio)
    if not np.isfinite(ratio[tail]):
        raise TableError(f"{table}: no weak-inversion gm/ID at W = {widths[w]:g} um, L = {lengths[l]:g} um")
    return float(ratio[tail])


def unit_at(table, transistor, *, vgs, vds, vsb, temp):
    """Small-signal figures of one unit (one finger, one stack member) of a design transistor at a bias,
    blended between tabulated widths as in evaluate."""
    figures = {}
    pairs = {}
    for width, weight in _widths(table, transistor.w):
        scale = transistor.w / width
        point = table.point(width=width, length=transistor.l, vgs=vgs, vds=vds, vsb=vsb, temp=temp)
        for name in (*EXTENSIVE, "vdsat"):
            pairs.setdefault(name, []).append((weight, point[name] * (scale if name in EXTENSIVE else 1.0)))
    for name, values in pairs.items():
        figures[name] = lookup.blend(name, values) if len(values) > 1 else values[0][1]
    return figures


def _drop(table, transistor, current, vgs, vsb, span, temp):
    """VDS at which a unit at this VGS and VSB carries the current, below span, or None if it cannot."""
    def current_at(vds):
        return unit_at(table, transistor, vgs=vgs, vds=vds, vsb=vsb, temp=temp)["id"]

    if vgs <= 0 or span <= 0 or current_at(span) < current:
        return None
    low, high = 0.0, span
    for _ in range(30):
        middle = (low + high) / 2
        if current_at(middle) < current:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def stack_units(table, transistor, current, *, span, temp):
    """Bias and figures of each unit of a series stack that carries the current across span volts, from the
    drain end: the units nearer the source sit in triode with the small VDS that passes the current, and
    the drain unit takes the rest. Each entry holds the unit's VGS, VDS and VSB with its table figures."""
    if transistor.stack < 2:
        raise TableError(f"{transistor.name} is not a stack")
    share = current / transistor.fingers

    def chain(vgs):
        units, below = [], 0.0
        for _ in range(transistor.stack - 1):
            vds = _drop(table, transistor, share, vgs - below, below, span - below - 0.05, temp)
            if vds is None:
                return None
            units.append(dict(vgs=vgs - below, vds=vds, vsb=below))
            below += vds
        units.append(dict(vgs=vgs - below, vds=span - below, vsb=below))
        return units[::-1]

    def excess(vgs):
        units = chain(vgs)
        if units is None or units[0]["vgs"] <= 0:
            return -1.0
        drain = units[0]
        return unit_at(table, transistor, vgs=drain["vgs"], vds=drain["vds"], vsb=drain["vsb"], temp=temp)["id"] \
            - share

    low, high = 0.05, span
    if excess(high) < 0:
        raise TableError(f"{transistor.name}: no gate voltage passes {current:.3g} A through the stack")
    for _ in range(30):
        middle = (low + high) / 2
        if excess(middle) < 0:
            low = middle
        else:
            high = middle
    units = chain(high)
    result = []
    for unit in units:
        figures = unit_at(table, transistor, vgs=unit["vgs"], vds=unit["vds"], vsb=unit["vsb"], temp=temp)
        figures.update({name: figures[name] * transistor.fingers for name in EXTENSIVE})
        result.append({**unit, **figures})
    return result


def unit_thermal(table, transistor, unit, temp):
    """Channel noise of one stack unit (A^2/Hz). A saturated unit takes gamma from the noise subgrid; a unit
    in triode below the subgrid's least VDS takes the long-channel 4kT g_d0 (1 - eta + eta^2/3)/(1 - eta/2),
    eta = VDS/VDsat, with g_d0 its tabulated output conductance at VDS = 0."""
    kelvin = equations.kelvin(temp)
    if unit["vds"] >= float(table.axes["noise_vds"][0]):
        notes = []
        vds = _clamp(unit["vds"], table.axes["noise_vds"], "VDS", notes)
        vsb = _clamp(unit["vsb"], table.axes["noise_vsb"], "VSB", notes)
        gammas = [(weight, table.noise_at(width=width, length=transistor.l, vgs=unit["vgs"], vds=vds, vsb=vsb,
                                          temp=temp)["gamma"]) for width, weight in _widths(table, transistor.w)]
        return equations.parallel_density(unit["gm"], lookup.blend("gamma", gammas), kelvin)
    origin = unit_at(table, transistor, vgs=unit["vgs"], vds=0.0, vsb=unit["vsb"], temp=temp)["gds"]
    origin *= transistor.fingers
    eta = min(unit["vds"] / unit["vdsat"], 1.0)
    return 4 * equations.BOLTZMANN * kelvin * origin * (1 - eta + eta ** 2 / 3) / (1 - eta / 2)
