import dataclasses
from pathlib import Path

import klayout.db as db

from meadow import design as designs
from meadow.gds import read as read_gds


class GuardRingError(designs.DesignError):
    pass


# SKY130 GDS LAYERS
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "li": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "psdm": (94, 20),
}
UNREAD = {"via4": (71, 44), "met5": (72, 20), "pad": (76, 20)}  # conductors above met4
METALS = {67: "li", 68: "met1", 69: "met2", 70: "met3", 71: "met4"}
LABEL_TYPES = (5, 16)
PIN_TYPE = 16

# CONNECTIVITY
# Source and drain are diffusion less poly, so a gate does not join them. A via3 on capm lands on the
# top plate only, or it would short the plates through the met3 beneath.
CONDUCTORS = ["sd", "tap", "poly", "licon", "li", "mcon", "met1", "via1", "met2", "via2", "met3",
              "via3", "capvia", "met4", "capm"]
JOINS = [("sd", "licon"), ("tap", "licon"), ("poly", "licon"), ("licon", "li"), ("li", "mcon"), ("mcon", "met1"),
         ("met1", "via1"), ("via1", "met2"), ("met2", "via2"), ("via2", "met3"), ("met3", "via3"), ("via3", "met4"),
         ("capm", "capvia"), ("capvia", "met4")]
SHOWN = {"sd": "diff", "capvia": "via3"}
ARTICLES = {"licon": "a", "mcon": "an"}

# CONTACT RULE
STRETCH_LIMIT = 1.0  # um of ring centre line without a licon cut, or without an mcon cut
GAP_REACH = 1.0  # um each side; a wider opening in the tap is reported as no ring


@dataclasses.dataclass
class Label:
    text: str
    layer: int
    datatype: int
    x: int
    y: int

    def where(self, dbu):
        return f"({self.x * dbu:.3f}, {self.y * dbu:.3f}) on {self.layer}/{self.datatype}"


@dataclasses.dataclass
class Result:
    lines: list
    problems: list
    figures: dict = dataclasses.field(default_factory=dict)  # um, um^2 and counts

    @property
    def passed(self):
        return not self.problems


def um(value, dbu):
    return f"{value * dbu:.3f}"


def box_text(box, dbu):
    return f"{um(box.left, dbu):>9} {um(box.bottom, dbu):>9} {um(box.right, dbu):>9} {um(box.top, dbu):>9}"


# READING
def read(path, cell):
    return read_gds(path, cell, GuardRingError)


def regions(layout, top):
    for name, (layer, datatype) in UNREAD.items():
        index = layout.find_layer(layer, datatype)
        if index is not None and not top.begin_shapes_rec(index).at_end():
            raise GuardRingError(f"the cell draws {name} ({layer}/{datatype}), a layer the check does not read")
    found = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        found[name] = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
    return found


def labels(layout, top):
    """Texts of the top cell itself; a label inside a generated device names that device's own node."""
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each(db.Shapes.STexts):
            text = shape.text
            found.append(Label(text.string, info.layer, info.datatype, text.x, text.y))
    return found


def pin_shapes(layout, top, layer):
    index = layout.find_layer(layer, PIN_TYPE)
    return db.Region() if index is None else db.Region(top.shapes(index))


# NETS
class Nets:
    def __init__(self, layers, dbu, cell):
        self.layers = dict(layers)
        self.layers["sd"] = layers["diff"] - layers["poly"]
        self.layers["capvia"] = layers["via3"] & layers["capm"]
        self.layers["via3"] = layers["via3"] - layers["capm"]
        self.extractor = db.LayoutToNetlist(cell, dbu)
        for name in CONDUCTORS:
            self.extractor.register(self.layers[name], name)
            self.extractor.connect(self.layers[name])
        for first, second in JOINS:
            self.extractor.connect(self.layers[first], self.layers[second])
        self.extractor.extract_netlist()

    def at(self, metal, x, y):
        return self.extractor.probe_net(self.layers[metal], db.Point(x, y))

    def shapes(self, nets, layer):
        found = db.Region()
        for net in nets:
            found += self.extractor.shapes_of_net(net, self.layers[layer], True)
        return found.merged()


