import copy
from pathlib import Path

import pytest

from pukeko_shaper import sizing

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="session")
def committed_design():
    return sizing.load_design(ROOT / "design" / "scsr_dac.toml")


@pytest.fixture
def design(committed_design):
    return copy.deepcopy(committed_design)
