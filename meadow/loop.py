import cmath
import math
import os
import subprocess
import sys
from pathlib import Path

from meadow import pdk

TRANSISTORS = tuple(pdk.kit().devices.values())
LOADS = ("sky130_fd_pr__cap_mim_m3_1",)
DRIVE = "loop_drive"


class LoopError(Exception):
    pass


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise LoopError("netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _nodes_and_model(words):
    """Nodes and model of an X line: the model is the last word without '='."""
    plain = [word for word in words[1:] if "=" not in word]
    if len(plain) < 2:
        raise LoopError(f"cannot read instance: {' '.join(words)}")
    return plain[:-1], plain[-1]


def split_output(text, cell, output="out"):
    """Moves the drains and sources on `output` to a new port, leaving every load on `output`."""
    lines = logical_lines(text)
    header = next((index for index, line in enumerate(lines)
                   if line.lower().split()[:2] == [".subckt", cell.lower()]), None)
    if header is None:
        raise LoopError(f"no subcircuit {cell} in the netlist")
    end = next((index for index in range(header + 1, len(lines)) if lines[index].lower().startswith(".ends")), None)
    if end is None:
        raise LoopError(f"subcircuit {cell} has no .ends")
    ports = lines[header].split()[2:]
    if output not in ports:
        raise LoopError(f"subcircuit {cell} has no port {output}")

    body, drivers, loads = [], 0, 0
    for line in lines[header + 1:end]:
        words = line.split()
        kind = words[0][0].upper()
        if kind == "X":
            nodes, model = _nodes_and_model(words)
            if output not in nodes:
                body.append(line)
                continue
            if model in TRANSISTORS and len(nodes) == 4:
                if output == nodes[1] or output == nodes[3]:
                    loads += 1
                if output in (nodes[0], nodes[2]):
                    nodes = [DRIVE if index in (0, 2) and node == output else node for index, node in enumerate(nodes)]
                    drivers += 1
                    words = [words[0], *nodes, *words[len(nodes) + 1:]]
                body.append(" ".join(words))
            elif model in LOADS:
                loads += 1
                body.append(line)
            else:
                raise LoopError(f"unexpected device on {output}: {line}")
        elif kind == "C":
            if output in words[1:3]:
                loads += 1
            body.append(line)
        elif kind in "MRLVIEFGHBD" and output in words[1:5]:
            raise LoopError(f"unexpected element on {output}: {line}")
        elif line.startswith("."):
            raise LoopError(f"unexpected control line inside {cell}: {line}")
        else:
            body.append(line)
    if drivers == 0:
        raise LoopError(f"no transistor drives {output}")
    if loads == 0:
        raise LoopError(f"nothing loads {output}")

    split = [f".subckt {cell}_split {' '.join(ports)} {DRIVE}", *body, f".ends {cell}_split"]
    others = lines[:header] + lines[end + 1:]
    return "\n".join([*others, *split]) + "\n", drivers


def middlebrook(voltage_run, current_run):
    """Loop gain from a series voltage injection and a shunt current injection.

    voltage_run: (v_drive, v_load) phasors with 1 V between them.
    current_run: i_probe, the current through the probe into the load side, with 1 A injected at the drive side.
    """
    v_drive, v_load = voltage_run
    forward = -v_drive / v_load
    reverse = (1 - current_run) / current_run
    return (forward * reverse - 1) / (forward + reverse + 2)


def unwrapped_phase(points):
    """Phase of T in degrees at each point, continuous from the lowest frequency, which is read in (-180, 180]."""
    if len(points) < 2:
        raise LoopError("too few frequency points")
    for index, (frequency, gain) in enumerate(points):
        if not (math.isfinite(frequency) and cmath.isfinite(gain)) or gain == 0:
            raise LoopError(f"loop gain at point {index} is not usable: {frequency:g} Hz, {gain}")
        if index and frequency <= points[index - 1][0]:
            raise LoopError(f"frequencies do not rise at point {index}: {frequency:g} Hz")

    phases = [math.degrees(cmath.phase(points[0][1]))]
    for (_, before), (_, after) in zip(points, points[1:]):
        phases.append(phases[-1] + math.degrees(cmath.phase(after / before)))
    return phases


def _log_between(low, high, weight):
    return math.exp(math.log(low) + weight * (math.log(high) - math.log(low)))


def unity_crossings(points, phases):
    """(frequency, unwrapped phase) at every crossing of |T| through one."""
    crossings = []
    for index in range(1, len(points)):
        (f0, t0), (f1, t1) = points[index - 1], points[index]
        m0, m1 = abs(t0), abs(t1)
        if (m0 - 1) * (m1 - 1) > 0 or m0 == m1:
            continue
        weight = math.log(m0) / (math.log(m0) - math.log(m1))
        phase = phases[index - 1] + weight * (phases[index] - phases[index - 1])
        crossings.append((_log_between(f0, f1, weight), phase))
    return crossings


def margin_at(phase):
    """Phase margin in degrees for an unwrapped phase at a unity crossing.

    A phase that has fallen past -180 gives a negative margin, however many turns it has made. A phase
    at or above +180 can only have risen through that line, which needs right-half-plane poles in the
    opened loop, and a margin from the loop gain alone cannot decide such a loop, so it is refused.
    """
    if phase >= 180:
        raise LoopError(f"the loop phase has risen to {phase:.1f} degrees at the crossover, which the margin "
                        "cannot judge without the opened loop's right-half-plane poles")
    return 180 + phase


def phase_margin(points):
    """Least phase margin over every unity crossing of |T|, from (frequency, T) pairs in rising frequency.

    T is positive and real for negative feedback. The phase is unwrapped from the lowest frequency,
    so a loop whose phase falls below -180 only at frequencies where |T| exceeds one, and recovers
    before the crossover, is judged by its crossover.
    """
    phases = unwrapped_phase(points)
    if abs(points[0][1]) <= 1:
        raise LoopError(f"loop gain at {points[0][0]:g} Hz is {abs(points[0][1]):.3g}, below unity")

    crossings = unity_crossings(points, phases)
    if not crossings:
        raise LoopError("loop gain never crosses unity")
    return min((margin_at(phase), frequency) for frequency, phase in crossings)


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


def read_points(text):
    """(frequency, T) pairs from the wrdata file of the loop deck."""
    points = []
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue

        # wrdata repeats the frequency ahead of the real and imaginary parts of each vector
        if len(words) != 9:
            raise LoopError(f"unreadable line in loop.txt: {line}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise LoopError(f"unreadable line in loop.txt: {line}") from None
        v_drive = complex(values[1], values[2])
        v_load = complex(values[4], values[5])
        i_probe = -complex(values[7], values[8])
        points.append((values[0], middlebrook((v_drive, v_load), i_probe)))
    return points


def figures(points, drivers):
    """Lines that the loop bench prints, each figure as "name = number".

    When the phase passes no odd multiple of 180 degrees where |T| exceeds one, low_gain_margin_db and
    low_gain_margin_mhz are left out and a plain line without "=" says so, because no value would be true.
    """
    margin, crossing = phase_margin(points)
    lines = [f"drivers = {drivers}", f"pm_deg = {margin:.3f}", f"fc_mhz = {crossing / 1e6:.4f}"]
    low = low_gain_margin(points)
    if low is None:
        lines.append("loop: the phase passes no odd multiple of 180 degrees below the crossover")
    else:
        lines += [f"low_gain_margin_db = {low[0]:.2f}", f"low_gain_margin_mhz = {low[1] / 1e6:.4f}"]
    return lines


DECK = """\
CSA loop gain by double injection at the output
.include {header}
.include split.spice
xdut in out ibias ikrum vdd 0 {drive} {cell}_split
vdd vdd 0 {vdd}
ib ibias 0 {ibias}n
ik ikrum 0 {ikrum}n
cd in 0 {cdet}
cl out 0 {cload}
vprobe out {drive} dc 0 ac 1
iprobe 0 {drive} dc 0 ac 0

.control
ac dec 40 10 10g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 10 10g
wrdata loop.txt ac1.v({drive}) ac1.v(out) ac2.i(vprobe)
.endc
.end
"""


def run(environment=os.environ):
    from meadow import design as designs

    folder = Path(environment["SIGNOFF_DIR"])
    header = environment["SIGNOFF_HEADER"]
    netlist = Path(environment["SIGNOFF_NETLIST"]).read_text()
    design = designs.load(environment.get("MEADOW_DESIGN", "designs/csa.toml"))
    text, drivers = split_output(netlist, design.cell)
    (folder / "split.spice").write_text(text)

    deck = DECK.format(header=header, cell=design.cell, drive=DRIVE, vdd=environment["SIGNOFF_VDD"],
                       ibias=f"{design.ibias_na:g}", ikrum=f"{design.ikrum_na:g}",
                       cdet=environment["SIGNOFF_CDET"], cload=environment["SIGNOFF_CLOAD"])
    (folder / "loop.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "loop.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in (result.stdout + result.stderr).lower():
        raise LoopError(f"ngspice failed on {folder / 'loop.sp'}; see {folder / 'loop.log'}")

    try:
        points = read_points((folder / "loop.txt").read_text())
    except FileNotFoundError:
        raise LoopError(f"ngspice wrote no {folder / 'loop.txt'}; see {folder / 'loop.log'}") from None
    for line in figures(points, drivers):
        print(line)


def main():
    try:
        run()
    except (LoopError, KeyError, FileNotFoundError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
