import dataclasses
import json
import math
import os
import re
import subprocess
import time
import zipfile
from pathlib import Path

import numpy as np

from meadow import design as designs
from meadow import rawfile
from meadow.netlist import environment

# saved from the kit's transistor at every point; the overlap terms are folded into the totals
SAVED = ("id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cdd", "cds", "css", "csg", "cgso", "cgdo", "capbd", "capbs",
         "vth", "vdsat")
QUANTITIES = ("id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cdd", "cds", "css", "csg", "vth", "vdsat")
NOISE = ("thermal", "flicker", "gamma")
NOISE_START, NOISE_STOP = 1e3, 1e5
BOLTZMANN = 1.380649e-23
FORMAT = 2


class TableError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Geometry:
    index: int
    fingers: int
    width: float  # one finger, um
    length: float

    @property
    def name(self):
        return f"g{self.index}"

    @property
    def total_width(self):
        return _text(self.width * self.fingers)

    def label(self):
        return f"w={_text(self.width)} l={_text(self.length)} nf={self.fingers}"


@dataclasses.dataclass(frozen=True)
class Grid:
    name: str
    widths: tuple
    lengths: tuple
    fingers: tuple
    vgs_start: float
    vgs_stop: float
    vgs_step: float
    vds: tuple
    vsb: tuple
    temps: tuple
    noise_vgs: tuple
    noise_vds: tuple
    noise_vsb: tuple

    def vgs(self):
        count = round((self.vgs_stop - self.vgs_start) / self.vgs_step) + 1
        return np.round(self.vgs_start + self.vgs_step * np.arange(count), 9)

    def geometries(self):
        found = []
        for fingers in self.fingers:
            for width in self.widths:
                for length in self.lengths:
                    found.append(Geometry(len(found), fingers, width, length))
        return found

    def axes(self):
        return {"fingers": np.array(self.fingers, dtype=np.int64), "widths": np.array(self.widths),
                "lengths": np.array(self.lengths), "temps": np.array(self.temps, dtype=float),
                "vsb": np.array(self.vsb), "vds": np.array(self.vds), "vgs": self.vgs(),
                "noise_vsb": np.array(self.noise_vsb), "noise_vds": np.array(self.noise_vds),
                "noise_vgs": np.array(self.noise_vgs), "frequencies": np.array(_frequencies())}

    def describe(self):
        return {"widths_um": list(self.widths), "lengths_um": list(self.lengths), "fingers": list(self.fingers),
                "vgs_v": [self.vgs_start, self.vgs_stop, self.vgs_step], "vds_v": list(self.vds),
                "vsb_v": list(self.vsb), "temps_c": list(self.temps), "noise_vgs_v": list(self.noise_vgs),
                "noise_vds_v": list(self.noise_vds), "noise_vsb_v": list(self.noise_vsb),
                "noise_frequencies_hz": _frequencies()}


def _number(value):
    """A grid value rounded to nine digits, so that decks and labels read 0.42 and not 0.42000000000000004."""
    return float(f"{value:.9g}") + 0.0


def _text(value):
    return f"{_number(value):g}"


def _frequencies():
    decades = round(math.log10(NOISE_STOP / NOISE_START))
    return [NOISE_START * 10 ** index for index in range(decades + 1)]


# GRID FILE
def _values(table, key, where, low, high, integer=False):
    value = table.get(key)
    if isinstance(value, dict):
        value = _range(value, f"{where}.{key}")
    if not isinstance(value, list) or not value:
        raise TableError(f"{where}: '{key}' must be a list of numbers")
    for item in value:
        if isinstance(item, bool) or not isinstance(item, int if integer else (int, float)):
            raise TableError(f"{where}: '{key}' holds {item!r}, which is not a {'whole ' if integer else ''}number")
        if not low <= item <= high:
            raise TableError(f"{where}: '{key}' holds {item}, outside {low} to {high}")
    if any(b <= a for a, b in zip(value, value[1:])):
        raise TableError(f"{where}: '{key}' must rise strictly")
    return tuple(int(item) if integer else _number(item) for item in value)


def _range(table, where):
    try:
        start, stop, step = (float(table[key]) for key in ("start", "stop", "step"))
    except (KeyError, TypeError, ValueError):
        raise TableError(f"{where}: a range needs start, stop and step numbers") from None
    if step <= 0 or stop < start:
        raise TableError(f"{where}: a range must have a positive step and stop at or above its start")
    count = round((stop - start) / step)
    if abs(start + count * step - stop) > 1e-9:
        raise TableError(f"{where}: {stop} is not a whole number of {step} steps from {start}")
    return [_number(start + index * step) for index in range(count + 1)]


