import argparse
import cmath
import math
import os
import subprocess
import sys
from pathlib import Path

from meadow import netlist, pdk, reduce

TRANSISTORS = tuple(pdk.kit().devices.values())
LOADS = ("sky130_fd_pr__cap_mim_m3_1",)
DRIVE = "loop_drive"
GATE = "loop_gate"
DC_PHASE_DEG = 1.0  # off the real axis at the lowest frequency
CAPACITIVE_DEG = 10.0  # off -90 for the output impedance at the highest frequency


class LoopError(Exception):
    pass


# NETLIST SPLIT

def logical_lines(text):
    return [line for _, line in netlist.logical_lines(text, LoopError)]


def _nodes_and_model(words):
    """Nodes and model of an X line: the model is the last word without '='."""
    plain = [word for word in words[1:] if "=" not in word]
    if len(plain) < 2:
        raise LoopError(f"cannot read instance: {' '.join(words)}")
    return plain[:-1], plain[-1]


def _subcircuit(lines, cell, node):
    header = next((index for index, line in enumerate(lines)
                   if line.lower().split()[:2] == [".subckt", cell.lower()]), None)
    if header is None:
        raise LoopError(f"no subcircuit {cell} in the netlist")
    end = next((index for index in range(header + 1, len(lines)) if lines[index].lower().startswith(".ends")), None)
    if end is None:
        raise LoopError(f"subcircuit {cell} has no .ends")
    ports = lines[header].split()[2:]
    if node not in ports:
        raise LoopError(f"subcircuit {cell} has no port {node}")
    return header, end, ports


def _merged(lines, node):
    """The lines with the pieces of node that an RC extraction makes joined into node, and their wiring
    resistance dropped, so that one probe can open the loop. The resistance dropped is printed."""
    found, dropped = [], []
    for line in lines:
        words = line.split()
        if words[0][0].upper() == "R" and len(words) >= 4 and all(reduce.net_of(word, (node,)) for word in words[1:3]):
            dropped.append(words[3])
            continue
        found.append(" ".join(word if index == 0 or "=" in word else reduce.net_of(word, (node,)) or word
                              for index, word in enumerate(words)))
    if dropped:
        print(f"loop: {len(dropped)} wiring resistors inside {node} merged, the largest {max(dropped, key=_ohms)} ohm")
    return found


def _ohms(text):
    try:
        return netlist.number(text)
    except ValueError:
        raise LoopError(f"unreadable resistance {text}") from None


def _split(text, cell, node, port, terminals):
    """Moves the transistor terminals that terminals(nodes) names from node to a new port.

    Returns the netlist with the subcircuit {cell}_split, the count of moved and of remaining connections.
    """
    lines = logical_lines(text)
    header, end, ports = _subcircuit(lines, cell, node)
    body, moved, kept = [], 0, 0
    for line in _merged(lines[header + 1:end], node):
        words = line.split()
        kind = words[0][0].upper()
        if kind == "X":
            nodes, model = _nodes_and_model(words)
            if node not in nodes:
                body.append(line)
                continue
            if model in TRANSISTORS and len(nodes) == 4:
                chosen = [index for index in terminals if nodes[index] == node]
                kept += sum(1 for index, name in enumerate(nodes) if name == node and index not in chosen)
                if chosen:
                    nodes = [port if index in chosen else name for index, name in enumerate(nodes)]
                    words = [words[0], *nodes, *words[len(nodes) + 1:]]
                    moved += 1
                body.append(" ".join(words))
            elif model in LOADS:
                kept += 1
                body.append(line)
            else:
                raise LoopError(f"unexpected device on {node}: {line}")
        elif kind == "C":
            if node in words[1:3]:
                kept += 1
            body.append(line)
        elif kind in "MRLVIEFGHBD" and node in words[1:5]:
            raise LoopError(f"unexpected element on {node}: {line}")
        elif line.startswith("."):
            raise LoopError(f"unexpected control line inside {cell}: {line}")
        else:
            body.append(line)

    split = [f".subckt {cell}_split {' '.join(ports)} {port}", *body, f".ends {cell}_split"]
    others = lines[:header] + lines[end + 1:]
    return "\n".join([*others, *split]) + "\n", moved, kept


