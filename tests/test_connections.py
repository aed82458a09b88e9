import re

import pytest

from conftest import ROOT
from meadow import design as designs
from meadow import netlist
from meadow import pdk

CELL = "csa"
PORTS = ["in", "out", "ibias", "ikrum", "vdd", "vss"]
NETS = set(PORTS) | {"fold", "gp", "gn", "nc", "nb", "vref", "tail", "nk", "kb"}
MIM = "sky130_fd_pr__cap_mim_m3_1"

# TRANSISTORS
# kind, drain, gate, source and bulk (a stack from its drain end to its source end)
TRANSISTORS = {
    "m4": ("nfet", "fold", "in", "vss", "vss"),
    "m5": ("pfet", "fold", "ibias", "vdd", "vdd"),
    "m6": ("pfet", "out", "gp", "fold", "vdd"),
    "m7": ("pfet", "gp", "fold", "vdd", "vdd"),
    "m8": ("nfet", "gp", "nb", "vss", "vss"),
    "m9": ("nfet", "out", "gn", "nc", "vss"),
    "m10": ("nfet", "nc", "nb", "vss", "vss"),
    "m11": ("nfet", "gn", "nc", "vss", "vss"),
    "m12": ("pfet", "gn", "ibias", "vdd", "vdd"),
    "m1": ("nfet", "in", "vref", "tail", "vss"),
    "m2": ("nfet", "nk", "out", "tail", "vss"),
    "m3": ("pfet", "in", "nk", "vdd", "vdd"),
    "m13": ("nfet", "tail", "kb", "vss", "vss"),
    "m14": ("pfet", "nk", "ikrum", "vdd", "vdd"),
    "mpb": ("pfet", "ibias", "ibias", "vdd", "vdd"),
    "mpn": ("pfet", "nb", "ibias", "vdd", "vdd"),
    "mnb": ("nfet", "nb", "nb", "vss", "vss"),
    "mkp": ("pfet", "ikrum", "ikrum", "vdd", "vdd"),
    "mkl": ("pfet", "kb", "ikrum", "vdd", "vdd"),
    "mkd": ("nfet", "kb", "kb", "vss", "vss"),
    "mpr": ("pfet", "vref", "ibias", "vdd", "vdd"),
    "mr": ("nfet", "vref", "vref", "vss", "vss"),
}
TERMINALS = ["drain", "gate", "source", "bulk"]

# CAPACITORS
# top plate (c0, capm), bottom plate (c1, met3)
CAPACITORS = {
    "cf": ("in", "out"),
    "ck": ("nk", "vdd"),
    "ctail": ("kb", "vss"),
    "cref": ("vref", "vss"),
}
PLATES = ["top plate", "bottom plate"]


class NetlistError(Exception):
    pass


def cell_instances(text, cell=CELL):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    found = {}
    inside = False
    seen = False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == cell:
            if words[2:] != PORTS:
                raise NetlistError(f"subckt {cell} has ports {' '.join(words[2:])}, expected {' '.join(PORTS)}")
            inside = seen = True
        elif head == ".ends" and inside:
            inside = False
        elif inside:
            nodes = [word for word in words[1:] if "=" not in word]
            if not head.startswith("x") or len(nodes) < 3:
                raise NetlistError(f"unparsed line in subckt {cell}: {line}")
            if words[0] in found:
                raise NetlistError(f"instance {words[0]} appears twice")
            found[words[0]] = (nodes[-1], nodes[:-1])
    if not seen:
        raise NetlistError(f"no subckt {cell} in the netlist")
    if inside:
        raise NetlistError(f"subckt {cell} has no .ends")
    return found


def owned(name, instances):
    pattern = re.compile(rf"X{re.escape(name)}(_\d+)?$")
    return sorted((instance for instance in instances if pattern.match(instance)),
                  key=lambda instance: int(instance.rsplit("_", 1)[1]) if "_" in instance else 0)


def differences(device, instance, nodes, expected, labels):
    return [f"{device}: {instance} has its {label} on {node}, expected {want}"
            for label, node, want in zip(labels, nodes, expected) if node != want]