def _subset(inner, outer, where):
    missing = [value for value in inner if not any(abs(value - other) < 1e-9 for other in outer)]
    if missing:
        raise TableError(f"{where}: noise points {missing} are not points of the sweep")


def load_grid(path, name):
    path = Path(path)
    data = designs.read_toml(path, "grid file", TableError)
    grids = data.get("grid")
    if not isinstance(grids, dict) or not isinstance(grids.get(name), dict):
        known = ", ".join(grids) if isinstance(grids, dict) else "none"
        raise TableError(f"{path}: no grid '{name}' (grids: {known})")
    table, where = grids[name], f"{path} [grid.{name}]"
    unknown = set(table) - {"widths", "lengths", "fingers", "vgs", "vds", "vsb", "temps", "noise"}
    if unknown:
        raise TableError(f"{where}: unknown keys {sorted(unknown)}")

    vgs = table.get("vgs")
    if not isinstance(vgs, dict):
        raise TableError(f"{where}: 'vgs' must be a range with start, stop and step")
    vgs_values = _range(vgs, f"{where}.vgs")
    if vgs_values[0] < 0 or vgs_values[-1] > 5.5:
        raise TableError(f"{where}: 'vgs' must lie within 0 to 5.5 V")
    noise = table.get("noise")
    if not isinstance(noise, dict):
        raise TableError(f"{where}: the noise subgrid [grid.{name}.noise] is missing")
    grid = Grid(
        name=name,
        widths=_values(table, "widths", where, 0.42, 100.0),
        lengths=_values(table, "lengths", where, 0.5, 20.0),
        fingers=_values(table, "fingers", where, 1, 64, integer=True),
        vgs_start=float(vgs["start"]), vgs_stop=float(vgs["stop"]), vgs_step=float(vgs["step"]),
        vds=_values(table, "vds", where, 0.0, 5.5),
        vsb=_values(table, "vsb", where, 0.0, 5.5),
        temps=_values(table, "temps", where, -55, 150),
        noise_vgs=_values(noise, "vgs", where + ".noise", 0.0, 5.5),
        noise_vds=_values(noise, "vds", where + ".noise", 0.0, 5.5),
        noise_vsb=_values(noise, "vsb", where + ".noise", 0.0, 5.5),
    )
    _subset(grid.noise_vgs, vgs_values, where + ".noise.vgs")
    _subset(grid.noise_vds, grid.vds, where + ".noise.vds")
    _subset(grid.noise_vsb, grid.vsb, where + ".noise.vsb")
    return grid


# NGSPICE
ERROR_LINE = re.compile(r"\berror\b|\bfatal\b|abort|\bfailed\b", re.IGNORECASE)
REFUSAL = re.compile(r"^Fatal: (?P<reason>.+?)\s*$", re.MULTILINE)
REFUSED_INSTANCE = re.compile(r"parameter checking for\s+model \S+ of device instance m\.x(?P<name>\w+)\.m\S+")


def ngspice_version():
    try:
        result = subprocess.run(["ngspice", "--version"], capture_output=True, text=True)
    except FileNotFoundError:
        raise TableError("ngspice is not installed on this machine") from None
    match = re.search(r"ngspice-(\S+)", result.stdout)
    if not match:
        raise TableError(f"cannot read the ngspice version from: {result.stdout.strip()!r}")
    return match.group(1)


def run_ngspice(folder, deck, text, init):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join([*init, "set num_threads=1"]) + "\n")
    (folder / deck).write_text(text)
    log = folder / (Path(deck).stem + ".log")
    try:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise TableError("ngspice is not installed on this machine") from None
    output = result.stdout + result.stderr
    log.write_text(output)
    return result.returncode, output, log


def refusal(output):
    """The instance and reason of a parameter-check refusal in an ngspice log, or None."""
    if "parameter checking" not in output:
        return None
    instance = REFUSED_INSTANCE.search(output)
    reason = REFUSAL.search(output)
    if not instance or not reason:
        raise TableError("ngspice reported a parameter-check failure that cannot be read")
    return instance.group("name"), reason.group("reason")


def _errors(output):
    return [line.strip() for line in output.splitlines() if ERROR_LINE.search(line)]


def _check(folder, deck, code, output, log):
    errors = _errors(output)
    if code != 0 or errors:
        raise TableError(f"ngspice failed on {folder / deck} ({errors[0] if errors else f'exit {code}'}); see {log}")


