import dataclasses
import math
import re
import subprocess
from pathlib import Path

from meadow import design as designs
from meadow import netlist, pdk, predict, reduce
from meadow.design import DesignError

MIM = "sky130_fd_pr__cap_mim_m3_1"
COUPLING = ("in", "out")  # the in-out coupling is held as cf, and left off both nodes
SHORT_SHARE = 0.05  # an allowance may stand this far above the extraction
SHORT_FLOOR = 0.1e-15  # or this much on a small node
ROUNDING = 1e-9  # relative, so that a sum equal to its allowance is not read as above it
PORTS = ("in", "out", "ibias", "ikrum", "vdd", "vss")
ERROR_LINE = re.compile(r"\berror\b|\bfatal\b|abort|\bfailed\b|singular", re.IGNORECASE)
PRINTED = re.compile(r"^@m\.xdut\.(?P<name>\w+)\.m\S+\[(?P<quantity>capbd|capbs)\] = (?P<value>\S+)\s*$", re.MULTILINE)


class AllowanceError(DesignError):
    """An input that the check cannot read, or a simulation that it cannot finish."""


class Miss(DesignError):
    """A node whose extracted capacitance lies outside its allowance."""

    status = 1


@dataclasses.dataclass(frozen=True)
class Transistor:
    name: str
    nodes: tuple  # drain, gate, source, bulk
    model: str


@dataclasses.dataclass(frozen=True)
class Extraction:
    path: str
    cell: str
    ports: tuple
    transistors: tuple
    capacitors: tuple  # (net, net, farads)
    nets: frozenset


@dataclasses.dataclass(frozen=True)
class Node:
    name: str
    wiring: float
    junctions: float
    allowance: float

    @property
    def total(self):
        return self.wiring + self.junctions

    @property
    def tolerance(self):
        return max(SHORT_SHARE * self.allowance, SHORT_FLOOR)


def read(path, cell):
    """The flat extracted subcircuit of a cell: its transistors, capacitors and nets."""
    path = Path(path)
    text = designs.read_text(path, "extracted netlist", AllowanceError)

    transistors = pdk.kit().devices.values()
    ports, body = netlist.subcircuit(text, cell, AllowanceError, path)
    devices, capacitors, nets = [], [], set(ports)
    for index, line in body:
        words = line.split()
        where = f"{path}:{index}"
        head = words[0].lower()
        if head.startswith("x"):
            plain = [word for word in words[1:] if "=" not in word]
            for word in words[1:]:
                if "=" in word:
                    key, _, value = word.partition("=")
                    try:
                        netlist.number(value)
                    except ValueError:
                        raise AllowanceError(f"{where}: unreadable value of {key}: {line}") from None
            model, nodes = (plain[-1], tuple(reduce.piece_net(node) for node in plain[:-1])) if plain else ("", ())
            if model in transistors and len(nodes) == 4:
                devices.append(Transistor(words[0], nodes, model))
            elif model == MIM and len(nodes) == 2:
                pass
            else:
                raise AllowanceError(f"{where}: a device that the check does not know: {line}")
            nets.update(nodes)
        elif head.startswith("c") and len(words) == 4:
            try:
                farads = netlist.number(words[3])
            except ValueError:
                raise AllowanceError(f"{where}: unreadable capacitance: {line}") from None
            capacitors.append((reduce.piece_net(words[1]), reduce.piece_net(words[2]), farads))
            nets.update(reduce.piece_net(word) for word in words[1:3])
        elif head.startswith("r") and len(words) == 4:
            try:
                netlist.number(words[3])
            except ValueError:
                raise AllowanceError(f"{where}: unreadable resistance: {line}") from None
            if reduce.piece_net(words[1]) != reduce.piece_net(words[2]):
                raise AllowanceError(f"{where}: a wiring resistor joins two nets: {line}")
        else:
            raise AllowanceError(f"{where}: unreadable line: {line}")
    return Extraction(path.as_posix(), cell, ports, tuple(devices), tuple(capacitors), frozenset(nets))


def wiring(extraction):
    """Capacitance of the wiring on every net, with the in-out coupling as cf."""
    found = {}
    for first, second, farads in extraction.capacitors:
        if first == second:
            continue
        if {first, second} == set(COUPLING):
            found["cf"] = found.get("cf", 0.0) + farads
            continue
        for net in (first, second):
            found[net] = found.get(net, 0.0) + farads
    return found


def junctions(transistors, values):
    """Drain and source junctions on their nets, from each transistor's (capbd, capbs)."""
    found = {}
    for transistor in transistors:
        drain, _, source, bulk = transistor.nodes
        for net, farads in zip((drain, source), values[transistor.name]):
            if net == bulk:
                continue
            for end in (net, bulk):
                found[end] = found.get(end, 0.0) + farads
    return found


