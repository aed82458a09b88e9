import dataclasses
import re
import shutil

import pytest

from meadow import design as designs
from meadow import layout
from meadow import netlist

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


@pytest.fixture
def design(root):
    return designs.load(root / "designs" / "csa.toml")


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


def test_input_pair_and_input_device_have_end_dummies(design, tmp_path):
    text = write(design, tmp_path)
    names = [match[1] for line in text.splitlines() if (match := PLACE_MOS.match(line))]
    for device in ("m1", "m2", "m4"):
        assert any(name.startswith(device) and "dummy" in name for name in names), device
    first, last = names.index("m1_dummy_left"), names.index("m2_dummy_right")
    assert {name.split("_")[0] for name in names[first + 1:last]} == {"m1", "m2"}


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


def test_guard_ring_encloses_the_input_node(design):
    plan = layout.layout_plan(design)
    x0, y0, x1, y1 = plan.ring()
    for row in plan.rows:
        touches = any(terminal.net == "in" for element in row.elements for terminal in element.terminals())
        inside = y0 < row.y - row.below and row.y + row.above < y1 and x0 < row.x0 and row.x1 < x1
        assert inside == (row.group == "ring"), row.elements[0].name
        if touches:
            assert inside, row.elements[0].name
    in_tracks = [track for track in plan.tracks.values() if track.net == "in"]
    assert in_tracks and all(y0 < track.y < y1 for track in in_tracks)


def wire(plan, net):
    spine = plan.trunk_x[net]
    low, high = plan.span(net)
    tracks = [track for track in plan.tracks.values() if track.net == net and not plan.bare(track)]
    return high - low + sum(max(track.xs + [spine]) - min(track.xs + [spine]) for track in tracks)


def test_signal_nets_stay_local(design):
    plan = layout.layout_plan(design)
    assert set(plan.signals) == {"fold", "out", "in"}
    for net in plan.signals:
        assert net in plan.trunk_x and net not in plan.trunked, net
        assert plan.trunk_x[net] > plan.bus, net
        # tracks and spine together, in nm; the left bus alone was longer than this
        assert wire(plan, net) < 60000, net


def test_fold_devices_share_one_column(design):
    plan = layout.layout_plan(design)
    column = plan.trunk_x["fold"]
    sources = [element for row in plan.rows for element in row.elements if element.name.startswith("m5_")]
    assert len(sources) == 6
    for element in sources:
        assert element.nodes == ["vdd", "fold", "vdd"] and element.strip_x(1) == column, element.name
    m4 = next(element for row in plan.rows for element in row.elements if element.name == "m4_0")
    assert column in [m4.strip_x(index) for index, net in enumerate(m4.nodes) if net == "fold"]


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
            assert abs(terminal.x - x) >= layout.SPINE_CLEAR, (net, terminal.net)
        for row in plan.rows:
            if not low < row.y < high:
                continue
            for element in row.elements:
                own = {terminal.x for terminal in element.terminals() if terminal.net == net}
                left = element.x - element.offset - element.width // 2
                right = element.x - element.offset + element.width // 2
                assert not left < x < right or x in own, (net, element.name)


def test_supply_strips_and_dummies_go_straight_to_the_tap(design, tmp_path):
    plan = layout.layout_plan(design)
    dummies = 0
    for row in plan.rows:
        dummies += sum(1 for element in row.elements if isinstance(element, layout.Mos) and not element.instances)
    assert dummies == 4
    for _, row, element, terminal in plan.wired:
        if row.tapped and isinstance(element, layout.Mos):
            assert terminal.net != layout.SUPPLIES[row.kind] or terminal.via != "strip", element.name
            assert element.instances, element.name
    assert "botc 0" in write(design, tmp_path)


def test_pair_input_strips_face_the_centre(design):
    plan = layout.layout_plan(design)
    row = next(row for row in plan.rows if any(element.name == "m1_0" for element in row.elements))
    middle = (row.elements[0].x + row.elements[-1].x) / 2
    for element in row.elements:
        if element.name.startswith("m1_") and element.instances:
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
        assert net in plan.trunk_x and net not in plan.trunked, net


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


def test_loaded_garbage_fails_before_layout(tmp_path):
    path = tmp_path / "bad.toml"
    path.write_text("[design\ncell = ")
    with pytest.raises(designs.DesignError, match="not valid TOML"):
        layout.write_tcl(designs.load(path), tmp_path / "csa.tcl", tmp_path / "csa.gds")


# MAGIC
def test_magic_writes_the_gds(design, tmp_path):
    assert shutil.which("magic"), "magic must be on PATH for the layout tests"
    tcl = layout.write_tcl(design, tmp_path / "layout" / "csa.tcl", tmp_path / "gds" / "csa.gds")
    gds = layout.run_magic(tcl)
    assert gds == (tmp_path / "gds" / "csa.gds").resolve()
    data = gds.read_bytes()
    assert len(data) > 10000 and b"csa" in data
    assert layout.FINISHED in (tmp_path / "layout" / "csa.log").read_text()


def test_magic_failure_is_reported(tmp_path):
    assert shutil.which("magic"), "magic must be on PATH for the layout tests"
    tcl = tmp_path / "broken.tcl"
    tcl.write_text(f"set gds_path {{{tmp_path / 'broken.gds'}}}\nno_such_command\nquit -noprompt\n")
    with pytest.raises(layout.LayoutError, match="magic did not write"):
        layout.run_magic(tcl)