def resolve(labels_found, name, nets, dbu):
    """The nets that carry a label, each found under the label's point on its metal."""
    unread = [label for label in labels_found if label.text == name
              and (label.layer not in METALS or label.datatype not in LABEL_TYPES)]
    if unread:
        raise GuardRingError(f"label {name} {unread[0].where(dbu)} is on a layer the check does not read "
                             f"(it reads texts on {min(METALS)}..{max(METALS)} /{LABEL_TYPES[0]} and /{LABEL_TYPES[1]})")
    found = {}
    placed = [label for label in labels_found if label.text == name]
    if not placed:
        raise GuardRingError(f"no label {name} in the cell")
    for label in placed:
        net = nets.at(METALS[label.layer], label.x, label.y)
        if net is None:
            raise GuardRingError(f"label {name} {label.where(dbu)} lies on no {METALS[label.layer]} shape")
        found[net.cluster_id] = net
    return list(found.values()), placed


# RING
def hull(polygon):
    return db.Polygon(list(polygon.each_point_hull()))


def encloses(polygon, points):
    outline = hull(polygon)
    return all(outline.inside(point) and not polygon.inside(point) for point in points)


def loops_round(tap, points):
    """Closed loops of tap round every point, innermost first."""
    found = [polygon for polygon in tap.each() if polygon.holes() and encloses(polygon, points)]
    return sorted(found, key=lambda polygon: hull(polygon).area())


def gap(tap, points, reach):
    """Smallest opening, in database units, that closes a loop round the points, or None beyond the reach."""
    if not loops_round(tap.sized(reach).merged(), points):
        return None
    low, high = 0, reach
    while high - low > 1:
        middle = (low + high) // 2
        if loops_round(tap.sized(middle).merged(), points):
            high = middle
        else:
            low = middle
    return 2 * high


def width(ring):
    """Width of a Manhattan loop of one width, or None for any other shape."""
    if not ring.is_rectilinear() or ring.holes() != 1:
        return None
    outline = db.Region(hull(ring))
    outer_box, inner_box = outline.bbox(), (outline - db.Region(ring)).bbox()
    found = min(inner_box.left - outer_box.left, outer_box.right - inner_box.right,
                inner_box.bottom - outer_box.bottom, outer_box.top - inner_box.top)
    if found <= 0 or not ((outline - outline.sized(-found)) ^ db.Region(ring)).is_empty():
        return None
    return found


