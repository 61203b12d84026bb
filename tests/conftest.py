import pytest

from nyatile.kits import get_kit


@pytest.fixture(scope="session")
def sky130():
    return get_kit("sky130A")
