from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture
def root():
    return ROOT


@pytest.fixture
def design_text():
    return (ROOT / "designs" / "csa.toml").read_text()


def build_tables(folder, grid, grid_file):
    """Both devices at tt on a small grid, built by the command line."""
    import subprocess
    import sys

    result = subprocess.run([sys.executable, "-m", "meadow", "tables", "--grid", grid, "--grid-file",
                             str(ROOT / "tests" / "cases" / grid_file), "--corner", "tt", "--output", str(folder),
                             "--jobs", "2"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


@pytest.fixture(scope="session")
def test_tables(tmp_path_factory):
    """The table tests' grid."""
    folder = tmp_path_factory.mktemp("tables")
    return folder, build_tables(folder, "test", "tables_grid.toml")


@pytest.fixture(scope="session")
def design_tables(tmp_path_factory):
    """27 C only, on a grid around the sizes of designs/csa.toml."""
    folder = tmp_path_factory.mktemp("design_tables")
    build_tables(folder, "design", "design_grid.toml")
    return folder
