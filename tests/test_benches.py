import re
import shutil
import subprocess

import pytest

from meadow import design as designs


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


# REFERENCE CURRENTS
SUFFIX = {"n": 1e-9, "u": 1e-6, "p": 1e-12}


def reference_currents(text):
    """The dc value of the ibias and ikrum sources of a deck, in nA."""
    found = {}
    for port in ("ibias", "ikrum"):
        match = re.search(rf"^i\w*\s+{port}\s+0\s+(?:dc\s+)?([0-9.]+)([npu])\b", text, re.M | re.I)
        if not match:
            raise ValueError(f"no dc source on {port}")
        found[port] = float(match[1]) * SUFFIX[match[2].lower()] * 1e9
    return found


def test_decks_feed_the_design_reference_currents(root):
    design = designs.load(root / "designs" / "csa.toml")
    for deck in sorted((root / "benches").glob("*.sp")):
        currents = reference_currents(deck.read_text())
        assert currents["ibias"] == pytest.approx(design.ibias_na), deck.name
        assert currents["ikrum"] == pytest.approx(design.ikrum_na), deck.name


@pytest.mark.parametrize("text", ["ib ibias 0 300n\n", "ik ikrum 0 20n\n", "ib ibias 0 3e-7\nik ikrum 0 20n\n"])
def test_a_deck_without_readable_references_fails(text):
    with pytest.raises(ValueError, match="no dc source"):
        reference_currents(text)


def test_reference_currents_are_read_in_nanoamperes():
    assert reference_currents("ib ibias 0 0.3u\nik ikrum 0 dc 20n pwl(0 0 1u 20n)\n") == pytest.approx(
        {"ibias": 300, "ikrum": 20})
