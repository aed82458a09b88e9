import re
import shutil
import subprocess

import pytest


def integral_lines(root):
    text = (root / "benches" / "noise.sp").read_text()
    match = re.search(r"^let frequencies.*?^let impedance_area[^\n]*\n", text, re.M | re.S)
    assert match, "the impedance integral is missing from benches/noise.sp"
    return match.group(0)


def test_impedance_integral_against_hand_calculation(root, tmp_path):
    # For R parallel to C the integral of |Z|^2 over all frequencies is R / (4 C)
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck = (root / "tests" / "cases" / "rc_noise.sp").read_text().replace("{integral}", integral_lines(root))
    (tmp_path / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    match = re.search(r"^impedance_area = ([-+0-9.eE]+)", result.stdout, re.M)
    assert match, result.stdout + result.stderr
    assert float(match.group(1)) == pytest.approx(1e3 / (4 * 1e-9), rel=0.01)


def test_no_deck_names_a_device(root):
    for deck in sorted((root / "benches").glob("*.sp")):
        text = deck.read_text()
        assert not re.search(r"@m\.|xdut\.x|@x", text, re.I), deck.name


def test_every_deck_has_a_title_line(root):
    for deck in sorted((root / "benches").glob("*.sp")):
        first = deck.read_text().splitlines()[0]
        assert first.strip() and not first.startswith(("*", ".")), deck.name
