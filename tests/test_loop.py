import cmath
import math
import os
import re
import shlex
import shutil
import subprocess
import tomllib

import numpy
import pytest

from meadow import loop


def read(root):
    return (root / "tests" / "cases" / "loop_split.spice").read_text()


def test_drivers_move_to_the_probe_port(root):
    text, drivers = loop.split_output(read(root), "amp")
    assert drivers == 2
    assert ".subckt amp_split in out bias vdd vss loop_drive" in text
    assert "Xp1 loop_drive bias fold vdd" in text
    assert "Xn3 loop_drive bias nc vss" in text
    assert "Xn4 nk out vss vss" in text
    assert "Xc1 in out sky130_fd_pr__cap_mim_m3_1" in text
    assert "C1 out vss 1.5f" in text


@pytest.mark.parametrize("change, message", [
    (("C1 out vss 1.5f", "R1 out vss 10k"), "unexpected element"),
    (("Xc1 in out sky130_fd_pr__cap_mim_m3_1", "Xc1 in out nokit_cap"), "unexpected device"),
    ((".subckt amp in", ".subckt other in"), "no subcircuit amp"),
    ((".ends amp", ""), "no .ends"),
    (("Xp1 out bias fold", "Xp1 nx bias fold"), None),
])
def test_garbled_netlists_fail(root, change, message):
    text = read(root).replace(*change)
    if message is None:
        text = text.replace("Xn3 out", "Xn3 ny")
        message = "no transistor drives out"
    with pytest.raises(loop.LoopError, match=message):
        loop.split_output(text, "amp")


# An RC extraction cuts out into pieces joined by wiring resistors
PIECES = [("Xp1 out bias", "Xp1 out__label1xt0 bias"), ("Xn3 out\n", "Xn3 out__label1xt1\n"),
          ("C1 out vss", "C1 out__label1xt1 vss"),
          (".ends amp", "Rw0 out out__label1xt0 80.0\nRw1 out out__label1xt1 109.1\nRw2 fold fold__a_1t0 12\n.ends amp")]


def pieces(text):
    for old, new in PIECES:
        assert old in text
        text = text.replace(old, new)
    return text


def test_pieces_of_the_split_net_are_merged(root, capsys):
    text, drivers = loop.split_output(pieces(read(root)), "amp")
    assert drivers == 2
    assert "Xp1 loop_drive bias fold vdd" in text and "Xn3 loop_drive bias nc vss" in text
    assert "C1 out vss 1.5f" in text and "Rw2 fold fold__a_1t0 12" in text
    assert "Rw0" not in text and "Rw1" not in text
    assert "2 wiring resistors inside out merged, the largest 109.1 ohm" in capsys.readouterr().out


def test_resistor_from_a_piece_to_another_net_fails(root):
    text = pieces(read(root)).replace("Rw1 out out__label1xt1", "Rw1 nc out__label1xt1")
    with pytest.raises(loop.LoopError, match="unexpected element on out"):
        loop.split_output(text, "amp")


def test_continuation_first_fails():
    with pytest.raises(loop.LoopError, match="continuation"):
        loop.logical_lines("+ out in\n")


def test_gates_move_to_the_probe_port(root):
    text, gates = loop.split_gates(read(root), "amp")
    assert gates == 1
    assert ".subckt amp_split in out bias vdd vss loop_gate" in text
    assert "Xn1 fold loop_gate vss vss" in text
    assert "Xc1 in out sky130_fd_pr__cap_mim_m3_1" in text
    assert "Xn4 nk out vss vss" in text


@pytest.mark.parametrize("change, message", [
    (("Xn1 fold in vss", "Xn1 fold nx vss"), "no transistor gate on in"),
    (("Xc1 in out", "Xc1 nx out"), "nothing drives the gates on in"),
    (("C1 out vss 1.5f", "R1 in vss 10k"), "unexpected element on in"),
])
def test_garbled_gate_splits_fail(root, change, message):
    with pytest.raises(loop.LoopError, match=message):
        loop.split_gates(read(root).replace(*change), "amp")