def split_output(text, cell, output="out"):
    """Moves the drains and sources on `output` to a new port, leaving every load on `output`."""
    text, drivers, loads = _split(text, cell, output, DRIVE, (0, 2))
    if drivers == 0:
        raise LoopError(f"no transistor drives {output}")
    if loads == 0:
        raise LoopError(f"nothing loads {output}")
    return text, drivers


def split_gates(text, cell, node="in"):
    """Moves the gates on `node` to a new port, leaving everything that drives them on `node`."""
    text, gates, drivers = _split(text, cell, node, GATE, (1,))
    if gates == 0:
        raise LoopError(f"no transistor gate on {node}")
    if drivers == 0:
        raise LoopError(f"nothing drives the gates on {node}")
    return text, gates


# LOOP GAIN

def middlebrook(voltage_run, current_run):
    """Loop gain from a series voltage injection and a shunt current injection.

    voltage_run: (v_drive, v_load) phasors with 1 V between them.
    current_run: i_probe, the current through the probe into the load side, with 1 A injected at the drive side.
    """
    v_drive, v_load = voltage_run
    forward = -v_drive / v_load
    reverse = (1 - current_run) / current_run
    return (forward * reverse - 1) / (forward + reverse + 2)


def unwrapped_phase(points, what="loop gain"):
    """Phase in degrees at each point, continuous from the lowest frequency.

    The lowest frequency stands for DC, where the loop gain of negative feedback and the closed-loop
    impedance are real and positive, so a first point off the positive real axis is refused.
    """
    if len(points) < 2:
        raise LoopError("too few frequency points")
    for index, (frequency, value) in enumerate(points):
        if not (math.isfinite(frequency) and cmath.isfinite(value)) or value == 0:
            raise LoopError(f"{what} at point {index} is not usable: {frequency:g} Hz, {value}")
        if index and frequency <= points[index - 1][0]:
            raise LoopError(f"frequencies do not rise at point {index}: {frequency:g} Hz")

    lowest, value = points[0]
    start = math.degrees(cmath.phase(value))
    if abs(start) > DC_PHASE_DEG:
        raise LoopError(f"{what} at {lowest:g} Hz has a phase of {start:.2f} degrees, but it must be real and "
                        f"positive there as at DC (within {DC_PHASE_DEG:g} degrees): either the sweep does not "
                        "start low enough or the feedback is not negative at DC")

    phases = [start]
    for (_, before), (_, after) in zip(points, points[1:]):
        phases.append(phases[-1] + math.degrees(cmath.phase(after / before)))
    return phases


def _log_between(low, high, weight):
    return math.exp(math.log(low) + weight * (math.log(high) - math.log(low)))


def unity_crossings(points, phases):
    """(frequency, unwrapped phase, rising) at every crossing of |T| through one."""
    crossings = []
    for index in range(1, len(points)):
        (f0, t0), (f1, t1) = points[index - 1], points[index]
        m0, m1 = abs(t0), abs(t1)
        if (m0 - 1) * (m1 - 1) > 0 or m0 == m1:
            continue
        weight = math.log(m0) / (math.log(m0) - math.log(m1))
        phase = phases[index - 1] + weight * (phases[index] - phases[index - 1])
        crossings.append((_log_between(f0, f1, weight), phase, m1 > m0))
    return crossings


def _turn(phase):
    """Whole turns of a phase, counted from -180 degrees."""
    return math.floor((phase + 180) / 360)


def encirclements(points):
    """Counterclockwise turns of T around -1 from DC to the top of the sweep.

    Where |T| is below one, 1 + T stays in the right half-plane, so only the stretches above unity turn it,
    and each stretch adds the turns of its phase at its downward crossing less those at its upward one.
    Twice this figure is the count over the whole Nyquist contour.
    """
    phases = unwrapped_phase(points)
    if abs(points[0][1]) <= 1:
        raise LoopError(f"loop gain at {points[0][0]:g} Hz is {abs(points[0][1]):.3g}, below unity")
    if abs(points[-1][1]) >= 1:
        raise LoopError(f"loop gain at {points[-1][0]:g} Hz is {abs(points[-1][1]):.3g}, still not below unity")
    return sum(-_turn(phase) if rising else _turn(phase) for _, phase, rising in unity_crossings(points, phases))