def stack_faults(device, names, instances, drain, source, uses):
    faults = []
    links = {instances[name][1][0]: name for name in names}
    chain = []
    node = drain
    while node in links and links[node] not in chain:
        chain.append(links[node])
        node = instances[links[node]][1][2]
    if len(chain) != len(names) or node != source:
        order = ", ".join(f"{name} {instances[name][1][0]}-{instances[name][1][2]}" for name in names)
        return [f"{device}: the stack does not chain from {drain} to {source} ({order})"]
    for name in chain[:-1]:
        inner = instances[name][1][2]
        if inner in NETS:
            faults.append(f"{device}: the stack's inner node is the cell net {inner}")
        elif uses[inner] != 2:
            faults.append(f"{device}: the stack's inner node {inner} reaches {uses[inner] - 2} more terminals")
    return faults


def wiring_faults(text, design):
    kit = pdk.kit()
    instances = cell_instances(text)
    uses = {}
    for _, nodes in instances.values():
        for node in nodes:
            uses[node] = uses.get(node, 0) + 1

    # DEVICE LISTS
    faults = [f"{name}: in the design but not in the connection table"
              for name in sorted(set(design.devices) - set(TRANSISTORS))]
    faults += [f"{name}: in the design but not in the connection table"
               for name in sorted(set(design.capacitors) - set(CAPACITORS))]
    faults += [f"{name}: in the connection table but not in the design"
               for name in sorted(set(TRANSISTORS) - set(design.devices)) + sorted(set(CAPACITORS) - set(design.capacitors))]
    claimed = set()

    # TRANSISTORS
    for device, (kind, drain, gate, source, bulk) in TRANSISTORS.items():
        if device not in design.devices:
            continue
        names = owned(device, instances)
        claimed.update(names)
        size = design.devices[device]
        count = max(size.fingers, size.stack)
        if len(names) != count:
            arrangement = "in series" if size.stack > 1 else "in parallel"
            faults.append(f"{device}: {len(names)} instances, the design gives {count} {arrangement}")
            continue
        shape = [name for name in names if instances[name][0] != kit.model(kind) or len(instances[name][1]) != 4]
        if shape:
            faults += [f"{device}: {name} is {instances[name][0]} with {len(instances[name][1])} nodes, "
                       f"expected {kit.model(kind)} with 4" for name in shape]
            continue
        if size.stack > 1:
            for name in names:
                faults += differences(device, name, instances[name][1][1::2], (gate, bulk), ["gate", "bulk"])
            faults += stack_faults(device, names, instances, drain, source, uses)
        else:
            for name in names:
                faults += differences(device, name, instances[name][1], (drain, gate, source, bulk), TERMINALS)

    # CAPACITORS
    for device, plates in CAPACITORS.items():
        if device not in design.capacitors:
            continue
        names = owned(device, instances)
        claimed.update(names)
        count = design.capacitors[device].fingers
        if len(names) != count:
            faults.append(f"{device}: {len(names)} instances, the design gives {count} in parallel")
            continue
        for name in names:
            model, nodes = instances[name]
            if model != MIM or len(nodes) != 2:
                faults.append(f"{device}: {name} is {model} with {len(nodes)} nodes, expected {MIM} with 2")
            else:
                faults += differences(device, name, nodes, plates, PLATES)

    faults += [f"{name}: instance that no device of the table owns" for name in sorted(set(instances) - claimed)]
    return faults


@pytest.fixture(scope="module")
def design():
    return designs.load(ROOT / "designs" / "csa.toml")


@pytest.fixture(scope="module")
def committed():
    return (ROOT / "cells" / "csa.spice").read_text()


def named(faults):
    return {fault.split(":", 1)[0] for fault in faults}


# VIEWS
def test_committed_schematic_is_wired_as_drawn(committed, design):
    assert wiring_faults(committed, design) == []


def test_rendered_netlist_is_wired_as_drawn(design):
    assert wiring_faults(netlist.render(design, "test"), design) == []