def one_pole(gain, pole_hz, frequencies):
    return [(frequency, gain / (1 + 1j * frequency / pole_hz)) for frequency in frequencies]


def sweep(start, stop, per_decade=40):
    count = int(per_decade * math.log10(stop / start))
    return [start * 10 ** (index / per_decade) for index in range(count + 1)]


def settled(phase, frequency, corner=100):
    """A phase reached above corner, from zero at DC, so that a sweep from well below corner starts real."""
    return phase * frequency ** 2 / (frequency ** 2 + corner ** 2)


def capacitive(frequencies, resistance=1e3, capacitance=10e-12):
    """A stable closed-loop output impedance, resistive at DC and capacitive at the top."""
    return [(frequency, 1 / (1 / resistance + 2j * math.pi * frequency * capacitance)) for frequency in frequencies]


def test_margin_of_a_one_pole_loop():
    margin, crossing = loop.phase_margin(one_pole(10, 1e6, sweep(1e3, 1e9)))
    assert crossing == pytest.approx(1e6 * math.sqrt(99), rel=2e-3)
    assert margin == pytest.approx(180 - math.degrees(math.atan(math.sqrt(99))), abs=0.2)


def two_crossings(first_margin, second_margin):
    # |T| falls through one at 1 MHz, rises again and falls through one at 100 MHz
    points = []
    for frequency in sweep(1, 1e9):
        if frequency < 1e7:
            magnitude = 1e6 / frequency
            phase = -(180 - first_margin)
        else:
            magnitude = 1e8 / frequency
            phase = -(180 - second_margin)
        points.append((frequency, cmath.rect(magnitude, math.radians(settled(phase, frequency)))))
    return points


@pytest.mark.parametrize("first, second", [(70, 40), (40, 70)])
def test_least_margin_is_taken(first, second):
    margin, crossing = loop.phase_margin(two_crossings(first, second))
    assert margin == pytest.approx(min(first, second), abs=0.01)
    assert crossing == pytest.approx(1e6 if first < second else 1e8, rel=0.02)


def test_margin_just_below_the_row():
    points = [(frequency, cmath.rect(1e6 / frequency, math.radians(settled(-120.5, frequency))))
              for frequency in sweep(1, 1e9)]
    margin, _ = loop.phase_margin(points)
    assert margin == pytest.approx(59.5, abs=0.01)
    assert margin < 60


def solve(function, low, high):
    """Frequency between low and high where function changes sign, by bisection in log frequency."""
    assert function(low) * function(high) < 0
    for _ in range(200):
        middle = math.sqrt(low * high)
        if function(low) * function(middle) <= 0:
            high = middle
        else:
            low = middle
    return math.sqrt(low * high)


def three_pole_loop(frequency):
    return 1e5 / ((1 + 1j * frequency / 100) * (1 + 1j * frequency / 1e5) * (1 + 1j * frequency / 2e5))


def test_loop_past_180_at_its_crossover_fails():
    crossing = solve(lambda f: abs(three_pole_loop(f)) - 1, 1e5, 1e7)
    phase = -sum(math.degrees(math.atan(crossing / pole)) for pole in (100, 1e5, 2e5))
    assert phase < -180

    margin, found = loop.phase_margin([(f, three_pole_loop(f)) for f in sweep(1, 1e9)])
    assert found == pytest.approx(crossing, rel=2e-3)
    assert margin == pytest.approx(180 + phase, abs=0.2)
    assert margin == pytest.approx(-60.7, abs=0.1)


# three poles at 100 Hz, two zeros at 10 kHz and a pole at 10 MHz
def conditional_loop(frequency):
    return 1e7 * (1 + 1j * frequency / 1e4) ** 2 / ((1 + 1j * frequency / 100) ** 3 * (1 + 1j * frequency / 1e7))


def conditional_phase(frequency):
    return math.degrees(2 * math.atan(frequency / 1e4) - 3 * math.atan(frequency / 100)
                        - math.atan(frequency / 1e7))