def margin_at(phase, turns=0):
    """Phase margin in degrees for an unwrapped phase at a unity crossing.

    turns is half the count of right-half-plane poles of the opened loop, which the closed loop needs
    as counterclockwise turns around -1, so the phase that gives no margin is 360 * turns - 180. A phase
    that has fallen past it gives a negative margin, however many turns it has made. A phase at or above
    360 * turns + 180 can only have risen through that line, which needs more right-half-plane poles in
    the opened loop, and a margin from the loop gain alone cannot decide such a loop, so it is refused.
    """
    if phase >= 360 * turns + 180:
        raise LoopError(f"the loop phase has risen to {phase:.1f} degrees at the crossover, which the margin "
                        f"cannot judge with {2 * turns} right-half-plane poles in the opened loop")
    return phase - (360 * turns - 180)


def phase_margin(points, turns=0):
    """Least phase margin over every unity crossing of |T|, from (frequency, T) pairs in rising frequency.

    The phase is unwrapped from the lowest frequency, so a loop whose phase falls below -180 only at
    frequencies where |T| exceeds one, and recovers before the crossover, is judged by its crossover.
    """
    phases = unwrapped_phase(points)
    if abs(points[0][1]) <= 1:
        raise LoopError(f"loop gain at {points[0][0]:g} Hz is {abs(points[0][1]):.3g}, below unity")

    crossings = unity_crossings(points, phases)
    if not crossings:
        raise LoopError("loop gain never crosses unity")
    return min((margin_at(phase, turns), frequency) for frequency, phase, _ in crossings)


def low_gain_margin(points):
    """Least |T| in dB where the unwrapped phase passes an odd multiple of 180 degrees with |T| above one.

    Those passages lie below the crossover, so the figure is the gain reduction that would leave the
    loop unstable. None when the phase passes no such line there.
    """
    phases = unwrapped_phase(points)
    passages = []
    for index in range(1, len(points)):
        (f0, t0), (f1, t1) = points[index - 1], points[index]
        p0, p1 = phases[index - 1], phases[index]
        low, high = min(p0, p1), max(p0, p1)

        # each line counts once, on the step whose upper phase reaches it
        line = 180 + 360 * (math.floor((low - 180) / 360) + 1)
        while line <= high:
            weight = (line - p0) / (p1 - p0)
            magnitude = _log_between(abs(t0), abs(t1), weight)
            if magnitude > 1:
                passages.append((20 * math.log10(magnitude), _log_between(f0, f1, weight)))
            line += 360
    return min(passages) if passages else None


# CLOSED LOOP

def closed_loop_poles(impedance):
    """Right-half-plane poles of the closed loop, less the right-half-plane zeros of its output impedance.

    The impedance at `out` is real and positive at DC and capacitive at the top of the sweep, where its
    unwrapped phase ends at -90 degrees plus 180 for each right-half-plane pole and less 180 for each
    right-half-plane zero. Its zeros are the poles of the cell with `out` held at AC ground.
    """
    phases = unwrapped_phase(impedance, "output impedance")
    top, phase = impedance[-1][0], phases[-1]
    count = round((phase + 90) / 180)
    if abs(phase + 90 - 180 * count) > CAPACITIVE_DEG:
        raise LoopError(f"output impedance at {top:g} Hz has an unwrapped phase of {phase:.1f} degrees, "
                        f"not -90 within {CAPACITIVE_DEG:g} degrees plus whole half-turns, so its turns "
                        "cannot be counted")
    return count


def judge(points, impedance):
    """(margin in degrees, crossover in Hz, turns) from the loop gain and the closed-loop output impedance.

    The output impedance shows whether the closed loop is stable. When it is, Nyquist's criterion says that
    the opened loop has as many right-half-plane poles as T makes counterclockwise turns around -1, and
    the margin at each crossover is taken from the line that those turns place.
    """
    poles = closed_loop_poles(impedance)
    if poles > 0:
        raise LoopError(f"the output impedance turns {poles} half-turns counterclockwise, so the closed loop "
                        f"has at least {poles} right-half-plane poles")
    if poles < 0:
        raise LoopError(f"the output impedance turns {-poles} half-turns clockwise, so the cell with out held "
                        "at AC ground is unstable, and the closed loop cannot be judged from it")

    turns = encirclements(points)
    if turns < 0:
        raise LoopError(f"the loop gain turns {-turns} times clockwise around -1, which an unstable closed "
                        "loop needs, but the output impedance shows a stable one")
    margin, crossing = phase_margin(points, turns)
    return margin, crossing, turns


