from meadow.layout import capacitors, connections, guard, placement, transistors
from meadow.layout.common import SUPPLIES, LayoutError

NETS = ("guarded", "output")
DEVICES = {"input": 1, "pair": 2}


def floorplan(design, fets, mims):
    devices, roles = design.devices, design.layout
    guarded_net, output = roles.nets["guarded"], roles.nets["output"]
    (input_device,), pair = roles.devices["input"], roles.devices["pair"]
    chains = {name: connections.chain(device, fets) for name, device in devices.items()}
    limit = placement.limit(devices, design.capacitors, [input_device])
    caps = capacitors.units(design.capacitors, mims)

    ringed = {name for name, (nodes, gate) in chains.items() if guarded_net in nodes or gate == guarded_net}
    ringed |= set(pair) | {input_device}
    kinds = {devices[name].kind for name in pair}
    if len(kinds) != 1:
        raise LayoutError("the pair devices must be of one kind")
    fold = transistors.signal(chains[input_device][0], devices[input_device].kind)
    if fold is None:
        raise LayoutError(f"device {input_device}: its drain is a supply")
    placed = set(ringed)

    # OUTPUT BRANCH
    # Devices of the input device's kind on the output and on its cascode node share the input row, so the
    # output and that node stay local.
    branch = [name for name, device in devices.items()
              if name not in placed and device.kind == devices[input_device].kind and output in chains[name][0]]
    inner = {net for name in branch for net in chains[name][0]} - {output, *SUPPLIES.values()}
    branch += [name for name, device in devices.items() if name not in placed | set(branch)
               and device.kind == devices[input_device].kind and inner & {*chains[name][0], chains[name][1]}]
    placed |= set(branch)
    feedback = [cap for cap in caps if {cap.top, cap.bottom} == {guarded_net, output}]
    for cap in feedback:
        cap.flip = cap.top == guarded_net

    # FOLD COLUMN
    folded = [name for name, device in devices.items()
              if name not in placed and (fold in chains[name][0] or chains[name][1] == fold)]
    placed |= set(folded)
    single = [name for name in folded if len(chains[name][0]) <= 2]
    single.sort(key=lambda name: fold not in chains[name][0])
    sources = [name for name in folded if name not in single]

    rows = []

    # OTHER DEVICES ON THE GUARDED NET
    # A stack on the guarded net folds back and forth over rows, with its guarded end on the left of the
    # top row, where it rises straight into the pair's channel.
    extra = {"nfet": [], "pfet": []}
    for name in sorted(ringed - set(pair) - {input_device}):
        parts = placement.split(devices[name], *chains[name], limit)
        if parts[-1].nodes[-1] == guarded_net:
            parts = [transistors.mirrored(part) for part in parts[::-1]]
        for number, part in enumerate(parts):
            if number % 2:
                transistors.mirrored(part)
            if guarded_net in part.nodes:
                part.rise = (guarded_net,)
        extra[devices[name].kind] += [[part] for part in parts[::-1]]
    guarded_caps = [[cap] for cap in caps if guarded_net in (cap.top, cap.bottom) and cap not in feedback]
    stack_rows = placement.pack(extra["pfet"], "pfet", guard.GROUP, limit, []) if extra["pfet"] else []
    rows += stack_rows
    rows += placement.pack(guarded_caps, "mim", guard.GROUP, limit, [])
    if extra["nfet"]:
        rows += placement.pack(extra["nfet"], "nfet", guard.GROUP, limit, [])

    # PAIR
    first, second = (placement.fingers(devices[name], *chains[name]) for name in pair)
    array = placement.interleave(first, second)
    # The shared source rises to the channel above, so that no drop runs beside the input strips' drops.
    common = set(first[0].nodes) & set(second[0].nodes)
    for number, element in enumerate(array):
        inward = [net for net in element.nodes if net not in common]
        if inward:
            transistors.flipped(element, inward[0], number < len(array) / 2)
        element.rise = tuple(common)
    array = [placement.dummy(f"{pair[0]}_dummy_left", first[0])] + array + [placement.dummy(f"{pair[1]}_dummy_right", second[0])]

    # TAIL SINK
    # The device that sinks the tail sits at the left end of the pair's row with its tail strip facing the
    # pair, where its gate meets the bias spine without running along the tail. Every femtofarad on the
    # tail shows as undershoot after a pulse, so the tail stays one short track.
    kind = kinds.pop()
    sinks = [name for name, (nodes, gate) in chains.items()
             if name not in placed and common & set(nodes) and devices[name].kind == kind]
    tail = []
    for name in sinks:
        for part in placement.split(devices[name], *chains[name], limit):
            part.rise = tuple(common)
            tail.append([transistors.facing(part, sorted(common)[0], True)])
    placed |= set(sinks)
    pair_rows = placement.unbroken(tail + [array], kind, guard.GROUP, limit)
    if len(pair_rows) != 1:
        raise LayoutError(f"the pair and its tail sink take {len(pair_rows)} rows, and the floorplan draws one")
    pair_row = pair_rows[0]
    rows.append(pair_row)

    # INPUT DEVICE
    device = devices[input_device]
    flanked = placement.flanked(device, *chains[input_device], limit)
    input_rows = []
    for number, group in enumerate(flanked):
        groups = [group]
        if number == len(flanked) - 1:
            before = [[cap] for cap in feedback]
            before += [[part] for name in branch if output in chains[name][0]
                       for part in transistors.centred(devices[name], *chains[name], output)]
            after = [[part] for name in branch if output not in chains[name][0] for part in transistors.centred(devices[name], *chains[name])]
            groups = before + groups + after
        input_rows += placement.unbroken(groups, device.kind, guard.GROUP, limit)
    rows += input_rows

    # FOLD DEVICES
    column = []
    for kind in ("pfet", "nfet"):
        near = [name for name in single if devices[name].kind == kind]
        if near:
            elements = [transistors.facing(transistors.mos(name, devices[name].instances(), devices[name], *chains[name]), fold,
                                           name == near[0]) for name in near]
            column += placement.unbroken([[element] for element in elements], kind, "main", limit)
    for name in sources:
        for part in transistors.centred(devices[name], *chains[name]):
            column += placement.unbroken([[part]], devices[name].kind, "main", limit)

    # ALIGNMENT
    # The fold devices line up on one column above the input device. The pair's first guarded strip
    # sits under the feedback capacitor's top plate terminal, and the guarded end of a stack under that.
    anchors = [placement.crossing(row, fold) for row in input_rows[-1:] + column]
    for row, x in zip(input_rows[-1:] + column, anchors):
        placement.shift(row, anchors[0] - x)
    inputs = [terminal.x for element in pair_row.elements for terminal in element.terminals() if terminal.net == guarded_net]
    tops = [cap.top_x for cap in feedback if cap.top == guarded_net]
    outputs = [terminal.x for element in input_rows[-1].elements for terminal in element.terminals() if terminal.net == output]
    if inputs and tops:
        placement.shift(pair_row, tops[0] - min(inputs))
    elif outputs:
        middle = len(pair_row.elements) // 2
        placement.shift(pair_row, (min(outputs) + max(outputs) - pair_row.elements[middle - 1].x - pair_row.elements[middle].x) // 2)
    inputs = [terminal.x for element in pair_row.elements for terminal in element.terminals() if terminal.net == guarded_net]
    ends = [terminal.x for row in stack_rows for element in row.elements for terminal in element.terminals() if terminal.net == guarded_net]
    if inputs and ends:
        for row in stack_rows:
            placement.shift(row, min(inputs) - min(ends))
    placement.align(rows + column)

    # REST
    main = list(column)
    for kind in ("pfet", "nfet"):
        parts = []
        for name, device in devices.items():
            if name not in placed and device.kind == kind:
                parts += [[part] for part in placement.split(device, *chains[name], limit)]
        parts.sort(key=lambda element: -element[0].width)
        if kind == "pfet":
            main = placement.pack(parts, kind, "main", limit, main)
        else:
            main += placement.pack(parts, kind, "main", limit, [])
    others = [[cap] for cap in caps if guarded_net not in (cap.top, cap.bottom)]
    main += placement.pack(sorted(others, key=lambda element: -element[0].width), "mim", "main", limit, [])
    return rows + main, (fold, output, guarded_net, *sorted(common))
