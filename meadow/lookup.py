import itertools
import json
import math
import zipfile
from pathlib import Path

import numpy as np

from meadow import pdk
from meadow.tables import FORMAT, NOISE, QUANTITIES, TableError, table_path

# positive figures that move nearly exponentially with bias, so they are blended in the logarithm
GEOMETRIC = ("id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd", "thermal", "flicker")
AXES = ("fingers", "widths", "lengths", "temps", "vsb", "vds", "vgs", "noise_vsb", "noise_vds", "noise_vgs",
        "frequencies")


def load(device, corner, folder="build/tables", kit=None, grid=None):
    kit = pdk.kit(kit)
    kit.model(device)
    kit.check_corner(corner)
    path = table_path(folder, device, corner)
    if not path.is_file():
        raise TableError(f"no table for {device} at {corner}: {path} is missing "
                         f"(python3 -m meadow tables --device {device} --corner {corner})")
    table = Table(path)
    if table.meta.get("kit") != kit.name:
        raise TableError(f"{path} was made for kit {table.meta.get('kit')!r}, not {kit.name}")
    if (table.device, table.corner) != (device, corner):
        raise TableError(f"{path} holds {table.device} at {table.corner}, not {device} at {corner}")
    if grid is not None and table.meta.get("grid") != grid:
        raise TableError(f"{path} was built on the {table.meta.get('grid')} grid, not the {grid} grid")
    return table


