import dataclasses
import re
import shutil
import subprocess

import pytest

from meadow import budget
from meadow import design as designs


def test_hand_count_by_units(root):
    # the total is held against ngspice's op of the design and of a resized copy in test_predict.py
    design = designs.load(root / "designs" / "csa.toml")
    parts = budget.branches(design)
    assert parts["m5"] == pytest.approx(design.devices["m5"].fingers * design.ibias_na * 1e-9)
    assert parts["m12"] == pytest.approx(design.ibias_na * 1e-9 / design.devices["m12"].stack)
    assert parts["m3"] == pytest.approx(design.ikrum_na * 1e-9 / 2)


def test_unequal_units_are_refused(root):
    # load refuses this design, so the unequal mirror is built from the loaded one
    design = designs.load(root / "designs" / "csa.toml")
    devices = dict(design.devices, m5=dataclasses.replace(design.devices["m5"], l=16.0))
    with pytest.raises(designs.DesignError, match="m5 does not mirror mpb by equal units"):
        budget.supply_current(dataclasses.replace(design, devices=devices))


def test_benches_use_the_design_references(root):
    design = designs.load(root / "designs" / "csa.toml")
    for deck in sorted((root / "benches").glob("*.sp")):
        text = deck.read_text()
        assert re.search(rf"^ib ibias 0 (dc )?{design.ibias_na:g}n\b", text, re.M), deck.name
        assert re.search(rf"^ik ikrum 0 (dc )?{design.ikrum_na:g}n\b", text, re.M), deck.name


def test_supply_current_agrees_with_the_op_bench(root):
    # The hand count leaves out the mirrors' channel-length modulation, so a few
    # percent apart is expected; a factor of 2 or a missed branch is not.
    assert shutil.which("signoff"), "signoff is not on PATH"
    result = subprocess.run(["signoff", "sim", "signoff/csa.toml", "op", "--corner", "tt", "--schematic"],
                            cwd=root, capture_output=True, text=True)
    match = re.search(r"^op tt: .*\bidd_ua=([-+0-9.eE]+)", result.stdout, re.M)
    assert match, result.stdout + result.stderr
    simulated = float(match.group(1)) * 1e-6
    expected = budget.supply_current(designs.load(root / "designs" / "csa.toml"))
    assert abs(expected - simulated) / simulated < 0.05