def _sign(device):
    """Bias sign of a device, since the tables hold magnitudes."""
    return -1 if device == "pfet" else 1


# SCREENING
def screen(kit, device, corner, geometries, temps, folder, init, progress=None):
    """Drops each geometry that the kit refuses at parameter checking, one model load a refusal."""
    template = environment().get_template("tables_screen.sp.j2")
    sign = _sign(device)
    remaining = {geometry.name: geometry for geometry in geometries}
    refused = []
    for _ in range(len(geometries) + 1):
        text = template.render(model=kit.model(device), corner=corner, library=kit.library_path(),
                               geometries=list(remaining.values()), temps=[_text(temp) for temp in temps],
                               bias=_text(sign * 1.0))
        code, output, log = run_ngspice(folder, "screen.sp", text, init)
        try:
            found = refusal(output)
        except TableError as error:
            raise TableError(f"{error}; see {folder / 'screen.sp'} and {log}") from None
        if found is None:
            _check(folder, "screen.sp", code, output, log)
            return list(remaining.values()), refused
        name, reason = found
        if name not in remaining:
            raise TableError(f"ngspice refused an instance {name} that is not in {folder / 'screen.sp'}; see {log}")
        geometry = remaining.pop(name)
        refused.append({"fingers": geometry.fingers, "width_um": geometry.width, "length_um": geometry.length,
                        "reason": reason})
        if progress:
            progress(f"{device} {corner}: refused {geometry.label()} ({reason})")
        if not remaining:
            return [], refused
    raise TableError(f"screening of {folder / 'screen.sp'} did not settle")


# SWEEP
def render_sweep(kit, device, corner, grid, geometries):
    sign = _sign(device)
    blocks = []
    for index, temp in enumerate(grid.temps):
        sweeps = [(_text(-sign * vsb), _text(sign * vds)) for vsb in grid.vsb for vds in grid.vds]
        noise = [(_text(-sign * vsb), _text(sign * vds), _text(sign * vgs))
                 for vsb in grid.noise_vsb for vds in grid.noise_vds for vgs in grid.noise_vgs]
        blocks.append({"index": index, "temp": _text(temp), "sweeps": sweeps, "noise": noise})
    vgs = f"{_text(sign * grid.vgs_start)} {_text(sign * grid.vgs_stop)} {_text(sign * grid.vgs_step)}"
    instances = [{"name": geometry.name, "total_width": geometry.total_width, "length": _text(geometry.length),
                  "fingers": geometry.fingers, "path": kit.instance(geometry.name, device)} for geometry in geometries]
    template = environment().get_template("tables_sweep.sp.j2")
    return template.render(model=kit.model(device), corner=corner, library=kit.library_path(), geometries=instances,
                           quantities=SAVED, blocks=blocks, vgs=vgs, noise_start=f"{NOISE_START:g}",
                           noise_stop=f"{NOISE_STOP:g}")


def _columns(plot, path):
    """Column of each saved quantity of one instance; ngspice wraps some as i(...) or v(...)."""
    columns = {}
    for column, name in enumerate(plot.names):
        inner = name[2:-1] if name[:2] in ("i(", "v(") and name.endswith(")") else name
        if inner.startswith(f"@{path}[") and inner.endswith("]"):
            columns[inner[len(path) + 2:-1]] = column
    missing = [quantity for quantity in SAVED if quantity not in columns]
    if missing:
        raise TableError(f"the sweep of {path} lacks {', '.join(missing)}")
    return columns


