import numpy as np
import pytest

from meadow import benchmark, lookup, plots, tables


def test_plots_are_drawn_from_the_tables(test_tables, tmp_path):
    written = plots.draw(test_tables[0], tmp_path, lengths=(0.5, 1, 2, 4), corners=("tt",))
    assert sorted(path.name for path in written) == sorted(f"{device}_{name}.png" for device in ("nfet", "pfet")
                                                           for name in plots.PLOTS)
    for path in written:
        assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_plots_need_every_corner(test_tables, tmp_path):
    with pytest.raises(tables.TableError, match="no table for nfet at ss"):
        plots.draw(test_tables[0], tmp_path, corners=("tt", "ss"))


def test_strong_curve_only_falls(test_tables):
    table = lookup.load("nfet", "tt", folder=test_tables[0])
    data = plots.curve(table, 4, strong=True)
    assert np.all(np.diff(data["gm_id"]) <= 0)
    assert data["vgs"][-1] == pytest.approx(3.3)


@pytest.mark.parametrize("ratio, start", [([30, 20, 17, 18, 10, 5], 3), ([18, 17, 16, 10], 0), ([5, 6, 7], 2)])
def test_strong_tail(ratio, start):
    assert lookup.strong_tail(np.array(ratio, dtype=float)) == start


def test_benchmark_agrees_point_by_point(tmp_path):
    result = benchmark.run(tmp_path, lengths=(1.0,), gates=(0.9, 1.0), repeats=1)
    assert result["points"] == 2
    assert result["largest_gm_difference"] < 1e-6
    assert result["one_load_s"] > 0 and result["per_point_s"] > result["one_load_s"]


def test_accuracy_between_grid_points(test_tables, tmp_path):
    # L and VDS between grid points of the test grid
    rows = benchmark.accuracy(tmp_path, test_tables[0], points=((12.0, 1.5, 1.1, 0.0),))
    assert [row["device"] for row in rows] == ["nfet", "pfet"]
    for row in rows:
        assert row["simulated_gm_id"] == pytest.approx(12.0, rel=0.04)
        assert abs(row["id"]) < 0.05 and abs(row["gm"]) < 0.08 and abs(row["cgg"]) < 0.02
        assert abs(row["gds"]) < 0.25


def test_summary_quotes_the_tables(test_tables):
    text = plots.summary(test_tables[0], short=1, long=4)
    rows = [line for line in text.splitlines() if line.startswith("| ") and "Figure" not in line]
    assert len(rows) == 6
    plateau = float(rows[0].split("|")[2].split()[0])
    nfet = lookup.load("nfet", "tt", folder=test_tables[0])
    assert plateau == pytest.approx(nfet.point(width=5, length=1, vgs=0.3, vds=1.5, vsb=0, temp=27)["gm_id"], rel=0.03)
