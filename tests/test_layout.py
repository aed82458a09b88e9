import ast
import dataclasses
import re
import os
import shutil
import subprocess
import sys
import types
from pathlib import Path

import pytest

from meadow import design as designs
from meadow import layout
from meadow import netlist
from meadow.layout import common, drawing, floorplans, placement, transistors
from meadow.layout.floorplans import csa

import drawn
from design_text import edited, replaced

ROOT = Path(__file__).resolve().parent.parent

INSTANCE = re.compile(r"^(X\S+)\s+(.*?)\s+(sky130_fd_pr__\S+)\s+(.*)$")
PLACE_MOS = re.compile(r"^place_mos (\S+) \{([^}]*)\} (nfet|pfet) (\S+) (\S+) (\d+) \S+ \S+$")
PLACE_MIM = re.compile(r"^place_mim (\S+) \{([^}]*)\} (\S+) (\S+) \S+ \S+$")
PIN = re.compile(r"^pin (\S+) (\d+) ")


def rendered(design):
    found = {}
    for line in netlist.render(design, "test").splitlines():
        if match := INSTANCE.match(line):
            name, nodes, model, parameters = match.groups()
            values = dict(pair.split("=") for pair in parameters.split())
            found[name] = (model, nodes.split(), float(values["w"]), float(values["l"]))
    return found


def placed(text):
    devices, dummies = {}, []
    for line in text.splitlines():
        if match := PLACE_MOS.match(line):
            name, cells, kind, w, l, nf = match.groups()
            cells = cells.split()
            model = f"sky130_fd_pr__{kind}_g5v0d10v5"
            if not cells:
                dummies.append((name, model, float(w), float(l), int(nf)))
                continue
            assert int(nf) == len(cells), name
            for cell in cells:
                assert cell not in devices, f"{cell} placed twice"
                devices[cell] = (model, float(w), float(l))
        elif match := PLACE_MIM.match(line):
            name, cells, w, l = match.groups()
            for cell in cells.split():
                assert cell not in devices, f"{cell} placed twice"
                devices[cell] = ("sky130_fd_pr__cap_mim_m3_1", float(w), float(l))
    return devices, dummies


def write(design, tmp_path):
    return layout.write_tcl(design, tmp_path / "csa.tcl", tmp_path / "csa.gds").read_text()


RESIZED = {"m1": {"fingers": 4, "l": 2.0}, "m2": {"fingers": 4, "l": 2.0}, "m4": {"fingers": 6, "w": 4.0},
           "m5": {"fingers": 10}, "m3": {"stack": 5, "l": 15.0}, "m13": {"w": 0.84}}


@pytest.fixture(params=["committed", "resized"])
def design(request, root):
    committed = designs.load(root / "designs" / "csa.toml")
    if request.param == "committed":
        return committed
    devices = dict(committed.devices)
    for name, sizes in RESIZED.items():
        devices[name] = dataclasses.replace(devices[name], **sizes)
    return dataclasses.replace(committed, devices=devices)


def test_every_schematic_instance_is_placed_once_with_its_size(design, tmp_path):
    devices, dummies = placed(write(design, tmp_path))
    schematic = rendered(design)

    assert set(devices) == set(schematic)
    for name, (model, w, l) in devices.items():
        assert (model, w, l) == (schematic[name][0], schematic[name][2], schematic[name][3]), name

    # dummies are extra and copy a real device
    sizes = {(model, w, l) for model, _, w, l in schematic.values()}
    assert dummies
    for name, model, w, l, nf in dummies:
        assert (model, w, l) in sizes and nf == 1, name


def dummy_of(item, template):
    return not item.instances and (item.kind, item.w, item.l, item.nf) == (template.kind, template.w, template.l, 1)


def test_input_pair_and_input_device_have_end_dummies(design, tmp_path):
    drawing = drawn.read_tcl(write(design, tmp_path))
    pair = {instance for name in ("m1", "m2") for instance in design.devices[name].instances()}
    inputs = set(design.devices["m4"].instances())
    found = set()
    for row in drawn.rows(drawing):
        # pair fingers in one unbroken run, a dummy at each end
        holding = [index for index, item in enumerate(row) if set(item.instances) & pair]
        if holding:
            first, last = holding[0], holding[-1]
            assert holding == list(range(first, last + 1)), [item.name for item in row]
            assert 0 < first and last < len(row) - 1, [item.name for item in row]
            assert dummy_of(row[first - 1], row[first]) and dummy_of(row[last + 1], row[last]), row[first].name
            for item in row[first:last + 1]:
                assert set(item.instances) <= pair, item.name
                found |= set(item.instances)

        for index, item in enumerate(row):
            if set(item.instances) & inputs:
                assert set(item.instances) <= inputs, item.name
                assert 0 < index < len(row) - 1, item.name
                assert dummy_of(row[index - 1], item) and dummy_of(row[index + 1], item), item.name
                found |= set(item.instances)
    assert found == pair | inputs