def _read_sweep(folder, kit, device, grid, geometries, shape, index):
    sign = _sign(device)
    path = folder / f"sweep_{index}.raw"
    try:
        plots = rawfile.read(path)
    except rawfile.RawError as error:
        raise TableError(str(error)) from None
    expected = [(vsb, vds) for vsb in grid.vsb for vds in grid.vds]
    if len(plots) != len(expected):
        raise TableError(f"{path}: {len(plots)} sweeps, not {len(expected)}")
    vgs = grid.vgs()
    arrays = {quantity: np.full(shape, np.nan, dtype=np.float32) for quantity in QUANTITIES}
    places = np.array([_position(grid, geometry) for geometry in geometries]).T
    columns = None
    for number, (plot, (vsb, vds)) in enumerate(zip(plots, expected)):
        if plot.name != "DC transfer characteristic":
            raise TableError(f"{path}: sweep {number + 1} is a plot of '{plot.name}', not a DC sweep")
        if plot.data.shape[0] != len(vgs) or not np.allclose(sign * plot.data[:, 0], vgs, atol=1e-6):
            raise TableError(f"{path}: sweep {number + 1} does not run over the grid's VGS")
        if not (np.allclose(plot.vector("v(d)"), sign * vds, atol=1e-6)
                and np.allclose(plot.vector("v(b)"), -sign * vsb, atol=1e-6)):
            raise TableError(f"{path}: sweep {number + 1} is not at VDS = {vds} V and VSB = {vsb} V")
        if columns is None:
            found = [_columns(plot, kit.instance(geometry.name, device)) for geometry in geometries]
            columns = np.array([[entry[quantity] for quantity in SAVED] for entry in found])
            names = plot.names
        elif plot.names != names:
            raise TableError(f"{path}: sweep {number + 1} holds other vectors than the first")
        b, d = divmod(number, len(grid.vds))
        block = plot.data[:, columns]  # VGS, geometry, saved quantity
        values = {quantity: block[:, :, index].T for index, quantity in enumerate(SAVED)}
        where = (places[0], places[1], places[2], b, d)
        for quantity in ("id", "gm", "gds", "gmbs", "vth", "vdsat"):
            arrays[quantity][where] = values[quantity]
        # totals with the overlaps; the model gives cgs and cgd as dQg/dV, which is negative
        arrays["cgg"][where] = values["cgg"] + values["cgso"] + values["cgdo"]
        arrays["cgs"][where] = -values["cgs"] + values["cgso"]
        arrays["cgd"][where] = -values["cgd"] + values["cgdo"]
        # rows of the drain and source charge, kept as dQ/dV with their signs; the junctions keep their
        # gate-edge sidewall even with no drain or source area given
        arrays["cdd"][where] = values["cdd"] + values["cgdo"] + values["capbd"]
        arrays["cds"][where] = values["cds"]
        arrays["css"][where] = values["css"] + values["cgso"] + values["capbs"]
        arrays["csg"][where] = values["csg"] - values["cgso"]
    path.unlink()
    return arrays


def _read_noise(folder, kit, device, grid, geometries, shape, index, gm, temp):
    path = folder / f"noise_{index}.raw"
    try:
        plots = rawfile.read(path)
    except rawfile.RawError as error:
        raise TableError(str(error)) from None
    expected = [(vsb, vds, vgs) for vsb in grid.noise_vsb for vds in grid.noise_vds for vgs in grid.noise_vgs]
    if len(plots) != len(expected):
        raise TableError(f"{path}: {len(plots)} noise runs, not {len(expected)}")
    frequencies = _frequencies()
    thermal = np.full(shape, np.nan)
    flicker = np.full(shape + (len(frequencies),), np.nan)
    places = np.array([_position(grid, geometry) for geometry in geometries]).T
    names = plots[0].names if plots else []
    try:
        channel = [names.index(f"onoise.{kit.instance(geometry.name, device)}.id") for geometry in geometries]
        excess = [names.index(f"onoise.{kit.instance(geometry.name, device)}.1overf") for geometry in geometries]
    except ValueError:
        raise TableError(f"{path}: a noise run lacks the channel or flicker noise of a geometry") from None
    for number, plot in enumerate(plots):
        if plot.name != "Noise Spectral Density Curves":
            raise TableError(f"{path}: run {number + 1} is a plot of '{plot.name}', not a noise spectrum")
        if plot.data.shape[0] != len(frequencies) or not np.allclose(plot.data[:, 0], frequencies, rtol=1e-9):
            raise TableError(f"{path}: noise run {number + 1} is not at {frequencies} Hz")
        if plot.names != names:
            raise TableError(f"{path}: noise run {number + 1} holds other vectors than the first")
        b, rest = divmod(number, len(grid.noise_vds) * len(grid.noise_vgs))
        d, g = divmod(rest, len(grid.noise_vgs))
        white = plot.data[:, channel]
        if np.any(np.ptp(white, axis=0) > 1e-6 * np.max(np.abs(white), axis=0)):
            raise TableError(f"{path}: noise run {number + 1} has a channel noise that is not white")
        where = (places[0], places[1], places[2], b, d, g)
        thermal[where] = white[0] ** 2
        flicker[where] = plot.data[:, excess].T ** 2

    vgs, vds, vsb = grid.vgs(), list(grid.vds), list(grid.vsb)
    rows = [_index(vsb, value) for value in grid.noise_vsb]
    cols = [_index(vds, value) for value in grid.noise_vds]
    points = [_index(vgs, value) for value in grid.noise_vgs]
    gm_noise = gm[:, :, :, index][:, :, :, rows][:, :, :, :, cols][..., points]
    with np.errstate(divide="ignore", invalid="ignore"):
        gamma = thermal / (4 * BOLTZMANN * (temp + 273.15) * gm_noise)
    path.unlink()
    return thermal, flicker, gamma


