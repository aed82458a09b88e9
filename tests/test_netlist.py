import re
import subprocess
import sys
import tomllib

import pytest

from meadow import design as designs
from meadow import netlist

from design_text import edited

INSTANCE = re.compile(r"^(X\S+)\s+(.*?)\s+(sky130_fd_pr__\S+)\s+(.*)$")


def instances(text):
    found = {}
    for line in text.splitlines():
        match = INSTANCE.match(line)
        if match:
            name, nodes, model, parameters = match.groups()
            values = dict(pair.split("=") for pair in parameters.split())
            found[name] = (model, nodes.split(), {key: float(value) for key, value in values.items()})
    return found


def test_every_device_is_rendered_with_its_sizes(root):
    design = designs.load(root / "designs" / "csa.toml")
    rendered = instances(netlist.render(design, "test"))

    expected = set()
    for device in design.devices.values():
        for name in device.instances():
            expected.add(name)
            model, nodes, values = rendered[name]
            assert model == device.model
            assert len(nodes) == 4
            assert values == {"w": device.w, "l": device.l, "nf": 1.0}
    for capacitor in design.capacitors.values():
        for name in capacitor.instances():
            expected.add(name)
            model, nodes, values = rendered[name]
            assert model == capacitor.model
            assert values == {"w": capacitor.w, "l": capacitor.l}
    assert set(rendered) == expected


def test_series_stack_is_chained(root):
    design = designs.load(root / "designs" / "csa.toml")
    rendered = instances(netlist.render(design, "test"))
    stack = design.devices["m3"].instances()
    assert len(stack) > 1
    assert rendered[stack[0]][1][0] == "in"
    assert rendered[stack[-1]][1][2] == "vdd"
    for upper, lower in zip(stack, stack[1:]):
        assert rendered[upper][1][2] == rendered[lower][1][0]


def test_ports_and_no_multiplier(root):
    design = designs.load(root / "designs" / "csa.toml")
    text = netlist.render(design, "test")
    assert ".subckt csa in out ibias ikrum vdd vss" in text
    assert not re.search(r"\bm\s*=", text)


def test_committed_netlist_is_current(root, monkeypatch):
    monkeypatch.chdir(root)
    design = designs.load("designs/csa.toml")
    command = "python3 -m meadow netlist designs/csa.toml -o cells/csa.spice"
    assert (root / "cells" / "csa.spice").read_text() == netlist.render(design, command)


def test_missing_design_stops_clearly(tmp_path):
    with pytest.raises(designs.DesignError, match="no such design file"):
        designs.load(tmp_path / "absent.toml")


def test_garbled_design_stops_clearly(tmp_path):
    path = tmp_path / "csa.toml"
    path.write_text("[design\ncell = csa\n")
    with pytest.raises(designs.DesignError, match="not valid TOML"):
        designs.load(path)


def test_missing_device_is_named(tmp_path, design_text):
    path = tmp_path / "csa.toml"
    path.write_text(design_text.replace("[device.m7]", "[device.m77]"))
    with pytest.raises(designs.DesignError, match="m7"):
        designs.load(path)


@pytest.fixture(params=["committed", "resized"])
def sized_text(request, design_text):
    if request.param == "committed":
        return design_text
    # M4 resized, and its old width moved to another device, as after a sizing pass
    return edited(edited(design_text, "device.m4", "w", "6.5"), "device.m6", "w", "5.0")


@pytest.mark.parametrize("key, value, message", [
    ("w", "\"wide\"", "must be a number"),
    ("w", "0.41", "outside"),
    ("l", "20.5", "outside"),
    ("fingers", "0", "whole number"),
    ("kind", "\"nokit\"", "kind"),
])
def test_bad_value_is_named(tmp_path, sized_text, key, value, message):
    path = tmp_path / "csa.toml"
    path.write_text(edited(sized_text, "device.m4", key, value))
    with pytest.raises(designs.DesignError, match=message) as error:
        designs.load(path)
    assert "m4" in str(error.value)


def test_value_edit_stays_in_its_table(sized_text):
    expected = tomllib.loads(sized_text)
    expected["device"]["m4"]["w"] = 7.0
    expected["device"]["m6"]["fingers"] = 3
    text = edited(edited(sized_text, "device.m4", "w", "7.0"), "device.m6", "fingers", "3")
    assert tomllib.loads(text) == expected


def test_value_edit_needs_its_table(design_text):
    with pytest.raises(AssertionError, match="no \\[device.m99\\] table"):
        edited(design_text, "device.m99", "w", "1.0")


def test_command_line_reports_a_bad_design(tmp_path, root):
    path = tmp_path / "csa.toml"
    path.write_text("not toml at all [")
    result = subprocess.run([sys.executable, "-m", "meadow", "netlist", str(path), "-o", str(tmp_path / "out.spice")],
                            cwd=root, capture_output=True, text=True)
    assert result.returncode == 2
    assert "not valid TOML" in result.stderr
    assert not (tmp_path / "out.spice").exists()
