import re

from meadow.layout.common import SUPPLIES, LayoutError

FET = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_g5v0d10v5)\s")
MIM = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\s")
SUBCKT = re.compile(r"^\.subckt\s+(\S+)\s+(.*)$", re.I)


def connections(text):
    ports, fets, mims = None, {}, {}
    for line in text.splitlines():
        if match := SUBCKT.match(line):
            ports = match[2].split()
        elif match := FET.match(line):
            fets[match[1]] = dict(zip("dgsb", match.groups()[1:5]))
        elif match := MIM.match(line):
            mims[match[1]] = (match[2], match[3])
    if not ports:
        raise LayoutError("the rendered netlist has no .subckt line")
    return ports, fets, mims


def nets(ports, fets, mims):
    return set(ports) | {net for pins in fets.values() for net in pins.values()} | {net for plates in mims.values() for net in plates}


def chain(device, fets):
    missing = [name for name in device.instances() if name not in fets]
    if missing:
        raise LayoutError(f"device {device.name}: the netlist lacks {', '.join(missing)}")
    pins = [fets[name] for name in device.instances()]
    gates = {pin["g"] for pin in pins}
    if len(gates) != 1:
        raise LayoutError(f"device {device.name}: its instances do not share one gate net")
    supply = SUPPLIES[device.kind]
    if any(pin["b"] != supply for pin in pins):
        raise LayoutError(f"device {device.name}: bulk must be {supply}, the only well net the layout ties")
    if device.stack > 1:
        nodes = [pins[0]["d"]] + [pin["s"] for pin in pins]
        if any(pins[index]["d"] != pins[index - 1]["s"] for index in range(1, len(pins))):
            raise LayoutError(f"device {device.name}: the stack is not a series chain in the netlist")
    else:
        if any(pin != pins[0] for pin in pins):
            raise LayoutError(f"device {device.name}: its fingers are not in parallel in the netlist")
        nodes = [pins[0]["d"] if index % 2 == 0 else pins[0]["s"] for index in range(len(pins) + 1)]
    return nodes, gates.pop()
