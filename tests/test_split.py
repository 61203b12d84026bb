from pathlib import Path

import pytest

from nyatile.cells.build import library
from nyatile.cells.digest import layer_digest, main, primitive_views
from nyatile.cells.layout import Canvas
from nyatile.kits import KITS, get_kit

CASES = Path(__file__).parent / "cases" / "primitives"
CELLS = [(kit_name, primitive) for kit_name in KITS for primitive in library(get_kit(kit_name))]


def cell_id(case):
    return f"{case[0]}-{case[1].name}"


@pytest.mark.parametrize("case", CELLS, ids=cell_id)
def test_netlist_and_shapes_match_the_fixtures(case):
    kit_name, primitive = case
    netlist, digest = primitive_views(primitive)
    assert netlist == (CASES / kit_name / f"{primitive.name}.spice").read_text()
    assert digest == (CASES / kit_name / f"{primitive.name}.digest").read_text()


def test_every_fixture_has_its_cell():
    for kit_name in KITS:
        names = {primitive.name for primitive in library(get_kit(kit_name))}
        stems = {path.stem for path in (CASES / kit_name).iterdir()}
        assert stems == names


def test_digest_sees_one_moved_shape(sky130):
    def canvas(x):
        drawn = Canvas(sky130, "probe")
        drawn.box("met1", 0, 0, 500, 500)
        drawn.box("met1", x, 0, x + 500, 500)
        return layer_digest(drawn.layout, drawn.cell)

    assert canvas(1000) == canvas(1000)
    assert canvas(1000) != canvas(1005)


def test_digest_sees_a_moved_label(sky130):
    def canvas(net):
        drawn = Canvas(sky130, "probe")
        drawn.pin("met1", net, drawn.box("met1", 0, 0, 500, 500))
        return layer_digest(drawn.layout, drawn.cell)

    assert canvas("a") != canvas("b")


def test_digest_refuses_an_unknown_kit(tmp_path, capsys):
    assert main(["--kit", "nokit", "--out", str(tmp_path / "out")]) == 2
    assert "known kits are sky130A, ihp-sg13g2" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()