def fingers_of(drawing, design):
    return [drawn.fingers(drawing, design.devices[name].instances()) for name in ("m1", "m2")]


def test_pair_is_a_common_centroid_array(design, tmp_path):
    first, second = fingers_of(drawn.read_tcl(write(design, tmp_path)), design)
    assert (len(first), len(second)) == (len(design.devices["m1"].instances()), len(design.devices["m2"].instances()))
    assert drawn.centroid_problems(first, second) == []


def test_pair_placed_side_by_side_is_caught(design, tmp_path, monkeypatch):
    def side_by_side(first, second):
        # Deliberate test bug: the pair's fingers drawn as A A B B.
        return first + second

    monkeypatch.setattr(placement, "interleave", side_by_side)
    first, second = fingers_of(drawn.read_tcl(write(design, tmp_path)), design)
    problems = drawn.centroid_problems(first, second)
    assert any("not interleaved" in problem for problem in problems), problems
    assert any("centroids differ" in problem for problem in problems), problems


def test_pair_row_that_overflows_is_refused(design, tmp_path, monkeypatch):
    pack = placement.pack
    # every element on a row of its own, as if the pair and its tail sink were far too long for one row
    monkeypatch.setattr(placement, "unbroken", lambda elements, kind, group, length: pack(elements, kind, group, 1, []))
    with pytest.raises(layout.LayoutError, match="the pair and its tail sink take 2 rows"):
        write(design, tmp_path)


def arrangement(pattern, shift=(0, 0)):
    """Gate centres of a pattern such as "ABBA/BAAB", one row per part, 1 um pitch, B moved by shift."""
    first, second = [], []
    for number, row in enumerate(pattern.split("/")):
        for index, label in enumerate(row):
            if label == "A":
                first.append((index * 1000, number * 1000))
            else:
                second.append((index * 1000 + shift[0], number * 1000 + shift[1]))
    return first, second


@pytest.mark.parametrize("pattern, shift, faults", [
    ("ABBA", (0, 0), []),
    ("BAAB", (0, 0), []),
    ("ABBA/BAAB", (0, 0), []),
    ("AB/BA", (0, 0), []),
    ("ABBA", (drawn.GRID, 0), []),
    ("ABBA", (0, -drawn.GRID), []),
    ("ABBA", (drawn.GRID + 1, 0), ["centroids differ"]),
    ("ABBA", (0, -drawn.GRID - 1), ["centroids differ"]),
    ("AABB", (0, 0), ["centroids differ", "not interleaved"]),
    ("BBAA", (0, 0), ["centroids differ", "not interleaved"]),
    ("ABAB", (0, 0), ["centroids differ"]),
    ("AB/AB", (0, 0), ["centroids differ"]),
    ("AA/BB", (0, 0), ["centroids differ", "not interleaved"]),
])
def test_centroid_check(pattern, shift, faults):
    problems = drawn.centroid_problems(*arrangement(pattern, shift))
    assert len(problems) == len(faults), problems
    for problem, fault in zip(problems, faults):
        assert fault in problem


def test_centroid_check_needs_both_devices():
    assert drawn.centroid_problems([(0, 0)], []) == ["a device of the pair has no fingers drawn"]
    assert drawn.centroid_problems([], [(0, 0)]) == ["a device of the pair has no fingers drawn"]


def test_layout_follows_changed_sizes(design, tmp_path):
    devices = dict(design.devices)
    devices["m4"] = dataclasses.replace(devices["m4"], fingers=6, w=4.0)
    devices["m3"] = dataclasses.replace(devices["m3"], stack=5, l=15.0)
    capacitors = dict(design.capacitors)
    capacitors["cf"] = dataclasses.replace(capacitors["cf"], w=3.0, l=2.5)
    changed = dataclasses.replace(design, devices=devices, capacitors=capacitors)

    devices, _ = placed(write(changed, tmp_path))
    schematic = rendered(changed)
    assert set(devices) == set(schematic)
    assert devices["Xm4_6"] == ("sky130_fd_pr__nfet_g5v0d10v5", 4.0, 1.0)
    assert devices["Xm3_5"] == ("sky130_fd_pr__pfet_g5v0d10v5", 0.42, 15.0)
    assert devices["Xcf"] == ("sky130_fd_pr__cap_mim_m3_1", 3.0, 2.5)