def read_points(text):
    """(frequency, T) pairs and (frequency, closed-loop impedance at out) pairs from the loop deck's wrdata file."""
    points, impedance = [], []
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue

        # wrdata repeats the frequency ahead of the real and imaginary parts of each vector
        if len(words) != 12:
            raise LoopError(f"unreadable line in loop.txt: {line}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise LoopError(f"unreadable line in loop.txt: {line}") from None
        v_drive = complex(values[1], values[2])
        v_load = complex(values[4], values[5])
        i_probe = -complex(values[7], values[8])
        points.append((values[0], middlebrook((v_drive, v_load), i_probe)))
        impedance.append((values[0], complex(values[10], values[11])))
    return points, impedance


def figures(points, impedance, moved, label="drivers"):
    """Lines that the loop bench prints, each figure as "name = number".

    When the phase passes no odd multiple of 180 degrees where |T| exceeds one, low_gain_margin_db and
    low_gain_margin_mhz are left out and a plain line without "=" says so, because no value would be true.
    """
    margin, crossing, turns = judge(points, impedance)
    lines = [f"{label} = {moved}", f"pm_deg = {margin:.3f}", f"fc_mhz = {crossing / 1e6:.4f}"]
    if turns:
        lines.append(f"loop: T turns {turns} times counterclockwise around -1 and the closed loop is stable, "
                     f"so the opened loop has {2 * turns} right-half-plane poles")
    low = low_gain_margin(points)
    if low is None:
        lines.append("loop: the phase passes no odd multiple of 180 degrees below the crossover")
    else:
        lines += [f"low_gain_margin_db = {low[0]:.2f}", f"low_gain_margin_mhz = {low[1] / 1e6:.4f}"]
    return lines


# BENCH

DECK = """\
CSA loop gain by double injection at {where}
.include {header}
.include split.spice
xdut in out ibias ikrum vdd 0 {port} {cell}_split
vdd vdd 0 {vdd}
ib ibias 0 {ibias}n
ik ikrum 0 {ikrum}n
cd in 0 {cdet}
cl out 0 {cload}
vprobe {load} {drive} dc 0 ac 1
iprobe 0 {drive} dc 0 ac 0
iout 0 out dc 0 ac 0

.control
ac dec 40 1u 10g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1u 10g
alter iprobe acmag=0
alter iout acmag=1
ac dec 40 1u 10g
wrdata loop.txt ac1.v({drive}) ac1.v({load}) ac2.i(vprobe) ac3.v(out)
.endc
.end
"""

# where, port, drive node, load node
PLACES = {
    "out": ("the output", DRIVE, DRIVE, "out"),
    "gate": ("the input transistor's gate", GATE, "in", GATE),
}


def run(place="out", environment=os.environ):
    from meadow import design as designs

    folder = Path(environment["SIGNOFF_DIR"])
    header = environment["SIGNOFF_HEADER"]
    netlist = Path(environment["SIGNOFF_NETLIST"]).read_text()
    design = designs.load(environment.get("MEADOW_DESIGN", "designs/csa.toml"))
    if place == "out":
        text, moved = split_output(netlist, design.cell)
    else:
        text, moved = split_gates(netlist, design.cell)
    (folder / "split.spice").write_text(text)

    where, port, drive, load = PLACES[place]
    deck = DECK.format(where=where, header=header, cell=design.cell, port=port, drive=drive, load=load,
                       vdd=environment["SIGNOFF_VDD"], ibias=f"{design.ibias_na:g}", ikrum=f"{design.ikrum_na:g}",
                       cdet=environment["SIGNOFF_CDET"], cload=environment["SIGNOFF_CLOAD"])
    (folder / "loop.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "loop.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in (result.stdout + result.stderr).lower():
        raise LoopError(f"ngspice failed on {folder / 'loop.sp'}; see {folder / 'loop.log'}")

    try:
        points, impedance = read_points((folder / "loop.txt").read_text())
    except FileNotFoundError:
        raise LoopError(f"ngspice wrote no {folder / 'loop.txt'}; see {folder / 'loop.log'}") from None
    for line in figures(points, impedance, moved, "drivers" if place == "out" else "gates"):
        print(line)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m meadow.loop")
    parser.add_argument("--at", choices=sorted(PLACES), default="out",
                        help="split the output (default) or the gates on in")
    options = parser.parse_args(arguments)
    try:
        run(options.at)
    except (LoopError, KeyError, FileNotFoundError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