def _index(values, value):
    for index, other in enumerate(values):
        if abs(other - value) < 1e-9:
            return index
    raise TableError(f"{value} is not a grid point")


def _position(grid, geometry):
    return (grid.fingers.index(geometry.fingers), grid.widths.index(geometry.width),
            grid.lengths.index(geometry.length))


def build(kit, device, corner, grid, folder, output, init=None, progress=None):
    """Screens, sweeps and writes the table of one device at one process corner; the sweep is one model load."""
    kit.model(device)
    kit.check_corner(corner)
    init = kit.init if init is None else tuple(init)
    folder, output = Path(folder), Path(output)
    started = time.monotonic()
    version = ngspice_version()

    geometries = grid.geometries()
    accepted, refused = screen(kit, device, corner, geometries, grid.temps, folder, init, progress)
    if not accepted:
        raise TableError(f"the kit refused every geometry of {device} at {corner}")
    screened = time.monotonic() - started

    # appendwrite adds to a raw file left by an earlier run
    for stale in folder.glob("*.raw"):
        stale.unlink()
    text = render_sweep(kit, device, corner, grid, accepted)
    code, log_text, log = run_ngspice(folder, "sweep.sp", text, init + kit.fast_load)
    _check(folder, "sweep.sp", code, log_text, log)
    swept = time.monotonic() - started - screened

    main_shape = (len(grid.fingers), len(grid.widths), len(grid.lengths), len(grid.temps), len(grid.vsb),
                  len(grid.vds), len(grid.vgs()))
    noise_shape = (len(grid.fingers), len(grid.widths), len(grid.lengths), len(grid.noise_vsb),
                   len(grid.noise_vds), len(grid.noise_vgs))
    arrays = {quantity: np.full(main_shape, np.nan, dtype=np.float32) for quantity in QUANTITIES}
    noise = {"thermal": np.full(noise_shape[:3] + (len(grid.temps),) + noise_shape[3:], np.nan),
             "flicker": np.full(noise_shape[:3] + (len(grid.temps),) + noise_shape[3:] + (len(_frequencies()),), np.nan),
             "gamma": np.full(noise_shape[:3] + (len(grid.temps),) + noise_shape[3:], np.nan)}
    for index, temp in enumerate(grid.temps):
        block = _read_sweep(folder, kit, device, grid, accepted, main_shape[:3] + main_shape[4:], index)
        for quantity in QUANTITIES:
            arrays[quantity][:, :, :, index] = block[quantity]
        thermal, flicker, gamma = _read_noise(folder, kit, device, grid, accepted, noise_shape, index,
                                              arrays["gm"], temp)
        noise["thermal"][:, :, :, index] = thermal
        noise["flicker"][:, :, :, index] = flicker
        noise["gamma"][:, :, :, index] = gamma

    valid = np.zeros(main_shape[:3], dtype=bool)
    for geometry in accepted:
        valid[_position(grid, geometry)] = True
    for quantity in QUANTITIES:
        missing = int(np.count_nonzero(~np.isfinite(arrays[quantity][valid])))
        if missing:
            raise TableError(f"{folder / 'sweep.sp'}: {missing} points of {quantity} are not finite; see {log}")
    # the kit's nfet gives a negative channel noise when fully on in triode, which ngspice reads as nan
    empty = ~np.isfinite(noise["gamma"]) | ~np.isfinite(noise["thermal"]) | ~np.all(np.isfinite(noise["flicker"]), axis=-1)
    unreadable = int(np.count_nonzero(empty[valid]))
    meta = {
        "format": FORMAT, "kit": kit.name, "library": str(kit.library_path()), "device": device,
        "model": kit.model(device), "corner": corner, "grid": grid.name, "axes": grid.describe(),
        "temperatures_c": list(grid.temps), "ngspice": version, "init": list(init),
        "geometries": len(geometries), "refused": refused, "noise_points_without_figure": unreadable,
        "seconds": {"screen": round(screened, 1), "sweep": round(swept, 1)},
        "units": {"id": "A", "gm": "S", "gds": "S", "gmbs": "S", "cgg": "F", "cgs": "F", "cgd": "F", "cdd": "F", "cds": "F", "css": "F", "csg": "F", "vth": "V",
                  "vdsat": "V", "thermal": "A2/Hz", "flicker": "A2/Hz", "widths": "um", "lengths": "um"},
    }
    output.parent.mkdir(parents=True, exist_ok=True)
    partial = output.with_name(output.name + ".part")
    with open(partial, "wb") as handle:
        np.savez(handle, meta=np.array(json.dumps(meta)), valid=valid, **grid.axes(), **arrays,
                 **{f"noise_{name}": values for name, values in noise.items()})
    os.replace(partial, output)
    meta["seconds"]["total"] = round(time.monotonic() - started, 1)
    return meta


