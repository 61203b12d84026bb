import pytest

from nyatile.kits import get_kit


@pytest.fixture(scope="session")
def sky130():
    return get_kit("sky130A")


@pytest.fixture(scope="session")
def ihp():
    return get_kit("ihp-sg13g2")


@pytest.fixture(scope="session", params=["sky130A", "ihp-sg13g2"])
def kit(request):
    return get_kit(request.param)