def test_conditionally_stable_loop_is_judged_by_its_crossover():
    points = [(f, conditional_loop(f)) for f in sweep(0.1, 1e10)]
    crossing = solve(lambda f: abs(conditional_loop(f)) - 1, 1e4, 1e7)
    assert min(loop.unwrapped_phase(points)) < -240
    assert conditional_phase(crossing) > -180

    margin, found = loop.phase_margin(points)
    assert found == pytest.approx(crossing, rel=2e-3)
    assert margin == pytest.approx(180 + conditional_phase(crossing), abs=0.2)

    # the upward passage of -180 has the smaller gain of the two
    passage = solve(lambda f: conditional_phase(f) + 180, 2e3, 1e5)
    gain_db, frequency = loop.low_gain_margin(points)
    assert frequency == pytest.approx(passage, rel=5e-3)
    assert gain_db == pytest.approx(20 * math.log10(abs(conditional_loop(passage))), abs=0.05)
    assert gain_db == pytest.approx(26.5, abs=0.1)

    lines = loop.figures(points, capacitive(sweep(0.1, 1e10)), 1)
    assert f"low_gain_margin_db = {gain_db:.2f}" in lines
    assert f"pm_deg = {margin:.3f}" in lines


# a pole at 1 mHz, a right-half-plane pole pair at 10 kHz and a zero pair at 100 kHz
def rising_loop(frequency):
    return 1e12 * (1 + 1j * frequency / 1e5) ** 2 / ((1 + 1j * frequency / 1e-3) * (1 - 1j * frequency / 1e4) ** 2)


def rising_phase(frequency):
    return math.degrees(2 * math.atan(frequency / 1e4) + 2 * math.atan(frequency / 1e5) - math.atan(frequency / 1e-3))


def rising_closed_loop_poles():
    # (1 + s/p0)(1 - s/p)^2 + K (1 + s/z)^2 in s normalised to 2 pi rad/s
    opened = numpy.polymul([1 / 1e-3, 1], numpy.polymul([-1 / 1e4, 1], [-1 / 1e4, 1]))
    forward = 1e12 * numpy.polymul([1 / 1e5, 1], [1 / 1e5, 1])
    return numpy.roots(numpy.polyadd(opened, forward))


def test_phase_risen_past_180_is_refused():
    points = [(f, rising_loop(f)) for f in sweep(1e-6, 1e10)]
    crossing = solve(lambda f: abs(rising_loop(f)) - 1, 1e6, 1e8)
    assert rising_phase(crossing) > 180
    with pytest.raises(loop.LoopError, match="risen to"):
        loop.phase_margin(points)


def test_loop_with_an_unstable_opened_loop_is_judged_from_its_turns():
    points = [(f, rising_loop(f)) for f in sweep(1e-6, 1e10)]
    crossing = solve(lambda f: abs(rising_loop(f)) - 1, 1e6, 1e8)
    assert all(pole.real < 0 for pole in rising_closed_loop_poles())
    assert loop.encirclements(points) == 1

    margin, found, turns = loop.judge(points, capacitive(sweep(1e-6, 1e10)))
    assert turns == 1
    assert found == pytest.approx(crossing, rel=2e-3)
    assert margin == pytest.approx(rising_phase(crossing) - 180, abs=0.2)
    assert margin == pytest.approx(88.7, abs=0.1)
    lines = loop.figures(points, capacitive(sweep(1e-6, 1e10)), 2)
    assert any("2 right-half-plane poles" in line for line in lines)


# three poles at 10 mHz, 100 mHz and 1 Hz, zeros at 1 kHz and 10 kHz and a pole at 10 MHz
def low_poles_loop(frequency):
    return 1e16 * ((1 + 1j * frequency / 1e3) * (1 + 1j * frequency / 1e4)
                   / ((1 + 1j * frequency / 1e-2) * (1 + 1j * frequency / 0.1) * (1 + 1j * frequency) * (1 + 1j * frequency / 1e7)))


