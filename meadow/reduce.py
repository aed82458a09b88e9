import argparse
import dataclasses
import os
import subprocess
import sys
from pathlib import Path

from meadow import design as designs
from meadow import netlist, rawfile

# Magic names the pieces of a net that its resistance splits NET__SUFFIX
PIECE = "__"
MERGED = ("vdd", "vss")
PORT_NODES = ("vdd",)  # the decks tie vss to ground


class ReduceError(designs.DesignError):
    pass


@dataclasses.dataclass
class Reduction:
    text: str
    resistors: dict  # merged net: resistors dropped
    capacitors: int  # capacitors whose plates became one node
    kept: int  # resistors kept on the other nets


def piece_net(node):
    """The net of a piece of it: NET__SUFFIX belongs to NET, and a node without the mark is its own net."""
    return node.partition(PIECE)[0] or node


def net_of(node, nets):
    """The net among nets that node is a piece of, or None."""
    net = piece_net(node)
    return net if net in nets else None


def readable(value):
    try:
        netlist.number(value)
    except ValueError:
        return False
    return True


def merge(text, cell, nets=MERGED, where="netlist"):
    """Joins the pieces of each net in nets into one node, dropping the wiring resistance inside it."""
    ports, lines = netlist.subcircuit(text, cell, ReduceError, where)
    missing = [net for net in nets if net not in ports]
    if missing:
        raise ReduceError(f"{where}: subcircuit {cell} has no port {', '.join(missing)}")
    body = [f".subckt {cell} {' '.join(ports)}"]
    dropped, shorted, kept = {net: 0 for net in nets}, 0, 0
    for number, line in lines:
        words = line.split()
        head = words[0].lower()
        at = f"{where}:{number}"
        if head.startswith("r"):
            if len(words) != 4 or not readable(words[3]):
                raise ReduceError(f"{at}: unreadable resistor: {line}")
            if piece_net(words[1]) != piece_net(words[2]):
                raise ReduceError(f"{at}: a resistor joins two nets: {line}")
            first = net_of(words[1], nets)
            if first is not None:
                dropped[first] += 1
                continue
            kept += 1
            body.append(line)
        elif head.startswith("c"):
            if len(words) != 4 or not readable(words[3]):
                raise ReduceError(f"{at}: unreadable capacitor: {line}")
            plates = [net_of(word, nets) or word for word in words[1:3]]
            if plates[0] == plates[1]:
                shorted += 1
                continue
            body.append(" ".join([words[0], *plates, words[3]]))
        elif head.startswith("x"):
            renamed = [word if index == 0 or "=" in word else net_of(word, nets) or word
                       for index, word in enumerate(words)]
            body.append(" ".join(renamed))
        else:
            raise ReduceError(f"{at}: an element that the reduction does not know: {line}")
    body.append(f".ends {cell}")
    if not any(dropped.values()):
        raise ReduceError(f"{where}: no wiring resistance on {', '.join(nets)}, so this is no RC extraction")
    return Reduction("\n".join(body) + "\n", dropped, shorted, kept)


def write(source, output, cell, nets=MERGED):
    source, output = Path(source), Path(output)
    reduction = merge(designs.read_text(source, "extracted netlist", ReduceError), cell, nets, str(source))
    title = (f"* {cell}, Magic's RC extraction {source} with the wiring resistance of {' and '.join(nets)} merged "
             f"by python3 -m meadow reduce\n")
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(title + reduction.text)
    return reduction


# SUPPLY-MESH CHECK
# The operating point of the full extraction against the reduced one, at the corner that signoff sets.
DECK = """\
CSA operating point on {what}
.include {header}
.options klu
.include {netlist}
xdut in out ibias ikrum vdd 0 {cell}
vdd vdd 0 {vdd}
ib ibias 0 {ibias}n
ik ikrum 0 {ikrum}n
cd in 0 {cdet}
cl out 0 {cload}

.control
op
write {raw} all
.endc
.end
"""


def operating_point(folder, name, netlist_path, environment, design):
    deck = DECK.format(what=name, header=environment["SIGNOFF_HEADER"], netlist=Path(netlist_path).resolve(),
                       cell=design.cell, vdd=environment["SIGNOFF_VDD"], ibias=f"{design.ibias_na:g}",
                       ikrum=f"{design.ikrum_na:g}", cdet=environment["SIGNOFF_CDET"],
                       cload=environment["SIGNOFF_CLOAD"], raw=f"{name}.raw")
    (folder / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or "error" in log.lower():
        raise ReduceError(f"ngspice failed on {folder / (name + '.sp')}; see {folder / (name + '.log')}")
    plots = rawfile.read(folder / f"{name}.raw")
    if len(plots) != 1 or plots[0].data.shape[0] != 1:
        raise ReduceError(f"{folder / (name + '.raw')}: expected one operating point")
    plot = plots[0]
    return {label.lower(): float(plot.data[0, index]) for index, label in enumerate(plot.names)}


def compare(full, reduced, nets=MERGED):
    """Figures of the reduction: how far the merged meshes move the shared nodes and the supply current."""
    supply = "i(vdd)"
    for what, values in (("full", full), ("reduced", reduced)):
        if supply not in values or "v(out)" not in values:
            raise ReduceError(f"the {what} operating point lacks {supply} or v(out)")
    inner = [name for name in reduced if name.startswith("v(xdut.") and name in full]
    if not inner:
        raise ReduceError("the two operating points share no internal node")
    shared = ["v(out)", *inner]
    shifts = {name: abs(full[name] - reduced[name]) for name in shared}
    worst = max(shifts, key=shifts.get)

    drops = {}
    for name, value in full.items():
        inner = name[len("v(xdut."):-1] if name.startswith("v(xdut.") else None
        net = net_of(inner, nets) if inner else None
        if net:
            drops[name] = abs(value - full.get(f"v({net})", 0.0)) if net in PORT_NODES else abs(value)
    if not drops:
        raise ReduceError(f"the full operating point has no piece of {', '.join(nets)}")
    return {
        "out_shift_uv": abs(full["v(out)"] - reduced["v(out)"]) * 1e6,
        "node_shift_uv": shifts[worst] * 1e6,
        "node_shift_at": worst,
        "idd_change_pct": abs(full[supply] - reduced[supply]) / abs(full[supply]) * 100,
        "supply_drop_uv": max(drops.values()) * 1e6,
        "shared_nodes": len(shared),
    }


def check(full_path, environment=os.environ):
    folder = Path(environment["SIGNOFF_DIR"])
    design = designs.load(environment.get("MEADOW_DESIGN", "designs/csa.toml"))
    full = operating_point(folder, "full", full_path, environment, design)
    reduced = operating_point(folder, "reduced", environment["SIGNOFF_NETLIST"], environment, design)
    figures = compare(full, reduced)
    print(f"mesh: {figures['shared_nodes']} nodes compared, the largest shift at {figures['node_shift_at']}")
    for name in ("out_shift_uv", "node_shift_uv", "idd_change_pct", "supply_drop_uv"):
        print(f"{name} = {figures[name]:.4g}")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m meadow.reduce")
    parser.add_argument("full", help="Magic's RC extraction that the netlist under test was reduced from")
    options = parser.parse_args(arguments)
    try:
        check(options.full)
    # a missing ngspice, design or run folder is an OSError
    except (designs.DesignError, rawfile.RawError, KeyError, OSError) as error:
        print(f"mesh: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