def test_ports_are_labelled_in_schematic_order(design, tmp_path):
    text = write(design, tmp_path)
    pins = [(match[1], int(match[2])) for line in text.splitlines() if (match := PIN.match(line))]
    ports = re.search(r"^\.subckt \S+ (.*)$", netlist.render(design, "test"), re.M)[1].split()
    assert pins == [(net, number) for number, net in enumerate(ports, 1)]
    assert f"cellname create {design.cell}" in text


def test_every_pin_is_on_its_own_net(design, tmp_path):
    plan = layout.layout_plan(design)
    drawing = drawn.read_tcl(layout.tcl(plan, tmp_path / "csa.gds"))
    assert [net for net, *_ in drawing.pins] == plan.ports
    assert drawn.port_problems(drawing, plan) == []


def test_swapped_bias_labels_are_caught(design, tmp_path, monkeypatch):
    original = drawing.pins

    def swapped(plan):
        # Deliberate test bug: the ibias and ikrum labels on each other's wiring.
        found = original(plan)
        names = {"ibias": "ikrum", "ikrum": "ibias"}
        return [(names.get(net, net), *rest) for net, *rest in found]

    plan = layout.layout_plan(design)
    monkeypatch.setattr(drawing, "pins", swapped)
    problems = drawn.port_problems(drawn.read_tcl(layout.tcl(plan, tmp_path / "csa.gds")), plan)
    assert any(problem.startswith("pin ibias is on wiring of ikrum") for problem in problems), problems
    assert any(problem.startswith("pin ikrum is on wiring of ibias") for problem in problems), problems


def test_pin_off_its_wiring_is_caught(design, tmp_path):
    plan = layout.layout_plan(design)
    drawing = drawn.read_tcl(layout.tcl(plan, tmp_path / "csa.gds"))
    net, number, layer, (x0, y0, x1, y1) = drawing.pins[0]
    drawing.pins[0] = (net, number, layer, (x0, y1 + 100000, x1, y1 + 100100))
    assert drawn.port_problems(drawing, plan) == [f"pin {net} touches no {layer} wiring"]


def test_missing_pins_are_caught(design, tmp_path):
    plan = layout.layout_plan(design)
    drawing = drawn.read_tcl(layout.tcl(plan, tmp_path / "csa.gds"))
    drawing.pins = []
    assert drawn.port_problems(drawing, plan) == [f"port {net} has no pin" for net in plan.ports]


def test_garbled_drawing_line_is_refused():
    with pytest.raises(AssertionError, match="unparsed drawing line"):
        drawn.read_tcl("place_mos m1_0 {Xm1_1} nfet 0.420\n")


def guard_problems(design, text):
    drawing = drawn.read_tcl(text)
    rings = drawn.rings(drawing)
    if not rings:
        return ["no closed p+ tap ring is drawn"]
    nets = drawn.Nets(drawing.rects)
    pins = {net: (layer, box) for net, _, layer, box in drawing.pins}
    inputs = {name for name, (_, nodes, _, _) in rendered(design).items() if "in" in nodes}
    guarded = [(item.name, item.body()) for item in drawing.holding(inputs)]
    guarded += [("in wiring", box) for _, box in nets.shapes(nets.under(*pins["in"]))]
    guarded.append(("in pin", pins["in"][1]))
    supply = nets.under(*pins["vss"])

    problems = []
    for inner, sides in rings:
        outside = [name for name, box in guarded if not drawn.inside(box, inner)]
        loose = [side for side in sides if not nets.under("m1", side) & supply]
        if not outside and not loose:
            return []
        problems.append(f"ring {inner}: outside it {sorted(set(outside))}, {len(loose)} sides not on vss")
    return problems


def test_guard_ring_encloses_the_input_node(design, tmp_path):
    assert guard_problems(design, write(design, tmp_path)) == []