def centre_line(ring, ring_width):
    centre = db.Region(hull(ring)).sized(-(ring_width // 2)).merged()
    polygons = list(centre.each())
    if len(polygons) != 1 or polygons[0].holes():
        return None
    return list(polygons[0].each_point_hull())


def longest_stretch(points, half, cuts):
    """Longest run of the centre line, measured along it, that no cut spans.

    A cut spans the part of a centre-line edge that lies beside it within half the ring width.
    """
    covered, start = [], 0
    for first, second in zip(points, points[1:] + points[:1]):
        horizontal = first.y == second.y
        length = abs(second.x - first.x) + abs(second.y - first.y)
        low, high = (min(first.x, second.x), max(first.x, second.x)) if horizontal else \
            (min(first.y, second.y), max(first.y, second.y))
        line = first.y if horizontal else first.x
        forward = (second.x if horizontal else second.y) >= (first.x if horizontal else first.y)
        for box in cuts:
            across = (box.bottom, box.top) if horizontal else (box.left, box.right)
            along = (box.left, box.right) if horizontal else (box.bottom, box.top)
            if across[1] <= line - half or across[0] >= line + half:
                continue
            a, b = max(low, along[0]), min(high, along[1])
            if a >= b:
                continue
            if forward:
                covered.append((start + a - low, start + b - low))
            else:
                covered.append((start + high - b, start + high - a))
        start += length
    perimeter = start
    if not covered:
        return perimeter
    covered.sort()
    longest, reach = 0, covered[0][1]
    for a, b in covered[1:]:
        longest = max(longest, a - reach)
        reach = max(reach, b)
    return max(longest, covered[0][0] + perimeter - reach)


def closed_over(metal, ring, inner):
    holes = (metal & db.Region(ring)).merged().holes()
    return not holes.is_empty() and (inner - holes).is_empty()


# CHECK
def net_shapes(layout, top, layers, nets, signal, points):
    """Shapes of the net by layer, the whole of every device on it, and its pins."""
    found = []
    for name in CONDUCTORS:
        shapes = nets.shapes(signal, name)
        if not shapes.is_empty():
            found.append((SHOWN.get(name, name), "net", shapes))
    own_poly, own_capm, plate = (nets.shapes(signal, name) for name in ("poly", "capm", "met3"))
    device_diff = layers["diff"].interacting(nets.shapes(signal, "sd") + own_poly).merged()
    devices = [("diff", device_diff), ("poly", layers["poly"].interacting(device_diff).merged() - own_poly),
               ("capm", layers["capm"].interacting(plate).merged() - own_capm),
               ("met3", layers["met3"].interacting(own_capm).merged() - plate)]
    found += [(shown, "device", shapes) for shown, shapes in devices if not shapes.is_empty()]
    for layer, metal in METALS.items():
        pins = db.Region([polygon for polygon in pin_shapes(layout, top, layer).each()
                          if any(polygon.inside(point) for point in points)])
        if not pins.is_empty():
            found.append((metal, "pin", pins))
    return found


def contacts(ring, ring_width, nets, ring_nets, layers, dbu):
    """Lines, figures and problems of the rule for a ring contacted all round."""
    ring_region = db.Region(ring)
    inner = (db.Region(hull(ring)) - ring_region).merged()
    li, met1 = nets.shapes(ring_nets, "li"), nets.shapes(ring_nets, "met1")
    cuts = {"licon": layers["licon"].inside(ring_region).inside(li),
            "mcon": nets.shapes(ring_nets, "mcon").inside(ring_region).inside(li).inside(met1)}
    lines, problems = [], []
    for metal, shapes in (("li", li), ("met1", met1)):
        closed = closed_over(shapes, ring, inner)
        lines.append(f"{metal} over the ring: {'closed loop' if closed else 'open'}")
        if not closed:
            problems.append(f"the ring's {metal} does not close round the ring")
    figures = {name: found.count() for name, found in cuts.items()}
    lines += [f"{name} cuts on the ring: {count}" for name, count in figures.items()]
    line = centre_line(ring, ring_width) if ring_width else None
    if line is None:
        problems.append("the ring is not a Manhattan loop of one width, so its contacts cannot be measured")
        return lines, figures, problems
    stretches = {name: longest_stretch(line, ring_width // 2, [polygon.bbox() for polygon in found.each()])
                 for name, found in cuts.items()}
    lines += [f"longest stretch without {ARTICLES[name]} {name} cut: {um(length, dbu)} um"
              for name, length in stretches.items()]
    worst = max(stretches, key=stretches.get)
    figures["stretch"] = stretches[worst] * dbu
    lines.append(f"longest uncontacted stretch: {um(stretches[worst], dbu)} um ({worst}), limit {STRETCH_LIMIT:.3f} um")
    if stretches[worst] > round(STRETCH_LIMIT / dbu):
        problems.append(f"{um(stretches[worst], dbu)} um of the ring has no {worst} cut, more than {STRETCH_LIMIT:.3f} um")
    return lines, figures, problems


def check(path, cell, net_name="in", ground="vss"):
    layout, top = read(path, cell)
    dbu = layout.dbu
    layers = regions(layout, top)
    nets = Nets(layers, dbu, cell)
    found_labels = labels(layout, top)
    signal, signal_labels = resolve(found_labels, net_name, nets, dbu)
    supply, _ = resolve(found_labels, ground, nets, dbu)
    points = [db.Point(label.x, label.y) for label in signal_labels]
    guarded = net_shapes(layout, top, layers, nets, signal, points)
    lines = [f"cell {cell} of {path}, net {net_name}, ground {ground}"]
    problems = [f"the labels of {name} lie on {len(found)} separate nets"
                for name, found in ((net_name, signal), (ground, supply)) if len(found) > 1]

    # RING
    tap = ((layers["tap"] & layers["psdm"]) - layers["nwell"]).merged()
    loops = loops_round(tap, points)
    if not loops:
        opening = gap(tap, points, round(GAP_REACH / dbu))
        if opening is not None:
            problems.append(f"the p+ tap round {net_name} is open, with a gap of about {um(opening, dbu)} um")
        else:
            problems.append(f"no closed ring of p+ tap (tap and psdm outside nwell) encloses the {net_name} label")
        lines.append("ring: none closed")
        return Result(lines + shape_lines(guarded, dbu, f"shapes of {net_name} and its devices"), problems)
    ring = loops[0]
    ring_region = db.Region(ring)
    inner = (db.Region(hull(ring)) - ring_region).merged()
    corner = min(ring.each_point_hull(), key=lambda point: (point.x, point.y))
    ring_net = nets.at("tap", corner.x + 1, corner.y + 1)
    on = sorted({label.text for label in found_labels if label.layer in METALS and label.datatype in LABEL_TYPES
                 and (net := nets.at(METALS[label.layer], label.x, label.y)) is not None
                 and net.cluster_id == ring_net.cluster_id})
    ring_width = width(ring)
    box = ring.bbox()
    lines.append(f"ring: closed p+ tap loop from ({um(box.left, dbu)}, {um(box.bottom, dbu)}) to "
                 f"({um(box.right, dbu)}, {um(box.top, dbu)}) um, "
                 + (f"{um(ring_width, dbu)} um wide" if ring_width else "not of one width")
                 + (f", on a net labelled {', '.join(on)}" if on else ", on an unlabelled net"))
    figures = {"tap_area": ring.area() * dbu * dbu, "enclosed_area": inner.area() * dbu * dbu}
    lines.append(f"ring tap area: {figures['tap_area']:.3f} um^2")
    lines.append(f"enclosed area: {figures['enclosed_area']:.3f} um^2")
    if ground not in on:
        problems.append(f"the ring's net carries no {ground} label" + (f" (it carries {', '.join(on)})" if on else ""))

    # CONTACTS
    found_lines, found_figures, found_problems = contacts(ring, ring_width, nets, [ring_net], layers, dbu)
    lines += found_lines
    figures.update(found_figures)
    problems += found_problems

    # ENCLOSURE
    lines += shape_lines(guarded, dbu, f"shapes of {net_name} and its devices")
    stray = []
    for shown, _, shapes in guarded:
        for polygon in shapes.each():
            piece = db.Region(polygon)
            if not (piece - inner).is_empty() or not piece.interacting(ring_region).is_empty():
                box = polygon.bbox()
                stray.append(f"{shown} from ({um(box.left, dbu)}, {um(box.bottom, dbu)}) "
                             f"to ({um(box.right, dbu)}, {um(box.top, dbu)}) um")
    if stray:
        problems.append(f"{len(stray)} shape{'s' if len(stray) > 1 else ''} of {net_name} or its devices "
                        f"{'lie' if len(stray) > 1 else 'lies'} outside the ring or on it, the first {stray[0]}")
    return Result(lines, problems, figures)


def shape_lines(guarded, dbu, title):
    count = sum(shapes.count() for _, _, shapes in guarded)
    found = [f"{title}: {count}", f"  {'layer':<6} {'kind':<6} {'x0':>9} {'y0':>9} {'x1':>9} {'y1':>9}  (um)"]
    for shown, kind, shapes in guarded:
        for polygon in sorted(shapes.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom)):
            found.append(f"  {shown:<6} {kind:<6} {box_text(polygon.bbox(), dbu)}")
    return found


def command(arguments):
    path = Path(arguments.gds)
    cell = arguments.cell or path.stem
    result = check(path, cell, arguments.net, arguments.ground)
    for line in result.lines:
        print(line)
    if result.passed:
        print(f"pass: the ring on {arguments.ground} encloses every shape of {arguments.net} and its devices")
        return 0
    print("fail: " + "; ".join(result.problems))
    return 1
