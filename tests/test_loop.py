import cmath
import math
import shutil
import subprocess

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


def test_phase_past_180_wraps():
    points = [(frequency, cmath.rect(1e6 / frequency, math.radians(250))) for frequency in sweep(1e3, 1e9)]
    margin, _ = loop.phase_margin(points)
    assert margin == pytest.approx(70, abs=0.01)


def test_no_crossing_fails():
    with pytest.raises(loop.LoopError, match="never crosses"):
        loop.phase_margin(one_pole(1e6, 1e3, sweep(1e3, 1e4)))


def test_open_loop_below_unity_fails():
    with pytest.raises(loop.LoopError, match="below unity"):
        loop.phase_margin(one_pole(0.5, 1e6, sweep(1e3, 1e9)))


def test_double_injection_against_hand_calculation(root, tmp_path):
    # T = gm (R1 || R2) = 10 with one pole at 1 / (2 pi (R1 || R2) C2)
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    shutil.copy(root / "tests" / "cases" / "loop_one_pole.sp", tmp_path / "deck.sp")
    subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, check=True, capture_output=True)
    points = []
    for line in (tmp_path / "loop.txt").read_text().splitlines():
        values = [float(word) for word in line.split()]
        gain = loop.middlebrook((complex(values[1], values[2]), complex(values[4], values[5])),
                                -complex(values[7], values[8]))
        points.append((values[0], gain))
    assert points[0][1] == pytest.approx(10, rel=1e-3)
    pole = 1 / (2 * math.pi * 10e3 * 1e-12)
    margin, crossing = loop.phase_margin(points)
    assert crossing == pytest.approx(pole * math.sqrt(99), rel=5e-3)
    assert margin == pytest.approx(180 - math.degrees(math.atan(math.sqrt(99))), abs=0.3)
