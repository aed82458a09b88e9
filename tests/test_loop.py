import cmath
import math
import os
import re
import shlex
import shutil
import subprocess
import tomllib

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


def test_continuation_first_fails():
    with pytest.raises(loop.LoopError, match="continuation"):
        loop.logical_lines("+ out in\n")


def one_pole(gain, pole_hz, frequencies):
    return [(frequency, gain / (1 + 1j * frequency / pole_hz)) for frequency in frequencies]


def sweep(start, stop, per_decade=40):
    count = int(per_decade * math.log10(stop / start))
    return [start * 10 ** (index / per_decade) for index in range(count + 1)]


def test_margin_of_a_one_pole_loop():
    margin, crossing = loop.phase_margin(one_pole(10, 1e6, sweep(1e3, 1e9)))
    assert crossing == pytest.approx(1e6 * math.sqrt(99), rel=2e-3)
    assert margin == pytest.approx(180 - math.degrees(math.atan(math.sqrt(99))), abs=0.2)


def two_crossings(first_margin, second_margin):
    # |T| falls through one at 1 MHz, rises again and falls through one at 100 MHz
    points = []
    for frequency in sweep(1e3, 1e9):
        if frequency < 1e7:
            magnitude = 1e6 / frequency
            phase = -(180 - first_margin)
        else:
            magnitude = 1e8 / frequency
            phase = -(180 - second_margin)
        points.append((frequency, cmath.rect(magnitude, math.radians(phase))))
    return points


@pytest.mark.parametrize("first, second", [(70, 40), (40, 70)])
def test_least_margin_is_taken(first, second):
    margin, crossing = loop.phase_margin(two_crossings(first, second))
    assert margin == pytest.approx(min(first, second), abs=0.01)
    assert crossing == pytest.approx(1e6 if first < second else 1e8, rel=0.02)


def test_margin_just_below_the_row():
    points = [(frequency, cmath.rect(1e6 / frequency, math.radians(-120.5))) for frequency in sweep(1e3, 1e9)]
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
    points = [(f, conditional_loop(f)) for f in sweep(1, 1e10)]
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

    lines = loop.figures(points, 1)
    assert f"low_gain_margin_db = {gain_db:.2f}" in lines
    assert f"pm_deg = {margin:.3f}" in lines


# an integrator, a right-half-plane pole pair at 10 kHz and a zero pair at 100 kHz
def rising_loop(frequency):
    return 1e9 * (1 + 1j * frequency / 1e5) ** 2 / (1j * frequency * (1 - 1j * frequency / 1e4) ** 2)


def rising_phase(frequency):
    return math.degrees(2 * math.atan(frequency / 1e4) + 2 * math.atan(frequency / 1e5)) - 90


def test_phase_risen_past_180_is_refused():
    points = [(f, rising_loop(f)) for f in sweep(10, 1e10)]
    crossing = solve(lambda f: abs(rising_loop(f)) - 1, 1e6, 1e8)
    assert rising_phase(crossing) > 180
    with pytest.raises(loop.LoopError, match="risen to"):
        loop.phase_margin(points)


@pytest.mark.parametrize("phase, margin", [(-119.5, 60.5), (-240, -60), (-600, -420), (179.5, 359.5)])
def test_margin_at_unwrapped_phases(phase, margin):
    assert loop.margin_at(phase) == pytest.approx(margin)


@pytest.mark.parametrize("phase", [180, 190, 620])
def test_phase_at_or_past_plus_180_is_refused(phase):
    with pytest.raises(loop.LoopError, match="risen to"):
        loop.margin_at(phase)


def two_passages(first_gain, second_gain):
    # the phase dips to -200 degrees near 1 kHz and near 100 kHz, on two plateaus of |T|
    points = []
    for frequency in sweep(10, 1e9):
        if frequency < 1e4:
            magnitude = first_gain
        elif frequency < 1e6:
            magnitude = second_gain
        else:
            magnitude = second_gain * 1e6 / frequency
        dipped = 500 < frequency < 2e3 or 5e4 < frequency < 2e5
        points.append((frequency, cmath.rect(magnitude, math.radians(-200 if dipped else -90))))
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
    points = [(frequency, cmath.rect(1e3 if frequency < 100 else gain, math.radians(-200 if frequency > 1e3 else -90)))
              for frequency in sweep(10, 1e5)]
    found = loop.low_gain_margin(points)
    if expected is None:
        assert found is None
    else:
        assert found[0] == pytest.approx(expected, abs=1e-6)


def test_no_passage_prints_a_note_and_no_gain_figure():
    lines = loop.figures(one_pole(10, 1e6, sweep(1e3, 1e9)), 1)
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


@pytest.mark.parametrize("text", [
    "1e3 1e3 0 1e3 1 0 1e3 2\n",
    "1e3 1e3 0 1e3 1 0 1e3 2 0 7\n",
    "1e3 1e3 0 1e3 1 0 1e3 2 x\n",
])
def test_garbled_wrdata_fails(text):
    with pytest.raises(loop.LoopError, match="unreadable line"):
        loop.read_points(text)


def test_empty_wrdata_fails():
    with pytest.raises(loop.LoopError, match="too few"):
        loop.phase_margin(loop.read_points(""))


def test_no_crossing_fails():
    with pytest.raises(loop.LoopError, match="never crosses"):
        loop.phase_margin(one_pole(1e6, 1e3, sweep(1e3, 1e4)))


def test_open_loop_below_unity_fails():
    with pytest.raises(loop.LoopError, match="below unity"):
        loop.phase_margin(one_pole(0.5, 1e6, sweep(1e3, 1e9)))


# LOOP COMMAND ON THE REFERENCE CELL
GM, RO, CF, RIN, R2, C2 = 10e-6, 1e9, 100e-15, 1e12, 10e3, 1e-12  # as in loop_reference.spice
CDET, CLOAD = 100e-15, 30e-15


def reference_loop(frequency):
    s = 2j * math.pi * frequency
    z_in = 1 / (1 / RIN + s * CDET)
    feedback = z_in / (z_in + 1 / (s * CF))
    z_load = 1 / (s * CLOAD + 1 / (1 / (s * CF) + z_in))
    z_out = 1 / (1 / RO + 1 / z_load)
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
        header=root / "tests" / "cases" / "loop_ideal_models.spice", cell="csa", drive=loop.DRIVE, vdd="3.3",
        ibias="300", ikrum="20", cdet=f"{CDET:g}", cload=f"{CLOAD:g}")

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
