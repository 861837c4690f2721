from pathlib import Path

import pytest

from arnica import model
from arnica.design import load_design
from arnica.tables import load_point

ROOT = Path(__file__).resolve().parents[1]


# the committed design and the tt, 27 C switch tables, read once in each test module
@pytest.fixture(scope="module")
def design():
    return load_design(ROOT / "designs" / "sg13g2_1g9.toml")


@pytest.fixture(scope="module")
def devices():
    return model.Devices(load_point("tt", 27, ROOT / "data" / "tables"))
