import re
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from meadow import cli, guardring, pdk

import drawn

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "guardring"
GDS = ROOT / "build" / "gds" / "csa.gds"
TCL = ROOT / "build" / "layout" / "csa.tcl"


def nm(value):
    return round(value * 1000)


# CASE DRAWING
def expand(names, parts, swap):
    found = []
    for name in names:
        part = parts[swap.get(name, name)]
        found.append(part)
        found += expand(part.get("parts", []), parts, swap)
    return found


def cuts(row, size, space):
    x0, y0, x1, y1 = map(nm, row)
    size, space = nm(size), nm(space)
    horizontal = x1 - x0 >= y1 - y0
    length = x1 - x0 if horizontal else y1 - y0
    middle = (y0 + y1) // 2 if horizontal else (x0 + x1) // 2
    for index in range((length + space) // (size + space)):
        start = (x0 if horizontal else y0) + index * (size + space)
        if horizontal:
            yield db.Box(start, middle - size // 2, start + size, middle + size // 2)
        else:
            yield db.Box(middle - size // 2, start, middle + size // 2, start + size)


def draw(name, folder):
    """Write a case of cases.toml as a GDS in folder, named after the case."""
    parts = tomllib.loads((CASES / "parts.toml").read_text())
    case = tomllib.loads((CASES / "cases.toml").read_text())[name]
    layers = parts.pop("layers")
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(case.get("cell", name))
    index = {layer: layout.layer(*numbers) for layer, numbers in layers.items()}
    for part in expand(case["parts"], parts, dict(case.get("swap", []))):
        for layer, boxes in part.get("boxes", {}).items():
            for box in boxes:
                cell.shapes(index[layer]).insert(db.Box(*map(nm, box)))
        for row_set in part.get("cuts", []):
            for row in row_set["rows"]:
                for box in cuts(row, row_set["size"], row_set["space"]):
                    cell.shapes(index[row_set["layer"]]).insert(box)
        for label in part.get("labels", []):
            x, y = map(nm, label["at"])
            cell.shapes(index[label["layer"]]).insert(db.Text(label["text"], db.Trans(x, y)))
    path = Path(folder) / f"{name}.gds"
    layout.write(str(path))
    return path


def run(capsys, *arguments):
    status = cli.main(["guardring", *map(str, arguments)])
    out, err = capsys.readouterr()
    return status, out.splitlines(), err


# CASES
@pytest.mark.parametrize("name", sorted(tomllib.loads((CASES / "cases.toml").read_text())))
def test_case_gives_its_verdict(name, tmp_path, capsys):
    case = tomllib.loads((CASES / "cases.toml").read_text())[name]
    status, lines, err = run(capsys, draw(name, tmp_path))

    assert status == case["status"], "\n".join(lines) + err
    if status == 2:
        assert case["says"] in err
        assert not any(line.startswith("pass") for line in lines)
    else:
        assert lines[-1].startswith("pass" if status == 0 else "fail: "), lines[-1]
        assert case["says"] in lines[-1], lines[-1]


def test_good_case_figures(tmp_path):
    result = guardring.check(draw("good", tmp_path), "good")
    figures = result.figures

    # 20 x 14 um ring 0.41 um wide; rows of 58 and 37 licon cuts, 55 and 35 mcon cuts
    assert figures["tap_area"] == pytest.approx(2 * 0.41 * (20 + 14) - 4 * 0.41 ** 2)
    assert figures["enclosed_area"] == pytest.approx((20 - 0.82) * (14 - 0.82))
    assert (figures["licon"], figures["mcon"]) == (2 * 58 + 2 * 37, 2 * 55 + 2 * 35)
    # each side row's last cut ends at 13.06 um, and the top row's cuts start at 13.71 um
    assert figures["stretch"] == pytest.approx(0.65)
    shown = [line.split()[:2] for line in result.lines if line.startswith("  ") and "(um)" not in line]
    assert ["diff", "net"] in shown and ["poly", "net"] in shown and ["met2", "pin"] in shown
    assert ["diff", "device"] in shown


def test_missing_file_fails(tmp_path, capsys):
    status, lines, err = run(capsys, tmp_path / "csa.gds")
    assert status == 2 and "no such file" in err


def test_truncated_file_fails(tmp_path, capsys):
    path = draw("good", tmp_path)
    path.write_bytes(path.read_bytes()[:len(path.read_bytes()) // 2])
    status, lines, err = run(capsys, path)
    assert status == 2 and "unreadable GDS" in err


def test_file_that_is_not_gds_fails(tmp_path, capsys):
    path = tmp_path / "good.gds"
    path.write_text("rect mvpsd 0 0 20 0.41\n")
    status, lines, err = run(capsys, path)
    assert status == 2 and "not a GDS file" in err


# REAL LAYOUT
def test_layout_of_the_csa_passes(capsys):
    assert GDS.is_file(), f"{GDS} is missing; make layout writes it"
    status, lines, err = run(capsys, GDS)
    assert status == 0, "\n".join(lines) + err
    assert lines[-1].startswith("pass")


def test_layout_of_the_csa_with_a_notched_ring_fails(tmp_path, capsys):
    assert GDS.is_file(), f"{GDS} is missing; make layout writes it"
    layout = db.Layout()
    layout.read(str(GDS))
    top = layout.cell("csa")
    tap = top.shapes(layout.find_layer(65, 44))
    # a 0.5 um notch through the ring's right side, which runs from x = 80.920 to 81.330 um
    cut = db.Region(tap) - db.Region(db.Box(80800, 20000, 81500, 20500))
    tap.clear()
    tap.insert(cut)
    path = tmp_path / "csa.gds"
    layout.write(str(path))

    status, lines, err = run(capsys, path)
    assert status == 1, "\n".join(lines) + err
    assert lines[-1] == "fail: the p+ tap round in is open, with a gap of about 0.500 um"


def squares(box, rule):
    """Cuts of one of Magic's squares rules in a box, from its border, size and separation."""
    border, size, separation = rule
    across = [(length - 2 * border + separation) // (size + separation) for length in (box[2] - box[0], box[3] - box[1])]
    return max(0, across[0]) * max(0, across[1])


def cut_rule(tech, cif_layer, magic_type):
    """Border, size and separation of the squares rule that makes a cut layer from a Magic type."""
    aliases = {}
    for line in tech.split("\naliases", 1)[1].split("\nend", 1)[0].splitlines():
        words = line.split()
        if len(words) == 2 and not words[0].startswith("#"):
            aliases[words[0]] = words[1].split(",")

    def expand(name):
        name = name.lstrip("*")
        return {name}.union(*(expand(part) for part in aliases.get(name, [])))

    output = tech.split("\ncifoutput", 1)[1].split("\nstyle ", 2)[1]
    for match in re.finditer(rf"^\s*layer\s+{cif_layer}\s+(\S+)\n((?:[ \t]+.*\n)+?)\s*calma", output, re.M):
        types = set().union(*(expand(name) for name in match[1].split(",")))
        squares_line = re.search(r"squares(?:-grid)?\s+(\d+)\s+(\d+)\s+(\d+)", match[2])
        if magic_type in types and squares_line:
            return tuple(int(value) for value in squares_line.groups())
    raise AssertionError(f"no squares rule makes {cif_layer} from {magic_type}")


def test_ring_figures_match_the_magic_drawing():
    """Hand count from the drawn ring's rect lines and the kit's cut rules, against the check's figures.

    This is a count by rule, not a run of Magic; squares-grid aligns cuts to a grid and can place one
    fewer in a row, which is within the tolerance.
    """
    assert TCL.is_file() and GDS.is_file(), "make layout writes build/layout/csa.tcl and build/gds/csa.gds"
    tech = (pdk.kit("sky130A").root() / "libs.tech" / "magic" / "sky130A.tech").read_text()
    # the cif output scales Magic's internal units of 10 nm by 10
    licon_rule, mcon_rule = cut_rule(tech, "CONT", "mvpsc"), cut_rule(tech, "MCON", "mcon")
    assert licon_rule == (0, 170, 170) and mcon_rule == (0, 170, 190)

    drawing = drawn.read_tcl(TCL.read_text())
    rings = drawn.rings(drawing)
    assert len(rings) == 1
    sides = rings[0][1]
    area = sum((box[2] - box[0]) * (box[3] - box[1]) for box in sides)
    for number, first in enumerate(sides):
        for second in sides[number + 1:]:
            width = min(first[2], second[2]) - max(first[0], second[0])
            height = min(first[3], second[3]) - max(first[1], second[1])
            area -= max(0, width) * max(0, height)
    contacts = [box for layer, box in drawing.rects if layer == "mvpsc" and any(drawn.inside(box, side) for side in sides)]
    stacked = [box for layer, box in drawing.rects if layer == "mcon" and any(drawn.inside(box, side) for side in sides)]
    assert len(contacts) == 4 and len(stacked) == 4
    licon = sum(squares(box, licon_rule) for box in contacts)
    mcon = sum(squares(box, mcon_rule) for box in stacked)

    figures = guardring.check(GDS, "csa").figures
    assert figures["tap_area"] == pytest.approx(area * 1e-6, rel=0.02)
    assert figures["licon"] == pytest.approx(licon, rel=0.02)
    assert figures["mcon"] == pytest.approx(mcon, rel=0.02)