def test_table_covers_every_device_of_the_design(design):
    assert set(TRANSISTORS) == set(design.devices)
    assert set(CAPACITORS) == set(design.capacitors)


def test_mim_first_terminal_is_the_top_plate():
    # The kit's ngspice model is a plain capacitor between c0 and c1. Which terminal is the top
    # plate comes from Magic's extraction rule, which lists mimcap (capm) first and met3 second.
    root = pdk.kit().root()
    models = (root / "libs.tech" / "combined" / "continuous" / "models_capacitors.spice").read_text()
    assert re.search(rf"^\.subckt\s+{MIM}\s+c0\s+c1\b", models, re.M | re.I)
    tech = (root / "libs.tech" / "magic" / "sky130A.tech").read_text()
    assert re.search(rf"^\s*device\s+csubcircuit\s+{MIM}\s+\*mimcap\s+\*m3\b", tech, re.M)


# PLANTED WIRING FAULTS
# Deliberate test bugs: each patch miswires one device in a copy of the committed schematic.
PLANTED = [
    ("cf plates swapped", r"^(Xcf) in out ", r"\1 out in ", "cf"),
    ("ck lower plate on vss", r"^(Xck_1) nk vdd ", r"\1 nk vss ", "ck"),
    ("replica drain on vss", r"^(Xmr) vref vref vss ", r"\1 vss vref vss ", "mr"),
    ("replica gate split from its drain", r"^(Xmr) vref vref ", r"\1 vref nb ", "mr"),
    ("m2 gate on in", r"^(Xm2_2) nk out ", r"\1 nk in ", "m2"),
    ("m6 bulk on fold", r"^(Xm6 out gp fold) vdd ", r"\1 fold ", "m6"),
    ("m3 stack shorted to vdd", r"^(Xm3_1 in nk) m3_s1 ", r"\1 vdd ", "m3"),
    ("m3 inner node on fold", r"^(Xm3_1 in nk) m3_s1 (.*\nXm3_2) m3_s1 ", r"\1 fold \2 fold ", "m3"),
    ("m3 inner node tapped", r"^(Xmpn_1 nb ibias) mpn_s1 (.*\nXmpn_2) mpn_s1 ", r"\1 m3_s1 \2 m3_s1 ", "m3 mpn"),
    ("m4 finger missing", r"^Xm4_2 .*\n", "", "m4"),
    ("m4 finger added", r"^(Xm4_1 (.*))\n", r"\1\nXm4_99 \2\n", "m4"),
    ("stray device", r"^(\.ends csa)", r"Xspare out vss sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0\n\1", "Xspare"),
]


@pytest.mark.parametrize("change, pattern, replacement, devices", PLANTED, ids=[row[0] for row in PLANTED])
def test_planted_fault_is_named(committed, design, change, pattern, replacement, devices):
    text, count = re.subn(pattern, replacement, committed, flags=re.M)
    assert count == 1, f"the patch for '{change}' no longer applies"
    faults = wiring_faults(text, design)
    assert named(faults) == set(devices.split()), faults


# GARBLED NETLISTS
@pytest.mark.parametrize("pattern, replacement, message", [
    (r"^\.subckt csa .*$", ".subckt other in out ibias ikrum vdd vss", "no subckt csa"),
    (r"^\.subckt csa in out ", ".subckt csa out in ", "ports"),
    (r"^\.ends csa$", "", "no .ends"),
    (r"^Xcf in out ", "Rcf in out 1k ", "unparsed line"),
    (r"^(Xmkd .*)$", r"\1\n\1", "appears twice"),
], ids=["other subckt", "ports swapped", "no ends", "bare resistor", "instance twice"])
def test_garbled_netlist_stops(committed, design, pattern, replacement, message):
    text, count = re.subn(pattern, replacement, committed, count=1, flags=re.M)
    assert count == 1
    with pytest.raises(NetlistError, match=message):
        wiring_faults(text, design)


def test_continuation_line_is_joined(committed, design):
    text = committed.replace("Xcf in out ", "Xcf in\n+ out ", 1)
    assert "+ out" in text
    assert wiring_faults(text, design) == []
