import dataclasses
import math
import re
import subprocess
import tempfile
from pathlib import Path

from meadow import netlist, pdk
from meadow.reduce import piece_net
from meadow.equations import ELECTRON

MODELS = {"sky130_fd_pr__nfet_g5v0d10v5": "nfet", "sky130_fd_pr__pfet_g5v0d10v5": "pfet"}
DUMMIES = "dummies"
TOTAL = re.compile(r"^onoise_total = (?P<value>\S+)$")
INSTANCE = re.compile(r"^onoise_total\.m\.xdut\.(?P<name>[a-z0-9_]+)\.m(?P<model>sky130_fd_pr__[np]fet_g5v0d10v5)"
                      r"(?P<part>\.[a-z0-9]+)? = (?P<value>\S+)$")
WIRE = re.compile(r"^onoise_total_r\.xdut\.(?P<name>r[a-z0-9_]+?)(?P<part>_1overf|_thermal)? = (?P<value>\S+)$")
WIRING = "wiring"  # the resistance of an RC extraction
GAIN = re.compile(r"^gq_mv_per_ke = (?P<value>\S+)$")


class SummaryError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Instance:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str
    w: float
    l: float

    @property
    def signature(self):
        # extraction may swap drain and source
        return self.kind, self.gate, self.bulk, frozenset((self.drain, self.source)), self.w, self.l

    @property
    def tied(self):
        return self.drain == self.gate == self.source


def instances(text, cell="csa"):
    """The thick-oxide transistors of a subcircuit, by instance name in lower case."""
    found, inside = {}, False
    for number, line in netlist.logical_lines(text, SummaryError):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside or not head.startswith("x") or not any(word in MODELS for word in words):
            continue
        model = next(index for index, word in enumerate(words) if word in MODELS)
        if model != 5:
            raise SummaryError(f"line {number}: a transistor needs four nets before its model: {line.strip()}")
        values = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
        try:
            w, l = float(values["w"]), float(values["l"])
        except (KeyError, ValueError):
            raise SummaryError(f"line {number}: no readable w and l: {line.strip()}") from None
        found[head] = Instance(head, MODELS[words[5]], *(piece_net(word).lower() for word in words[1:5]), w, l)
    if not found:
        raise SummaryError(f"no transistor in subcircuit {cell}")
    return found


def device_of(instance):
    """The design device of a schematic instance: xm4_2 is a finger of m4, xm3_1 a unit of m3."""
    match = re.fullmatch(r"x(m[a-z0-9]+?)(?:_\d+)?", instance)
    if not match:
        raise SummaryError(f"schematic instance {instance} does not name a design device")
    return match.group(1)


def mapping(schematic, extracted):
    """The design device of every extracted instance, matched on its kind, nets and size. An instance whose
    drain, gate and source share one net, and which the schematic lacks, is a dummy."""
    groups = {}
    for instance in schematic.values():
        groups.setdefault(instance.signature, set()).add(device_of(instance.name))
    result = {}
    for instance in extracted.values():
        owners = groups.get(instance.signature)
        if owners is None and instance.tied:
            result[instance.name] = DUMMIES
        elif owners is None:
            raise SummaryError(f"extracted {instance.name} ({instance.kind} W = {instance.w:g} L = {instance.l:g}, "
                               f"d {instance.drain} g {instance.gate} s {instance.source} b {instance.bulk}) "
                               f"matches no schematic device")
        elif len(owners) > 1:
            raise SummaryError(f"extracted {instance.name} matches {', '.join(sorted(owners))} of the schematic")
        else:
            result[instance.name] = next(iter(owners))
    missing = {device_of(name) for name in schematic} - set(result.values())
    if missing:
        raise SummaryError(f"no extracted instance of {', '.join(sorted(missing))}")
    return result


@dataclasses.dataclass(frozen=True)
class Summary:
    gq: float  # V/C
    total: float  # V^2 at out
    devices: dict  # V^2 at out by design device

    @property
    def enc_e(self):
        return math.sqrt(self.total) / self.gq / ELECTRON

    @property
    def shares(self):
        return {name: value / self.total for name, value in self.devices.items()}


def _value(match, line):
    try:
        value = float(match.group("value"))
    except ValueError:
        raise SummaryError(f"unreadable number in: {line}") from None
    if not math.isfinite(value) or value < 0:
        raise SummaryError(f"not a noise figure: {line}")
    return value