def low_poles_phase(frequency):
    return math.degrees(math.atan(frequency / 1e3) + math.atan(frequency / 1e4) - math.atan(frequency / 1e-2)
                        - math.atan(frequency / 0.1) - math.atan(frequency) - math.atan(frequency / 1e7))


def test_phase_is_unwrapped_from_dc():
    crossing = solve(lambda f: abs(low_poles_loop(f)) - 1, 1e5, 1e9)
    assert 0 < low_poles_phase(10) + 360 < 180

    points = [(f, low_poles_loop(f)) for f in sweep(1e-6, 1e10)]
    margin, found, turns = loop.judge(points, capacitive(sweep(1e-6, 1e10)))
    assert turns == 0
    assert found == pytest.approx(crossing, rel=2e-3)
    assert margin == pytest.approx(180 + low_poles_phase(crossing), abs=0.2)

    # from 10 Hz the phase would read about +96 degrees and reach the crossover past +180
    with pytest.raises(loop.LoopError, match="does not start low enough"):
        loop.phase_margin([(f, low_poles_loop(f)) for f in sweep(10, 1e10)])


@pytest.mark.parametrize("phase, passes", [(0.9, True), (-0.9, True), (1.1, False), (-1.1, False), (180, False)])
def test_lowest_point_must_be_real_and_positive(phase, passes):
    points = [(1e-6, cmath.rect(1e6, math.radians(phase))), (1e3, 10), (1e6, 0.1)]
    if passes:
        assert loop.unwrapped_phase(points)[0] == pytest.approx(phase)
    else:
        with pytest.raises(loop.LoopError, match="real and positive"):
            loop.phase_margin(points)


@pytest.mark.parametrize("phase, turns, margin", [(-119.5, 0, 60.5), (-240, 0, -60), (-600, 0, -420), (179.5, 0, 359.5),
                                                   (250, 1, 70), (170, 1, -10)])
def test_margin_at_unwrapped_phases(phase, turns, margin):
    assert loop.margin_at(phase, turns) == pytest.approx(margin)


@pytest.mark.parametrize("phase, turns", [(180, 0), (190, 0), (620, 0), (540, 1)])
def test_phase_at_or_past_the_upper_line_is_refused(phase, turns):
    with pytest.raises(loop.LoopError, match="risen to"):
        loop.margin_at(phase, turns)


def two_passages(first_gain, second_gain):
    # the phase dips to -200 degrees near 1 kHz and near 100 kHz, on two plateaus of |T|
    points = []
    for frequency in sweep(0.01, 1e9):
        if frequency < 1e4:
            magnitude = first_gain
        elif frequency < 1e6:
            magnitude = second_gain
        else:
            magnitude = second_gain * 1e6 / frequency
        dipped = 500 < frequency < 2e3 or 5e4 < frequency < 2e5
        points.append((frequency, cmath.rect(magnitude, math.radians(-200 if dipped else settled(-90, frequency, 10)))))
    return points


@pytest.mark.parametrize("first, second", [(100, 10), (10, 100)])
def test_least_gain_margin_is_taken(first, second):
    gain_db, frequency = loop.low_gain_margin(two_passages(first, second))
    assert gain_db == pytest.approx(20, abs=1e-6)
    if first < second:
        assert 400 < frequency < 2.5e3
    else:
        assert 4e4 < frequency < 2.5e5


@pytest.mark.parametrize("gain, expected", [(1.02, 20 * math.log10(1.02)), (0.98, None)])
def test_passage_counts_only_above_unity(gain, expected):
    points = [(frequency, cmath.rect(1e3 if frequency < 100 else gain,
                                     math.radians(-200 if frequency > 1e3 else settled(-90, frequency, 10))))
              for frequency in sweep(0.01, 1e5)]
    found = loop.low_gain_margin(points)
    if expected is None:
        assert found is None
    else:
        assert found[0] == pytest.approx(expected, abs=1e-6)