class Table:
    def __init__(self, path):
        self.path = Path(path)
        try:
            with np.load(self.path) as data:
                self.meta = json.loads(str(data["meta"]))
                self.axes = {name: np.array(data[name]) for name in AXES}
                self.valid = np.array(data["valid"])
                self.values = {name: np.array(data[name]) for name in QUANTITIES}
                self.noise = {name: np.array(data[f"noise_{name}"]) for name in NOISE}
        except (OSError, ValueError, KeyError, EOFError, zipfile.BadZipFile) as error:
            raise TableError(f"{self.path}: not a readable table ({error})") from None
        if self.meta.get("format") != FORMAT:
            raise TableError(f"{self.path}: table format {self.meta.get('format')!r}, expected {FORMAT}")
        self.device, self.corner = self.meta.get("device"), self.meta.get("corner")
        shape = tuple(len(self.axes[name]) for name in ("fingers", "widths", "lengths", "temps", "vsb", "vds", "vgs"))
        noise_shape = shape[:4] + tuple(len(self.axes[name]) for name in ("noise_vsb", "noise_vds", "noise_vgs"))
        if (self.valid.shape != shape[:3] or any(values.shape != shape for values in self.values.values())
                or self.noise["thermal"].shape != noise_shape or self.noise["gamma"].shape != noise_shape
                or self.noise["flicker"].shape != noise_shape + (len(self.axes["frequencies"]),)):
            raise TableError(f"{self.path}: arrays do not match the table's axes")

    def __repr__(self):
        return f"Table({self.device} {self.corner}, {self.meta.get('grid')} grid)"

    # AXES
    def _exact(self, axis, value, what):
        values = self.axes[axis]
        for index, other in enumerate(values):
            if math.isclose(other, value, rel_tol=1e-9, abs_tol=1e-12):
                return index
        raise TableError(f"{self}: {what} {value:g} is not tabulated (tabulated: {', '.join(f'{v:g}' for v in values)})")

    def _bracket(self, axis, value, what, unit, logarithmic=False):
        values = self.axes[axis]
        low, high = values[0], values[-1]
        if not low - 1e-12 <= value <= high + 1e-12:
            raise TableError(f"{self}: {what} = {value:g} {unit} is outside the table ({low:g} to {high:g} {unit})")
        for index, other in enumerate(values):
            if math.isclose(other, value, rel_tol=1e-9, abs_tol=1e-12):
                return [(index, 1.0)]
        upper = int(np.searchsorted(values, value))
        a, b = values[upper - 1], values[upper]
        if logarithmic:
            weight = math.log(value / a) / math.log(b / a)
        else:
            weight = (value - a) / (b - a)
        return [(upper - 1, 1.0 - weight), (upper, weight)]

    def _geometry(self, fingers, width, length):
        f = self._exact("fingers", fingers, "finger count")
        w = self._exact("widths", width, "finger width (um)")
        lengths = self._bracket("lengths", length, "L", "um", logarithmic=True)
        for l, weight in lengths:
            if weight > 0 and not self.valid[f, w, l]:
                reason = next((entry["reason"] for entry in self.meta.get("refused", [])
                               if entry["fingers"] == fingers and math.isclose(entry["width_um"], width)
                               and math.isclose(entry["length_um"], self.axes["lengths"][l])), "no reason recorded")
                raise TableError(f"{self}: the kit refused W = {width:g} um, L = {self.axes['lengths'][l]:g} um, "
                                 f"nf = {fingers} ({reason})")
        return f, w, lengths

    def _place(self, fingers, width, length, temp, vds, vsb, prefix=""):
        """Indices of the geometry and temperature, and the weighted neighbours in L, VSB and VDS."""
        f, w, lengths = self._geometry(fingers, width, length)
        t = self._exact("temps", temp, "temperature (C)")
        where = " of the noise subgrid" if prefix else ""
        bodies = self._bracket(prefix + "vsb", vsb, "VSB" + where, "V")
        drains = self._bracket(prefix + "vds", vds, "VDS" + where, "V")
        return f, w, t, itertools.product(lengths, bodies, drains)

    # LOOKUPS
    def point(self, *, width, length, vgs, vds, vsb, temp, fingers=1):
        """Every quantity at a bias, interpolated in L (logarithmically), VGS, VDS and VSB."""
        f, w, t, neighbours = self._place(fingers, width, length, temp, vds, vsb)
        gates = self._bracket("vgs", vgs, "VGS", "V")
        index, fraction = (gates[0][0], 0.0) if len(gates) == 1 else (gates[0][0], gates[1][1])
        samples = {name: [] for name in QUANTITIES}
        for (l, wl), (b, wb), (d, wd) in neighbours:
            weight = wl * wb * wd
            if weight == 0:
                continue
            for name, value in self._along_vgs((f, w, l, t, b, d), index, fraction).items():
                samples[name].append((weight, value))
        result = combine(samples)
        result["vgs"] = vgs
        return self._derived(result, width * fingers, vds=vds, vsb=vsb, temp=temp)

    def at_gm_id(self, gm_id, *, width, length, vds, vsb, temp, fingers=1):
        """Every quantity, VGS among them, at the highest VGS where gm/ID takes the given value."""
        f, w, t, neighbours = self._place(fingers, width, length, temp, vds, vsb)
        vgs_axis = self.axes["vgs"]
        samples = {name: [] for name in (*QUANTITIES, "vgs")}
        branches = {}
        for (l, wl), (b, wb), (d, wd) in neighbours:
            weight = wl * wb * wd
            if weight == 0:
                continue
            where = f"W = {width:g} um, L = {self.axes['lengths'][l]:g} um, VDS = {self.axes['vds'][d]:g} V, " \
                    f"VSB = {self.axes['vsb'][b]:g} V, {temp:g} C"
            at = (f, w, l, t, b, d)
            gm, current = self.values["gm"][at], self.values["id"][at]
            index, fraction = strong_branch(gm, current, gm_id, where)
            with np.errstate(divide="ignore", invalid="ignore"):
                tail = strong_tail(np.where(current > 0, gm / current, np.nan))
            branches[where] = index >= tail
            for name, value in self._along_vgs(at, index, fraction).items():
                samples[name].append((weight, value))
            samples["vgs"].append((weight, vgs_axis[index] + fraction * (vgs_axis[index + 1] - vgs_axis[index])))
        if len(set(branches.values())) > 1:
            below = ", ".join(where for where, strong in branches.items() if not strong)
            raise TableError(f"{self}: gm/ID = {gm_id:g} /V is reached above the moderate-inversion bump at some "
                             f"neighbouring grid points and only below it at {below}, so they cannot be blended")
        result = combine(samples)
        result = self._derived(result, width * fingers, vds=vds, vsb=vsb, temp=temp)
        result["gm_id"] = gm_id
        return result

    def at_current(self, current, *, width, length, vds, vsb, temp, fingers=1):
        """Every quantity, VGS among them, where the drain current takes the given value."""
        if isinstance(current, bool) or not isinstance(current, (int, float)) or not current > 0 \
                or not math.isfinite(current):
            raise TableError(f"{self}: a drain current must be positive, not {current!r}")
        f, w, t, neighbours = self._place(fingers, width, length, temp, vds, vsb)
        vgs_axis = self.axes["vgs"]
        samples = {name: [] for name in (*QUANTITIES, "vgs")}
        for (l, wl), (b, wb), (d, wd) in neighbours:
            weight = wl * wb * wd
            if weight == 0:
                continue
            at = (f, w, l, t, b, d)
            where = f"W = {width:g} um, L = {self.axes['lengths'][l]:g} um, VDS = {self.axes['vds'][d]:g} V, " \
                    f"VSB = {self.axes['vsb'][b]:g} V, {temp:g} C"
            index, fraction = self._current_crossing(at, current, where)
            for name, value in self._along_vgs(at, index, fraction).items():
                samples[name].append((weight, value))
            samples["vgs"].append((weight, vgs_axis[index] + fraction * (vgs_axis[index + 1] - vgs_axis[index])))
        return self._derived(combine(samples), width * fingers, vds=vds, vsb=vsb, temp=temp)

    def _current_crossing(self, at, current, where):
        """Index and fraction along VGS of the highest VGS step over which ID passes through current."""
        ids = self.values["id"][at]
        if not np.all(np.isfinite(ids)) or ids[-1] <= 0:
            raise TableError(f"{self}: no current flows at {where}")
        if current > ids[-1]:
            raise TableError(f"{self}: ID = {current:.4g} A is above the largest in the table ({ids[-1]:.4g} A) "
                             f"at {where}")
        target = math.log(current)
        for index in range(len(ids) - 2, -1, -1):
            low, high = ids[index], ids[index + 1]
            if not 0 < low <= current <= high:
                continue
            if low == high:
                return index, 0.0
            lower, upper = 0.0, 1.0
            for _ in range(50):
                middle = (lower + upper) / 2
                if self._log_current(at, index, middle) < target:
                    lower = middle
                else:
                    upper = middle
            return index, (lower + upper) / 2
        raise TableError(f"{self}: ID = {current:.4g} A is below the least current in the table at {where}")

    def _log_current(self, at, index, u):
        """ln ID on the cubic Hermite curve between two VGS points, whose end slopes are the tabulated gm/ID."""
        step = self.axes["vgs"][index + 1] - self.axes["vgs"][index]
        i0, i1 = self.values["id"][at][index], self.values["id"][at][index + 1]
        g0, g1 = self.values["gm"][at][index], self.values["gm"][at][index + 1]
        if not (i0 > 0 and i1 > 0 and g0 > 0 and g1 > 0):
            raise TableError(f"{self}: no positive current and gm between two VGS points")
        h00, h10, h01, h11 = 2 * u**3 - 3 * u**2 + 1, u**3 - 2 * u**2 + u, -2 * u**3 + 3 * u**2, u**3 - u**2
        return h00 * math.log(i0) + h10 * step * g0 / i0 + h01 * math.log(i1) + h11 * step * g1 / i1

    def _along_vgs(self, at, index, fraction):
        """Quantities a fraction of the way from one VGS point to the next.

        ln ID is a cubic Hermite curve whose end slopes are the tabulated gm/ID, and gm/ID itself is linear,
        because ID is close to exponential in VGS below strong inversion.
        """
        if fraction == 0:
            return {name: self.values[name][at][index] for name in QUANTITIES}
        pair = {name: (self.values[name][at][index], self.values[name][at][index + 1]) for name in QUANTITIES}
        values = {name: blend(name, [(1 - fraction, low), (fraction, high)]) for name, (low, high) in pair.items()}
        (i0, i1), (g0, g1) = pair["id"], pair["gm"]
        if i0 > 0 and i1 > 0 and g0 > 0 and g1 > 0:
            values["id"] = math.exp(self._log_current(at, index, fraction))
            values["gm"] = values["id"] * ((1 - fraction) * g0 / i0 + fraction * g1 / i1)
        return values

    def noise_at(self, *, width, length, vgs, vds, vsb, temp, fingers=1):
        """Thermal factor gamma and flicker figures at a bias of the noise subgrid."""
        f, w, t, neighbours = self._place(fingers, width, length, temp, vds, vsb, prefix="noise_")
        gates = self._bracket("noise_vgs", vgs, "VGS of the noise subgrid", "V")
        frequencies = self.axes["frequencies"]
        samples = []
        for ((l, wl), (b, wb), (d, wd)), (g, wg) in itertools.product(neighbours, gates):
            weight = wl * wb * wd * wg
            if weight > 0:
                samples.append((weight, (f, w, l, t, b, d, g)))
        gamma = blend("gamma", [(weight, self.noise["gamma"][at]) for weight, at in samples])
        thermal = blend("thermal", [(weight, self.noise["thermal"][at]) for weight, at in samples])
        flicker = np.array([blend("flicker", [(weight, self.noise["flicker"][at][k]) for weight, at in samples])
                            for k in range(len(frequencies))])
        if not (np.isfinite(gamma) and thermal > 0 and np.all(flicker > 0)):
            raise TableError(f"{self}: no valid noise figure at W = {width:g} um, L = {length:g} um, "
                             f"VGS = {vgs:g} V, VDS = {vds:g} V, VSB = {vsb:g} V, {temp:g} C")
        exponent = math.log10(flicker[0] / flicker[-1]) / math.log10(frequencies[-1] / frequencies[0])
        gm = self.point(width=width, length=length, vgs=vgs, vds=vds, vsb=vsb, temp=temp, fingers=fingers)["gm"]
        return {
            "gamma": float(gamma),
            "thermal": float(thermal),
            "flicker_1k": float(flicker[0]),
            "flicker_exponent": exponent,
            "flicker_vg2_1k": float(flicker[0] / gm ** 2),
            "flicker_corner_hz": float(frequencies[0] * (flicker[0] / thermal) ** (1 / exponent)),
        }

    def _derived(self, result, total_width_um, *, vds, vsb, temp):
        if not all(math.isfinite(result[name]) for name in QUANTITIES):
            raise TableError(f"{self}: the table holds no value at VDS = {vds:g} V, VSB = {vsb:g} V, {temp:g} C")
        result = {name: float(value) for name, value in result.items()}
        current, gm = result["id"], result["gm"]
        # gm/ID and gm/gds are left out where they have no meaning (no current at VDS = 0, say)
        if current > 0:
            result["gm_id"] = gm / current
        if result["gds"] > 0:
            result["gm_gds"] = gm / result["gds"]
        result["id_w"] = current / (total_width_um * 1e-6)
        result["ft"] = gm / (2 * math.pi * result["cgg"])
        return result


