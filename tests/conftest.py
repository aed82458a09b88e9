from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture
def root():
    return ROOT


@pytest.fixture
def design_text():
    return (ROOT / "designs" / "csa.toml").read_text()


@pytest.fixture(scope="session")
def test_tables(tmp_path_factory):
    """Both devices at tt on the small test grid, built by the command line."""
    import subprocess
    import sys

    folder = tmp_path_factory.mktemp("tables")
    result = subprocess.run([sys.executable, "-m", "meadow", "tables", "--grid", "test", "--grid-file",
                             str(ROOT / "tests" / "cases" / "tables_grid.toml"), "--corner", "tt", "--output",
                             str(folder), "--jobs", "2"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder, result.stdout