def test_no_passage_prints_a_note_and_no_gain_figure():
    lines = loop.figures(one_pole(10, 1e6, sweep(1e3, 1e9)), capacitive(sweep(1e3, 1e9)), 1)
    assert not any(line.startswith("low_gain_margin") for line in lines)
    assert "=" not in lines[-1]
    assert lines[0] == "drivers = 1"
    assert lines[1].startswith("pm_deg = ")
    assert float(lines[1].split()[-1]) == pytest.approx(180 - math.degrees(math.atan(math.sqrt(99))), abs=0.01)


@pytest.mark.parametrize("points, message", [
    ([(1e3, 10), (1e3, 5), (1e4, 0.5)], "do not rise"),
    ([(1e3, 10), (1e4, complex("nan")), (1e5, 0.5)], "not usable"),
    ([(1e3, 10), (1e4, 0), (1e5, 0.5)], "not usable"),
    ([(1e3, 10)], "too few"),
])
def test_garbled_points_fail(points, message):
    with pytest.raises(loop.LoopError, match=message):
        loop.phase_margin(points)
    with pytest.raises(loop.LoopError, match=message):
        loop.low_gain_margin(points)


def test_wrdata_columns():
    points, impedance = loop.read_points("1e3 -1 0 1e3 1e-3 0 1e3 -1e-3 0 1e3 50 -5\n")
    assert points[0][0] == 1e3
    assert points[0][1] == pytest.approx(loop.middlebrook((-1, 1e-3), 1e-3))
    assert impedance == [(1e3, complex(50, -5))]


@pytest.mark.parametrize("text", [
    "1e3 1e3 0 1e3 1 0 1e3 2 0 1e3 5\n",
    "1e3 1e3 0 1e3 1 0 1e3 2 0 1e3 5 0 7\n",
    "1e3 1e3 0 1e3 1 0 1e3 2 0 1e3 5 x\n",
])
def test_garbled_wrdata_fails(text):
    with pytest.raises(loop.LoopError, match="unreadable line"):
        loop.read_points(text)


def test_empty_wrdata_fails():
    points, impedance = loop.read_points("")
    with pytest.raises(loop.LoopError, match="too few"):
        loop.judge(points, impedance)


def test_no_crossing_fails():
    with pytest.raises(loop.LoopError, match="never crosses"):
        loop.phase_margin(one_pole(1e6, 1e3, sweep(1, 1e4)))


def test_gain_above_unity_at_the_top_fails():
    with pytest.raises(loop.LoopError, match="still not below unity"):
        loop.encirclements(one_pole(1e6, 1e3, sweep(1, 1e4)))


# CLOSED LOOP
def turned(impedance, frequency, poles, zeros):
    """impedance with right-half-plane poles and zeros in pairs at frequency, as all-pass factors."""
    allpass = lambda f: (1 + 1j * f / frequency) / (1 - 1j * f / frequency)
    return [(f, value * allpass(f) ** poles / allpass(f) ** zeros) for f, value in impedance]


@pytest.mark.parametrize("poles, zeros, message", [
    (2, 0, "closed loop has at least 2 right-half-plane poles"),
    (0, 2, "held at AC ground is unstable"),
])
def test_output_impedance_turns_are_counted(poles, zeros, message):
    frequencies = sweep(1e-6, 1e10)
    impedance = turned(capacitive(frequencies), 1e5, poles, zeros)
    assert loop.closed_loop_poles(impedance) == poles - zeros
    with pytest.raises(loop.LoopError, match=message):
        loop.judge(one_pole(1e6, 1e3, frequencies), impedance)


@pytest.mark.parametrize("capacitance, passes", [(10e-12, True), (1e-12, True), (0.1e-12, False)])
def test_output_impedance_must_be_capacitive_at_the_top(capacitance, passes):
    # at 10 GHz the phase is -89.9, -81.0 and -32.1 degrees
    impedance = capacitive(sweep(1e-6, 1e10), 100, capacitance)
    if passes:
        assert loop.closed_loop_poles(impedance) == 0
    else:
        with pytest.raises(loop.LoopError, match="cannot be counted"):
            loop.closed_loop_poles(impedance)