def blend(name, pairs):
    """Weighted mean of table values, taken in the logarithm for positive figures of GEOMETRIC."""
    values = [float(value) for _, value in pairs]
    if name in GEOMETRIC and all(value > 0 for value in values):
        return math.exp(sum(weight * math.log(value) for (weight, _), value in zip(pairs, values)))
    return sum(weight * value for (weight, _), value in zip(pairs, values))


def combine(samples):
    """Blends the corners around a point; gm follows ID and a linear blend of gm/ID, which varies slowly."""
    result = {name: blend(name, pairs) for name, pairs in samples.items()}
    currents, gains = [value for _, value in samples["id"]], [value for _, value in samples["gm"]]
    if all(current > 0 for current in currents) and all(gain > 0 for gain in gains):
        ratio = sum(weight * gain / current for (weight, gain), current in zip(samples["gm"], currents))
        result["gm"] = result["id"] * ratio
    return result


def strong_branch(gm, current, target, where):
    """Index and fraction along VGS of the highest VGS at which gm/ID falls through target.

    gm/ID of the long kit devices has a second, steeper plateau below about a picoampere, so it is not
    monotonic in VGS; the crossing nearest strong inversion is the one a sizing means.
    """
    with np.errstate(divide="ignore", invalid="ignore"):
        ratio = np.where(current > 0, gm / current, np.nan)
    if not np.any(np.isfinite(ratio)):
        raise TableError(f"no current flows at {where}")
    peak = float(np.nanmax(ratio))
    if target > peak:
        raise TableError(f"gm/ID = {target:g} /V is above the largest in the table ({peak:.4g} /V) at {where}")
    for index in range(len(ratio) - 2, -1, -1):
        high, low = ratio[index], ratio[index + 1]
        if not (np.isfinite(high) and np.isfinite(low)):
            break
        if high >= target >= low:
            return index, (high - target) / (high - low) if high != low else 0.0
    raise TableError(f"gm/ID = {target:g} /V is below the least in the table ({np.nanmin(ratio):.4g} /V) "
                     f"at {where}")