def test_missing_guard_ring_is_caught(design, tmp_path, monkeypatch):
    original = drawing.shapes

    def without_sides(plan):
        # Deliberate test bug: the guard ring's two upright tap strips are left out.
        found = original(plan)
        return [shape for shape in found if not (shape[0] == "mvpsd" and shape[4] - shape[2] > shape[3] - shape[1])]

    monkeypatch.setattr(drawing, "shapes", without_sides)
    assert guard_problems(design, write(design, tmp_path)) == ["no closed p+ tap ring is drawn"]


def test_ring_that_misses_the_input_node_is_caught(design, tmp_path, monkeypatch):
    original = layout.Plan.ring

    def shrunk(plan):
        # Deliberate test bug: the guard ring drawn round the bottom rows only.
        x0, y0, x1, y1 = original(plan)
        return x0, y0, x1, (y0 + y1) // 2

    monkeypatch.setattr(layout.Plan, "ring", shrunk)
    problems = guard_problems(design, write(design, tmp_path))
    assert len(problems) == 1 and "in pin" in problems[0], problems


def wire(plan, net):
    """Drawn length of a net's tracks and spine in nm; a net on one track has no spine."""
    tracks = [track for track in plan.tracks.values() if track.net == net and not plan.bare(track)]
    if net not in plan.trunk_x:
        return sum(max(track.xs) - min(track.xs) for track in tracks)
    spine = plan.trunk_x[net]
    low, high = plan.span(net)
    return high - low + sum(max(track.xs + [spine]) - min(track.xs + [spine]) for track in tracks)


def local(plan, net):
    channels = {track.channel for track in plan.tracks.values() if track.net == net}
    if net in plan.trunked:
        return False
    return len(channels) == 1 or (net in plan.trunk_x and plan.trunk_x[net] > plan.bus)


def test_signal_nets_stay_local(design):
    plan = layout.layout_plan(design)
    assert {"fold", "out", "in", "tail"} <= set(plan.signals)
    for net in plan.signals:
        assert local(plan, net), net
        # tracks and spine together, in nm; the left bus alone was longer than this
        assert wire(plan, net) < 60000, net