def parse(output, owners):
    """G_Q and the noise of each design device from the deck's output; owners maps instances to devices."""
    total, gain, noise, wires = None, None, {}, {}
    for line in output.splitlines():
        line = line.strip()
        if line.startswith("gq_mv_per_ke"):
            match = GAIN.match(line)
            if not match:
                raise SummaryError(f"unreadable G_Q line: {line}")
            gain = _value(match, line) * 1e-3 / (1000 * ELECTRON)
        if not line.startswith("onoise_total"):
            continue
        match = TOTAL.match(line) or INSTANCE.match(line) or WIRE.match(line)
        if not match:
            raise SummaryError(f"unreadable noise summary line: {line}")
        if "name" not in match.groupdict():
            total = _value(match, line) ** 2
        elif match.re is WIRE:
            if match.group("part") is None:
                if match.group("name") in wires:
                    raise SummaryError(f"{match.group('name')} is listed twice in the noise summary")
                wires[match.group("name")] = _value(match, line) ** 2
        elif match.group("part") is None:
            name = match.group("name")
            if name in noise:
                raise SummaryError(f"{name} is listed twice in the noise summary")
            noise[name] = _value(match, line) ** 2
    if gain is None or gain <= 0:
        raise SummaryError("the deck printed no G_Q")
    if total is None or total <= 0:
        raise SummaryError("the deck printed no total output noise")
    if not noise:
        raise SummaryError("the deck printed no noise of any instance")
    unknown = sorted(set(noise) - set(owners))
    if unknown:
        raise SummaryError(f"no design device for {', '.join(unknown)} of the noise summary")
    absent = sorted(set(owners) - set(noise))
    if absent:
        raise SummaryError(f"the noise summary lacks {', '.join(absent)}")
    listed = sum(noise.values()) + sum(wires.values())
    # the transistors and the wiring resistors are the only noisy elements, so their parts must add up to the total
    if not math.isclose(listed, total, rel_tol=0.01):
        raise SummaryError(f"the instances add up to {listed:.4g} V^2 against a total of {total:.4g} V^2")
    devices = {}
    for name, value in noise.items():
        devices[owners[name]] = devices.get(owners[name], 0.0) + value
    if wires:
        devices[WIRING] = sum(wires.values())
    return Summary(gain, total, devices)


def render(netlist_path, corner, design, kit=None):
    kit = kit or pdk.kit()
    template = netlist.environment().get_template("noise_summary.sp.j2")
    return template.render(library=kit.library_path(), netlist=Path(netlist_path).resolve(), corner=corner,
                           cell=design.cell, ibias=f"{design.ibias_na:g}n", ikrum=f"{design.ikrum_na:g}n")


def run(netlist_path, schematic_path, corner, design, *, folder=None, kit=None, timeout=900):
    """ngspice's noise of each design device of a netlist, grouped by matching it against the schematic."""
    kit = kit or pdk.kit()
    netlist_path, schematic_path = Path(netlist_path), Path(schematic_path)
    for path, what in ((netlist_path, "netlist"), (schematic_path, "schematic")):
        if not path.is_file():
            raise SummaryError(f"{path}: the {what} is missing")
    owners = mapping(instances(schematic_path.read_text(), design.cell),
                     instances(netlist_path.read_text(), design.cell))
    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(folder or scratch)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text("\n".join([*kit.init, "set num_threads=1"]) + "\n")
        (folder / "summary.sp").write_text(render(netlist_path, corner, design, kit))
        try:
            result = subprocess.run(["ngspice", "-b", "summary.sp"], cwd=folder, capture_output=True, text=True,
                                    timeout=timeout)
        except FileNotFoundError:
            raise SummaryError("ngspice is not installed on this machine") from None
        except subprocess.TimeoutExpired:
            raise SummaryError(f"ngspice ran past {timeout} s on the noise summary") from None
        output = result.stdout + result.stderr
        (folder / "summary.log").write_text(output)
    if result.returncode != 0:
        raise SummaryError(f"ngspice failed on the noise summary (exit {result.returncode}): {output[-2000:]}")
    return parse(result.stdout, owners)


def layer_devices(shares):
    """The equation layer's shares of ENC^2 summed by device: 'M3 unit 2' and 'MNB to M10 and M8' belong to
    M3 and MNB."""
    devices = {}
    for name, share in shares.items():
        first = name.split()[0]
        if not re.fullmatch(r"M[A-Z0-9]+", first):
            raise SummaryError(f"layer source {name!r} names no device")
        devices[first.lower()] = devices.get(first.lower(), 0.0) + share
    return devices


def largest(shares, count):
    """The devices with the largest shares, greatest first."""
    return sorted(shares, key=lambda name: (-shares[name], name))[:count]


def misses(predicted_enc, predicted_shares, measured, *, enc_tolerance=0.05, share_points=0.03, count=6):
    """Figures of the layer outside their tolerance against a summary: the ENC, and the share of each of the
    devices with the largest measured shares."""
    found = []
    if abs(predicted_enc / measured.enc_e - 1) > enc_tolerance:
        found.append("enc")
    for name in largest(measured.shares, count):
        if abs(predicted_shares.get(name, 0.0) - measured.shares[name]) > share_points:
            found.append(f"share_{name}")
    return found