def strong_tail(ratio):
    """First index of the run of VGS, up to the top of the sweep, over which gm/ID only falls."""
    index = len(ratio) - 1
    while index > 0 and np.isfinite(ratio[index - 1]) and ratio[index - 1] >= ratio[index]:
        index -= 1
    return index


def extreme(values, lowest=True):
    """The key of the least (or greatest) value of a mapping, with that value."""
    if not values:
        raise TableError("nothing to compare")
    for key, value in values.items():
        if not math.isfinite(value):
            raise TableError(f"{key} has no finite value")
    key = (min if lowest else max)(values, key=values.get)
    return key, values[key]


def worst(tables, figure, *, lowest=True, gm_id=None, **where):
    """Corner and temperature of the least (or greatest) figure over every table and tabulated temperature."""
    grids = {getattr(table, "meta", {}).get("grid") for table in tables}
    if len(grids) > 1:
        raise TableError(f"the tables come from different grids ({', '.join(sorted(map(str, grids)))})")
    values = {}
    for table in tables:
        for temp in table.axes["temps"]:
            if gm_id is None:
                found = table.point(temp=float(temp), **where)
            else:
                found = table.at_gm_id(gm_id, temp=float(temp), **where)
            if figure not in found:
                raise TableError(f"no figure {figure!r} (figures: {', '.join(sorted(found))})")
            values[(table.corner, float(temp))] = found[figure]
    return extreme(values, lowest)
