from meadow.layout import guard, placement, vias
from meadow.layout.common import SUPPLIES, LayoutError
from meadow.layout.routing import TRACK_HALF
from meadow.layout.transistors import Mos
from meadow.layout.vias import CONTACTS, TAP_HALF

ORDER = ["nwell", "mvpsd", "mvnsd", "li", "m1", "m2", "m3", "m4", "mvpsc", "mvnsc", "mcon", "via1", "via2", "via3"]


def shapes(plan):
    found = []

    # WELLS AND TAPS
    for box in plan.wells():
        found.append(("nwell", *box))
    for row in plan.rows:
        if row.tapped:
            vias.strip(found, *CONTACTS[row.kind], row.x0, row.tap_y - TAP_HALF, row.x1, row.tap_y + TAP_HALF)
            x = plan.trunk_x[SUPPLIES[row.kind]]
            found.append(("m1", x - 180, row.tap_y - 145, row.x0 + 90, row.tap_y + 145))
            vias.via1(found, x, row.tap_y, "bar")
    if guard.guarded(plan.rows):
        guard.draw(plan, found)

    # DEVICE STRAPS
    for row in plan.rows:
        for element in row.elements:
            found += element.shapes(row.y)
            if row.tapped and isinstance(element, Mos):
                found += placement.ties(row, element)

    # DROPS
    for terminal, y, track in plan.drops():
        if terminal.via in ("bar", "strip"):
            vias.via1(found, terminal.x, y, terminal.via)
        else:
            if terminal.via == "m4":
                vias.via3(found, terminal.x, y)
            vias.via2(found, terminal.x, y)
        low, high = sorted((y, track.y))
        found.append(("m2", terminal.x - 140, low - 180, terminal.x + 140, high + 190))
        if not plan.bare(track):
            vias.via2(found, terminal.x, track.y)

    # TRACKS AND TRUNKS
    spans = {}
    for track in plan.tracks.values():
        xs = list(track.xs)
        if track.net in plan.trunk_x:
            spans.setdefault(track.net, []).append(track.y)
            if plan.bare(track):
                continue
            xs.append(plan.trunk_x[track.net])
            vias.via2(found, plan.trunk_x[track.net], track.y)
        found.append(("m3", min(xs) - 250, track.y - TRACK_HALF, max(xs) + 250, track.y + TRACK_HALF))
    # sorted, because the order of a set of names changes with the hash seed and would reorder the deck
    for net in sorted(set(spans) | set(plan.trunked)):
        x, (low, high) = plan.trunk_x[net], plan.span(net)
        found.append(("m2", x - 140, low - 250, x + 140, high + 250))
    return sorted(found, key=lambda shape: ORDER.index(shape[0]))


def pins(plan):
    found = []
    for number, net in enumerate(plan.ports, 1):
        if net in plan.trunk_x:
            x, (low, high) = plan.trunk_x[net], plan.span(net)
            found.append((net, number, "m2", x - 140, low - 140, x + 140, high + 140))
            continue
        tracks = [track for track in plan.tracks.values() if track.net == net]
        if not tracks:
            raise LayoutError(f"port {net} has no wiring in the layout")
        track = tracks[0]
        found.append((net, number, "m3", min(track.xs) - 140, track.y - TRACK_HALF, max(track.xs) + 140, track.y + TRACK_HALF))
    return found