# SECOND SIMULATION
def direct(kit, device, corner, folder, *, width, length, vgs, vds, vsb, temp=27, step=0.005):
    """One transistor on its own: operating point, central differences, AC and noise, for checking tables."""
    sign = _sign(device)
    values = {"library": kit.library_path(), "corner": kit.check_corner(corner), "model": kit.model(device),
              "path": kit.instance("dut", device), "width": _text(width), "length": _text(length),
              "temp": _text(temp)}
    for name, value, polarity in (("vg", vgs, sign), ("vd", vds, sign), ("vb", vsb, -sign)):
        values[name] = _text(polarity * value)
        values[f"{name}_up"] = _text(polarity * (value + step))
        values[f"{name}_down"] = _text(polarity * (value - step))
    deck = environment().get_template("tables_direct.sp.j2").render(**values)
    folder = Path(folder)
    code, output, log = run_ngspice(folder, "direct.sp", deck, kit.init)
    _check(folder, "direct.sp", code, output, log)
    if output.count("noise_plot = Noise Spectral Density Curves") != 2:
        raise TableError(f"{log}: the noise figures are not from two noise spectra")
    found = {name: float(value) for name, value in re.findall(r"^(\w+) = ([-+0-9.eE]+)$", output, re.M)}
    expected = ("gm_op", "vth_op", "vdsat_op", "id_terminal", "id_gate_up", "id_gate_down", "id_drain_up",
                "id_drain_down", "id_body_up", "id_body_down", "cgg_ac", "current_gain", "cgd_ac", "cgb_ac",
                "cdd_ac", "cds_ac", "css_ac", "csg_ac", "noise_low", "noise_high", "noise_top")
    missing = [name for name in expected if name not in found]
    if missing:
        raise TableError(f"{log}: no figure {', '.join(missing)}")
    # the zero-volt source reads the drain current of a pfet as negative
    currents = {name: sign * value for name, value in found.items() if name.startswith("id_")}
    return {
        **{name: found[name] for name in ("gm_op", "vth_op", "vdsat_op", "cgg_ac", "cgd_ac", "cdd_ac", "cds_ac",
                                          "css_ac", "csg_ac")},
        # the source is the AC ground, so the rest of Cgg is Cgs
        "cgs_ac": found["cgg_ac"] - found["cgd_ac"] - found["cgb_ac"],
        "id": currents["id_terminal"],
        "gm_difference": (currents["id_gate_up"] - currents["id_gate_down"]) / (2 * step),
        "gds_difference": (currents["id_drain_up"] - currents["id_drain_down"]) / (2 * step),
        "gmbs_difference": -(currents["id_body_up"] - currents["id_body_down"]) / (2 * step),
        "ft_gain": found["current_gain"] * 1e7,
        "noise_1k": found["noise_low"] ** 2,
        "noise_100k": found["noise_high"] ** 2,
        "noise_100m": found["noise_top"] ** 2,
    }


def table_path(folder, device, corner):
    return Path(folder) / f"{device}_{corner}.npz"


def write_manifest(folder):
    """Gathers the metadata of every table in the folder into manifest.json."""
    folder = Path(folder)
    entries = {}
    for path in sorted(folder.glob("*_*.npz")):
        try:
            with np.load(path) as data:
                meta = json.loads(str(data["meta"]))
        except (OSError, ValueError, KeyError, zipfile.BadZipFile) as error:
            raise TableError(f"{path}: not a readable table ({error})") from None
        meta["file"] = path.name
        entries[path.stem] = meta
    manifest = folder / "manifest.json"
    manifest.write_text(json.dumps({"tables": entries}, indent=1) + "\n")
    return manifest
