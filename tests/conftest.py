from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture
def root():
    return ROOT


@pytest.fixture
def design_text():
    return (ROOT / "designs" / "csa.toml").read_text()