def test_tail_is_one_short_track(design):
    # The first cut ran the tail up the left bus to M13 (about 18 fF, 10% undershoot after extraction).
    plan = layout.layout_plan(design)
    tracks = [track for track in plan.tracks.values() if track.net == "tail"]
    assert len(tracks) == 1 and "tail" not in plan.trunk_x
    row = next(row for row in plan.rows if any(element.name.startswith("m13") for element in row.elements))
    assert {element.name.split("_")[0] for element in row.elements} >= {"m1", "m2", "m13"}
    # the track stays over the devices that it joins
    joined = [element for element in row.elements if "tail" in getattr(element, "nodes", ())]
    left = min(element.x - element.width // 2 for element in joined)
    right = max(element.x + element.width // 2 for element in joined)
    assert left <= min(tracks[0].xs) and max(tracks[0].xs) <= right


def test_tail_on_the_left_bus_is_caught(design, monkeypatch):
    # Deliberate test bug: the pair's tail left off the signal nets and moved to the left bus.
    plan = layout.layout_plan(design)
    plan.trunked = sorted(set(plan.trunked) | {"tail"})
    assert not local(plan, "tail")


def test_fold_devices_share_one_column(design):
    plan = layout.layout_plan(design)
    column = plan.trunk_x["fold"]
    mos = [element for row in plan.rows for element in row.elements if isinstance(element, transistors.Mos)]

    expected = design.devices["m5"].instances()
    sources = [element for element in mos if set(element.instances) & set(expected)]
    assert sorted(instance for element in sources for instance in element.instances) == sorted(expected)
    for element in sources:
        strips = [element.strip_x(index) for index, net in enumerate(element.nodes) if net == "fold"]
        assert strips == [column] and "vdd" in element.nodes, element.name

    inputs = [element for element in mos if set(element.instances) & set(design.devices["m4"].instances())]
    assert column in [element.strip_x(index) for element in inputs for index, net in enumerate(element.nodes) if net == "fold"]


def test_spines_keep_clear_of_other_wiring(design):
    plan = layout.layout_plan(design)
    drops = plan.drops()
    for net, x in plan.trunk_x.items():
        if net in plan.trunked:
            continue
        low, high = plan.span(net)
        for terminal, y, track in drops:
            if terminal.net == net or max(y, track.y) < low - 400 or min(y, track.y) > high + 400:
                continue
            assert abs(terminal.x - x) >= common.SPINE_CLEAR, (net, terminal.net)
        for row in plan.rows:
            if not low < row.y < high:
                continue
            for element in row.elements:
                own = {terminal.x for terminal in element.terminals() if terminal.net == net}
                left = element.x - element.offset - element.width // 2
                right = element.x - element.offset + element.width // 2
                assert not left < x < right or x in own, (net, element.name)


def test_supply_strips_and_dummies_go_straight_to_the_tap(design):
    plan = layout.layout_plan(design)
    mos = [(row, element) for row in plan.rows for element in row.elements if isinstance(element, transistors.Mos)]
    pair = {instance for name in ("m1", "m2") for instance in design.devices[name].instances()}
    pair_rows = {id(row) for row, element in mos if set(element.instances) & pair}
    inputs = [element for _, element in mos if set(element.instances) & set(design.devices["m4"].instances())]
    dummies = [element for _, element in mos if not element.instances]
    assert len(dummies) == 2 * len(pair_rows) + 2 * len(inputs)
    for _, row, element, terminal in plan.wired:
        if row.tapped and isinstance(element, transistors.Mos):
            assert terminal.net != common.SUPPLIES[row.kind] or terminal.via != "strip", element.name
            assert element.instances, element.name


def test_pair_input_strips_face_the_centre(design):
    plan = layout.layout_plan(design)
    pair = {instance for name in ("m1", "m2") for instance in design.devices[name].instances()}
    inputs = set(design.devices["m1"].instances())
    array = [element for row in plan.rows for element in row.elements
             if isinstance(element, transistors.Mos) and set(element.instances) & pair]
    middle = (min(element.x for element in array) + max(element.x for element in array)) / 2
    for element in array:
        if set(element.instances) & inputs:
            strip = element.strip_x(element.nodes.index("in"))
            assert abs(strip - middle) < abs(element.x - middle), element.name


def test_changed_sizes_keep_the_signal_nets_local(design):
    devices = dict(design.devices)
    devices["m4"] = dataclasses.replace(devices["m4"], fingers=6, w=4.0)
    devices["m5"] = dataclasses.replace(devices["m5"], fingers=11)
    devices["m3"] = dataclasses.replace(devices["m3"], stack=5, l=15.0)
    capacitors = dict(design.capacitors)
    capacitors["cf"] = dataclasses.replace(capacitors["cf"], fingers=2)
    plan = layout.layout_plan(dataclasses.replace(design, devices=devices, capacitors=capacitors))
    for net in plan.signals:
        assert local(plan, net), net


def test_no_design_is_refused(tmp_path):
    with pytest.raises(layout.LayoutError, match="expected a loaded design"):
        layout.write_tcl(None, tmp_path / "csa.tcl", tmp_path / "csa.gds")
    assert not (tmp_path / "csa.tcl").exists()


def test_design_without_a_device_is_refused(design, tmp_path):
    devices = {name: device for name, device in design.devices.items() if name != "m7"}
    with pytest.raises(layout.LayoutError, match="does not render"):
        layout.write_tcl(dataclasses.replace(design, devices=devices), tmp_path / "csa.tcl", tmp_path / "csa.gds")
    assert not (tmp_path / "csa.tcl").exists()


def test_off_grid_size_is_refused(design, tmp_path):
    devices = dict(design.devices)
    devices["m9"] = dataclasses.replace(devices["m9"], l=1.005)
    with pytest.raises(layout.LayoutError, match="m9 l = 1.005 um is not on the 10 nm grid"):
        layout.write_tcl(dataclasses.replace(design, devices=devices), tmp_path / "csa.tcl", tmp_path / "csa.gds")


def test_bulk_other_than_the_supply_is_refused(design, tmp_path):
    devices = dict(design.devices)
    devices["m1"] = dataclasses.replace(devices["m1"], kind="pfet")
    with pytest.raises(layout.LayoutError, match="bulk must be vdd"):
        layout.write_tcl(dataclasses.replace(design, devices=devices), tmp_path / "csa.tcl", tmp_path / "csa.gds")


def test_loaded_design_that_layout_cannot_draw_is_refused(tmp_path, design_text):
    path = tmp_path / "csa.toml"
    # both pair devices, since load refuses a pair of two kinds
    path.write_text(edited(edited(design_text, "device.m1", "kind", "\"pfet\""), "device.m2", "kind", "\"pfet\""))
    loaded = designs.load(path)
    with pytest.raises(layout.LayoutError, match="device m1: bulk must be vdd"):
        layout.write_tcl(loaded, tmp_path / "csa.tcl", tmp_path / "csa.gds")
    assert not (tmp_path / "csa.tcl").exists()


# LAYOUT ROLES
def test_committed_design_names_its_roles(root):
    roles = designs.load(root / "designs" / "csa.toml").layout
    assert roles == designs.Layout("csa", {"guarded": "in", "output": "out"}, {"input": ("m4",), "pair": ("m1", "m2")})


def without_layout(text):
    return text[:text.index("\n# LAYOUT")] + "\n"


BAD_ROLES = {
    "no floorplan": (lambda text: replaced(text, "layout", "floorplan", ""), "[layout] 'floorplan' is missing"),
    "floorplan not a name": (lambda text: edited(text, "layout", "floorplan", '"csa one"'),
                             "[layout] 'floorplan' must be a plain name, not 'csa one'"),
    "unknown key": (lambda text: edited(text, "layout", "flooplan", '"csa"'), "[layout] has unknown keys ['flooplan']"),
    "unknown pair device": (lambda text: edited(text, "layout.devices", "pair", '["m1", "m15"]'),
                            "[layout.devices] 'pair' names m15, not a transistor of the design"),
    "capacitor as input": (lambda text: edited(text, "layout.devices", "input", '"cf"'),
                           "[layout.devices] 'input' names cf, not a transistor of the design"),
    "pair twice one device": (lambda text: edited(text, "layout.devices", "pair", '["m1", "m1"]'),
                              "[layout.devices] 'pair' names a device twice"),
    "net as a list": (lambda text: edited(text, "layout.nets", "output", '["out"]'),
                      "[layout.nets] 'output' must name one net, not ['out']"),
    "nets as a string": (lambda text: without_layout(text) + '[layout]\nfloorplan = "csa"\nnets = "in"\n',
                         "[layout] 'nets' must be the table [layout.nets], not 'in'"),
}


@pytest.mark.parametrize("case", BAD_ROLES)
def test_bad_layout_table_is_refused_on_loading(case, tmp_path, design_text):
    change, message = BAD_ROLES[case]
    path = tmp_path / "csa.toml"
    path.write_text(change(design_text))
    with pytest.raises(designs.DesignError, match=re.escape(f"{path}: {message}")):
        designs.load(path)


UNDRAWABLE_ROLES = {
    "missing net": (lambda text: replaced(text, "layout.nets", "output", ""),
                    "[layout.nets] lacks output, which the csa floorplan reads"),
    "missing device": (lambda text: replaced(text, "layout.devices", "pair", ""),
                       "[layout.devices] lacks pair, which the csa floorplan reads"),
    "unknown role": (lambda text: edited(text, "layout.nets", "shielded", '"in"'),
                     "[layout.nets] has roles ['shielded'] that the csa floorplan does not read"),
    "unknown net": (lambda text: edited(text, "layout.nets", "guarded", '"inn"'),
                    "[layout.nets] 'guarded' = 'inn' is not a net of the netlist"),
    "device for a net": (lambda text: edited(text, "layout.nets", "output", '"m4"'),
                         "[layout.nets] 'output' = 'm4' is not a net of the netlist"),
    "two input devices": (lambda text: edited(text, "layout.devices", "input", '["m4", "m9"]'),
                          "[layout.devices] 'input' names 2 devices, and the csa floorplan takes 1"),
    "pair of one": (lambda text: edited(text, "layout.devices", "pair", '["m1"]'),
                    "[layout.devices] 'pair' names 1 devices, and the csa floorplan takes 2"),
    "unknown floorplan": (lambda text: edited(text, "layout", "floorplan", '"nofloor"'),
                          "no floorplan named 'nofloor' (known: csa)"),
    "no layout table": (without_layout, "the design has no [layout] table, so it cannot be drawn"),
}


@pytest.mark.parametrize("case", UNDRAWABLE_ROLES)
def test_roles_that_the_floorplan_cannot_use_are_refused(case, tmp_path, design_text):
    change, message = UNDRAWABLE_ROLES[case]
    path = tmp_path / "csa.toml"
    path.write_text(change(design_text))
    loaded = designs.load(path)
    with pytest.raises(layout.LayoutError, match=re.escape(message)):
        layout.write_tcl(loaded, tmp_path / "csa.tcl", tmp_path / "csa.gds")
    assert not (tmp_path / "csa.tcl").exists()


def test_role_device_missing_from_an_edited_design_is_refused(design):
    roles = dataclasses.replace(design.layout, devices={**design.layout.devices, "input": ("m15",)})
    with pytest.raises(layout.LayoutError, match="'input' names m15, a device that the design does not have"):
        layout.layout_plan(dataclasses.replace(design, layout=roles))


def test_floorplan_is_the_one_that_the_design_names(design, monkeypatch):
    calls = []

    def recorded(*arguments):
        calls.append(arguments[0].layout.floorplan)
        return csa.floorplan(*arguments)

    stand_in = types.SimpleNamespace(NETS=csa.NETS, DEVICES=csa.DEVICES, floorplan=recorded)
    monkeypatch.setattr(floorplans, "NAMES", [*floorplans.NAMES, "probe"])
    monkeypatch.setitem(sys.modules, "meadow.layout.floorplans.probe", stand_in)
    roles = dataclasses.replace(design.layout, floorplan="probe")
    plan = layout.layout_plan(dataclasses.replace(design, layout=roles))
    assert calls == ["probe"]
    assert [element.name for row in plan.rows for element in row.elements] == \
        [element.name for row in layout.layout_plan(design).rows for element in row.elements]


def test_layout_code_names_neither_in_nor_out(root):
    # The roles reach the floorplan through the design only. Device names are left out of the search,
    # because m1, m2 and m4 are also metal layers.
    names = {"in", "out"}
    found = []
    for path in sorted((root / "meadow" / "layout").rglob("*.py")):
        for node in ast.walk(ast.parse(path.read_text())):
            if isinstance(node, ast.Constant) and node.value in names:
                found.append(f"{path.relative_to(root)}:{node.lineno} {node.value!r}")
    assert found == []


def test_deck_does_not_follow_the_hash_seed(tmp_path, root):
    # Seeds 1 and 2 gave the trunks in different orders when they came from a set of names.
    decks = []
    for seed in ("1", "2"):
        tcl = tmp_path / f"seed_{seed}.tcl"
        result = subprocess.run([sys.executable, "-m", "meadow", "layout", "designs/csa.toml", "--tcl-only", "--tcl", str(tcl),
                                 "--gds", str(tmp_path / "csa.gds")], cwd=root, env=dict(os.environ, PYTHONHASHSEED=seed),
                                capture_output=True, text=True)
        assert result.returncode == 0, result.stderr
        decks.append(tcl.read_text())
    assert decks[0] == decks[1]


# MAGIC
@pytest.fixture(scope="module")
def magic_layout(tmp_path_factory):
    assert shutil.which("magic"), "magic must be on PATH for the layout tests"
    design = designs.load(ROOT / "designs" / "csa.toml")
    folder = tmp_path_factory.mktemp("magic")
    tcl = layout.write_tcl(design, folder / "layout" / "csa.tcl", folder / "gds" / "csa.gds")
    gds = layout.run_magic(tcl)
    return design, folder, tcl, gds


def rerun(tcl, folder, change):
    """Magic on a changed copy of the deck, writing into its own folder."""
    text = tcl.read_text()
    changed = change(text)
    assert changed != text
    folder.mkdir()
    gds = folder / "csa.gds"
    copy = folder / "csa.tcl"
    copy.write_text(re.sub(r"^set gds_path \{.*\}$", f"set gds_path {{{gds}}}", changed, flags=re.M))
    return copy, layout.run_magic(copy)


# Generated layers such as the HV marker and the implants reach a little past a device body.
MARGIN = 1000


def gds_problems(design, text, gds):
    drawing = drawn.read_tcl(text)
    cells = drawn.read_gds(gds)
    tops = drawn.top_cells(cells)
    if tops != [design.cell]:
        return [f"top cells {tops}, expected [{design.cell}]"]
    problems = []

    # LABELS
    texts = cells[design.cell].texts
    for net, _, layer, box in drawing.pins:
        found = [(gds_layer, x, y) for gds_layer, _, x, y, label in texts if label == net]
        if len(found) != 1 or found[0][0] != drawn.GDS_LAYERS[layer] or not drawn.contains(box, *found[0][1:]):
            problems.append(f"label {net}: {found} in the GDS, expected one on {layer} inside {box}")
    extra = sorted({label for *_, label in texts} - {net for net, *_ in drawing.pins})
    if extra:
        problems.append(f"labels that are not ports: {extra}")

    # EXTENT
    expected = drawn.extent([box for _, box in drawing.rects] + [item.body() for item in drawing.placed])
    found = drawn.extent([box for _, _, box in drawn.flat_boxes(cells, design.cell)])
    low = [expected[index] - found[index] for index in (0, 1)]
    high = [found[index] - expected[index] for index in (2, 3)]
    if not all(0 <= margin <= MARGIN for margin in low + high):
        problems.append(f"extent {found}, expected {expected} within {MARGIN} nm")
    return problems


def test_magic_writes_the_gds(magic_layout):
    design, folder, tcl, gds = magic_layout
    assert gds == (folder / "gds" / "csa.gds").resolve()
    assert layout.FINISHED in (folder / "layout" / "csa.log").read_text()
    assert gds_problems(design, tcl.read_text(), gds) == []


def design_ports(design):
    return re.search(r"^\.subckt \S+ (.*)$", netlist.render(design, "test"), re.M)[1].split()


def test_gds_without_labels_is_caught(magic_layout):
    design, folder, tcl, _ = magic_layout

    def unlabelled(text):
        # Deliberate test bug: the ports section left out of the deck.
        return "\n".join(line for line in text.splitlines() if not line.startswith("pin "))

    _, gds = rerun(tcl, folder / "unlabelled", unlabelled)
    problems = gds_problems(design, tcl.read_text(), gds)
    assert len(problems) == len(design_ports(design)), problems
    assert all(problem.startswith("label ") for problem in problems), problems


def test_generator_draws_what_the_layout_assumes(magic_layout):
    design, _, tcl, gds = magic_layout
    problems = drawn.geometry_problems(drawn.read_tcl(tcl.read_text()), drawn.read_gds(gds), design.cell)
    assert problems == []


def test_geometry_check_needs_placed_transistors(magic_layout):
    design, _, _, gds = magic_layout
    assert drawn.geometry_problems(drawn.read_tcl(""), drawn.read_gds(gds), design.cell) == ["no transistor is placed"]


def test_generator_with_a_bottom_gate_contact_is_caught(magic_layout):
    design, folder, tcl, _ = magic_layout

    def bottom_contact(text):
        # Deliberate test bug: the generator asked for a bottom gate contact as well.
        return text.replace("guard 0 botc 0", "guard 0 botc 1")

    copy, gds = rerun(tcl, folder / "botc", bottom_contact)
    problems = drawn.geometry_problems(drawn.read_tcl(copy.read_text()), drawn.read_gds(gds), design.cell)
    mos = drawn.read_tcl(copy.read_text()).mos()
    assert {problem.split(":")[0] for problem in problems} == {item.name for item in mos}


def test_pair_is_a_common_centroid_array_in_the_gds(magic_layout):
    design, _, tcl, gds = magic_layout
    drawing, cells = drawn.read_tcl(tcl.read_text()), drawn.read_gds(gds)
    first, second = (drawn.gds_fingers(drawing, cells, design.cell, design.devices[name].instances()) for name in ("m1", "m2"))
    assert (len(first), len(second)) == (len(design.devices["m1"].instances()), len(design.devices["m2"].instances()))
    assert drawn.centroid_problems(first, second) == []


def test_broken_gds_is_refused(tmp_path, magic_layout):
    _, _, _, gds = magic_layout
    data = gds.read_bytes()
    cut = tmp_path / "cut.gds"
    cut.write_bytes(data[:-2])
    with pytest.raises(AssertionError, match="truncated record"):
        drawn.read_gds(cut)
    cut.write_bytes(data[:-4])
    with pytest.raises(AssertionError, match="no end of library record"):
        drawn.read_gds(cut)
    cut.write_bytes(data[:-4] + bytes(4) + data[-4:])
    with pytest.raises(AssertionError, match="bad record length"):
        drawn.read_gds(cut)
    with pytest.raises(FileNotFoundError):
        drawn.read_gds(tmp_path / "absent.gds")


def test_magic_failure_is_reported(tmp_path):
    assert shutil.which("magic"), "magic must be on PATH for the layout tests"
    tcl = tmp_path / "broken.tcl"
    tcl.write_text(f"set gds_path {{{tmp_path / 'broken.gds'}}}\nno_such_command\nquit -noprompt\n")
    with pytest.raises(layout.LayoutError, match="magic did not write"):
        layout.run_magic(tcl)