def test_output_impedance_off_the_real_axis_at_dc_fails():
    impedance = [(f, z * cmath.rect(1, math.radians(5))) for f, z in capacitive(sweep(1e-6, 1e10))]
    with pytest.raises(loop.LoopError, match="output impedance at 1e-06 Hz"):
        loop.closed_loop_poles(impedance)


def test_clockwise_loop_with_a_stable_output_impedance_fails():
    points = [(f, three_pole_loop(f)) for f in sweep(1, 1e9)]
    assert loop.encirclements(points) == -1
    with pytest.raises(loop.LoopError, match="clockwise around -1"):
        loop.judge(points, capacitive(sweep(1, 1e9)))


def test_open_loop_below_unity_fails():
    with pytest.raises(loop.LoopError, match="below unity"):
        loop.phase_margin(one_pole(0.5, 1e6, sweep(1e3, 1e9)))


# LOOP COMMAND ON THE REFERENCE CELL
GM, RO, CF, RIN, GK, R2, C2 = 10e-6, 1e9, 100e-15, 1e12, 1e-9, 10e3, 1e-12  # as in loop_reference.spice
CDET, CLOAD = 100e-15, 30e-15


def reference_loop(frequency):
    s = 2j * math.pi * frequency
    feedback = (s * CF + GK) / (s * CF + GK + 1 / RIN + s * CDET)
    z_out = 1 / (1 / RO + s * CLOAD + s * CF * (1 - feedback))
    return GM * z_out * feedback / (1 + s * R2 * C2)


def loop_command(root, folder, netlist="loop_reference.spice", leave_out=()):
    """Runs the loop bench's command as signoff/csa.toml gives it, from the project root."""
    benches = tomllib.loads((root / "signoff" / "csa.toml").read_text())["bench"]
    bench = next(bench for bench in benches if bench["name"] == "loop")
    assert bench["cell"] == "csa"
    command = shlex.split(bench["command"])

    cases = root / "tests" / "cases"
    settings = {key: value for key, value in os.environ.items() if key != "MEADOW_DESIGN"}
    settings.update(SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(cases / "loop_ideal_models.spice"),
                    SIGNOFF_NETLIST=str(cases / netlist), SIGNOFF_CORNER="tt", SIGNOFF_VDD="3.3",
                    SIGNOFF_CDET=f"{CDET:g}", SIGNOFF_CLOAD=f"{CLOAD:g}")
    for key in leave_out:
        settings.pop(key)
    return subprocess.run(command, cwd=root, env=settings, capture_output=True, text=True, timeout=300)