def simulate(extraction, corner, design, folder):
    """(capbd, capbs) of every transistor at the operating point, from one ngspice run."""
    kit = pdk.kit()
    missing = [port for port in PORTS if port not in extraction.ports]
    if missing:
        raise AllowanceError(f"{extraction.path}: the subcircuit lacks the ports {', '.join(missing)}")
    paths = {transistor.name.lower(): f"m.xdut.{transistor.name.lower()}.m{transistor.model}"
             for transistor in extraction.transistors}
    deck = netlist.environment().get_template("allowance.sp.j2").render(
        cell=extraction.cell, library=kit.library_path(), corner=kit.check_corner(corner.process),
        netlist=Path(extraction.path).resolve().as_posix(), temp=f"{corner.temp:g}", ports=extraction.ports,
        vdd=f"{corner.vdd:g}", ibias=f"{design.ibias_na:g}n", ikrum=f"{design.ikrum_na:g}n", paths=paths.values())
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join([*kit.init, "set num_threads=1"]) + "\n")
    (folder / "allowance.sp").write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", "allowance.sp"], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise AllowanceError("ngspice is not installed on this machine") from None
    output = result.stdout + result.stderr
    log = folder / "allowance.log"
    log.write_text(output)
    errors = [line.strip() for line in output.splitlines() if ERROR_LINE.search(line)]
    if result.returncode != 0 or errors:
        raise AllowanceError(f"ngspice failed on {folder / 'allowance.sp'} "
                             f"({errors[0] if errors else f'exit {result.returncode}'}); see {log}")

    printed = {}
    for match in PRINTED.finditer(output):
        try:
            printed[match["name"], match["quantity"]] = netlist.number(match["value"])
        except ValueError:
            raise AllowanceError(f"{log}: unreadable {match['quantity']} of {match['name']}") from None
    values = {}
    for transistor in extraction.transistors:
        key = transistor.name.lower()
        if (key, "capbd") not in printed or (key, "capbs") not in printed:
            raise AllowanceError(f"{log}: ngspice printed no junction capacitance of {transistor.name}")
        values[transistor.name] = (printed[key, "capbd"], printed[key, "capbs"])
    return values


def nodes(extraction, allowances, values):
    """Every node that an allowance may name, with its extracted wiring and junctions."""
    wires = wiring(extraction)
    diodes = junctions(extraction.transistors, values)
    found = []
    for name in designs.PARASITIC_NODES:
        nets = COUPLING if name == "cf" else (name,)
        for net in nets:
            if net not in extraction.nets:
                raise AllowanceError(f"{extraction.path}: no net {net}, which the allowance {name} needs")
        found.append(Node(name, wires.get(name, 0.0), diodes.get(name, 0.0) if name != "cf" else 0.0,
                          allowances.get(name, 0.0)))
    return found


def judge(found, source):
    """One line for every node above its allowance, or below it by more than the tolerance."""
    misses = []
    for node in found:
        figure, allowance = node.total * 1e15, node.allowance * 1e15
        if node.total > node.allowance * (1 + ROUNDING):
            misses.append(f"{node.name} carries {figure:.2f} fF in {source}, above its allowance of {allowance:.2f} fF")
        elif node.allowance - node.total > node.tolerance * (1 + ROUNDING):
            misses.append(f"{node.name} carries {figure:.2f} fF in {source}, {allowance - figure:.2f} fF below its "
                          f"allowance of {allowance:.2f} fF (at most {node.tolerance * 1e15:.2f} fF)")
    return misses


def check(design_path, extracted_path, *, limits="signoff/csa.limits.toml", corner="tt", work="build/allowance"):
    design = designs.load(design_path)
    known = predict.corners(limits)
    if corner not in known:
        raise AllowanceError(f"{limits} has no corner {corner!r} (known: {', '.join(known)})")
    extraction = read(extracted_path, design.cell)
    values = simulate(extraction, known[corner], design, work) if extraction.transistors else {}
    return nodes(extraction, design.parasitics, values)


def command(arguments):
    found = check(arguments.design, arguments.extracted, limits=arguments.limits, corner=arguments.corner,
                  work=arguments.work)
    for node in found:
        print(f"{node.name}_ff = {node.total * 1e15:.3f}  (wiring {node.wiring * 1e15:.3f} fF, junctions "
              f"{node.junctions * 1e15:.3f} fF; allowance {node.allowance * 1e15:.2f} fF)")
    misses = judge(found, arguments.extracted)
    if misses:
        raise Miss("; ".join(misses))