def test_loop_command_on_the_reference_cell(root, tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    crossing = solve(lambda f: abs(reference_loop(f)) - 1, 1e6, 1e8)
    margin = 180 + math.degrees(cmath.phase(reference_loop(crossing)))
    assert crossing == pytest.approx(8.72e6, rel=2e-3)
    assert margin == pytest.approx(61.3, abs=0.1)

    result = loop_command(root, tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert (tmp_path / "loop.sp").read_text() == loop.DECK.format(
        where="the output", header=root / "tests" / "cases" / "loop_ideal_models.spice", cell="csa",
        port=loop.DRIVE, drive=loop.DRIVE, load="out", vdd="3.3", ibias="300", ikrum="20", cdet=f"{CDET:g}",
        cload=f"{CLOAD:g}")

    printed = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    assert printed["drivers"] == "2"
    assert float(printed["fc_mhz"]) == pytest.approx(crossing / 1e6, rel=5e-3)
    assert float(printed["pm_deg"]) == pytest.approx(margin, abs=0.3)
    assert "low_gain_margin_db" not in printed
    assert "passes no odd multiple of 180 degrees" in result.stdout


@pytest.mark.parametrize("netlist, leave_out, message", [
    ("/nonexistent/cells.spice", (), "No such file"),
    ("loop_reference.spice", ("SIGNOFF_CDET",), "SIGNOFF_CDET"),
    ("loop_split.spice", (), "no subcircuit csa"),
])
def test_loop_command_without_its_inputs_fails(root, tmp_path, netlist, leave_out, message):
    result = loop_command(root, tmp_path, netlist, leave_out)
    assert result.returncode != 0
    assert message in result.stderr
    assert "pm_deg" not in result.stdout


# LOOP COMMAND ON THE CSA SCHEMATIC
# The double injection at the gates of M4 opens the loop at another node, so it is a second simulation
# of the same margin. On the schematic both splits leave the same local loops closed and agree to a few
# thousandths of a degree, so 1 degree catches a swapped sign or a wrong turn.
AGREEMENT_DEG = 1.0
SCHEMATIC_CORNERS = "tt,ff"


def csa_project(root, folder, design):
    """A small project around one design's schematic, with the loop benches and corners of the CSA configuration."""
    import sys

    sys.path.insert(0, str(root / "tests"))
    from test_calibration import corner, table

    for subfolder in ("cells", "signoff"):
        (folder / subfolder).mkdir(parents=True)
    result = subprocess.run([sys.executable, "-m", "meadow", "netlist", str(design), "-o",
                             str(folder / "cells" / "csa.spice")], cwd=root, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr

    limits = tomllib.loads((root / "signoff" / "csa.limits.toml").read_text())
    benches = tomllib.loads((root / "signoff" / "csa.toml").read_text())["bench"]
    entries = [table("bench", bench) for bench in benches if bench["name"] in ("loop", "loop_gate")]
    assert len(entries) == 2
    corners = [table("corner", entry) for entry in limits["corner"] if entry["name"] in SCHEMATIC_CORNERS.split(",")]
    cell = {"name": "csa", "schematic": "cells/csa.spice", "ports": "in out ibias ikrum vdd vss"}
    (folder / "signoff" / "loop.toml").write_text('kind = "analog"\nkit = "sky130"\n\n' + "\n".join(
        [table("cell", cell), *entries, *corners]))


def schematic_margins(root, folder, design, corners, at=None):
    """{(bench, run): printed figures} from signoff sim of both loop benches on the schematic."""
    assert shutil.which("signoff"), "signoff is not on PATH"
    command = ["signoff", "sim", "signoff/loop.toml", "loop", "loop_gate", "--corner", corners, "--schematic",
               "--samples", "0", "-j", "1", "--out", "build/loop"]
    if at:
        command += ["--at", at]
    settings = dict(os.environ, PYTHONPATH=str(root), MEADOW_DESIGN=str(design))
    result = subprocess.run(command, cwd=folder, env=settings, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr

    found = {}
    for log in (folder / "build" / "loop" / "spec").glob("*/*/command.log"):
        found[(log.parent.parent.name, log.parent.name)] = dict(
            re.findall(r"^(\w+) = (\S+)$", log.read_text(), re.MULTILINE))
    return found


@pytest.mark.parametrize("design", ["designs/csa.toml", "tests/cases/csa_half_ck.toml"])
def test_schematic_margin_agrees_with_the_gate_split(root, tmp_path, design):
    design = root / design
    csa_project(root, tmp_path, design)
    runs = schematic_margins(root, tmp_path, design, SCHEMATIC_CORNERS)
    runs.update(schematic_margins(root, tmp_path, design, "ff", "cload=6e-14"))

    places = sorted({run for _, run in runs})
    assert places == ["ff", "ff_cload_6e-14", "tt"], places
    for place in places:
        output, gate = runs[("loop", place)], runs[("loop_gate", place)]
        assert "pm_deg" in output and "pm_deg" in gate, (place, output, gate)
        assert float(output["pm_deg"]) == pytest.approx(float(gate["pm_deg"]), abs=AGREEMENT_DEG), place
        assert float(output["fc_mhz"]) == pytest.approx(float(gate["fc_mhz"]), rel=0.01), place
        assert 0 < float(output["pm_deg"]) < 180
