import json
from pathlib import Path

import pytest

from nyatile.cells import ring_check
from nyatile.cells.build import build, library, schematics
from nyatile.comparator.decks import DECKS
from nyatile.kits import KitError


def test_build_writes_every_view(kit, tmp_path):
    names = build(kit.name, tmp_path)
    drawn = [primitive.name for primitive in library(kit)]
    undrawn = [circuit.name for circuit in schematics(kit)]
    assert names == drawn + undrawn + [f"{bench}.sp" for bench in DECKS]
    for name in drawn:
        assert (tmp_path / f"{name}.gds").stat().st_size > 0
    for name in drawn + undrawn:
        assert (tmp_path / f"{name}.spice").read_text().startswith(f"* {name} on {kit.name}")
    assert undrawn == ["comparator", "bias_reference"] and not (tmp_path / "comparator.gds").exists()


def test_built_decks_equal_the_committed_ones(kit, tmp_path):
    build(kit.name, tmp_path)
    root = Path(__file__).resolve().parents[1]
    for bench in DECKS:
        committed = root / "benches" / bench / f"{kit.name}.sp"
        assert (tmp_path / f"{bench}.sp").read_text() == committed.read_text(), committed


def test_both_kits_build_the_same_cells(sky130, ihp):
    assert [primitive.name for primitive in library(sky130)] == [primitive.name for primitive in library(ihp)]


def test_every_ring_of_the_library_is_closed(kit, tmp_path, capsys):
    build(kit.name, tmp_path)
    manifests = sorted(tmp_path.glob("*.rings.json"))

    # only the arrays with a tap strip go without a ring
    ringed = {primitive.name for primitive in library(kit) if not primitive.name.startswith("mos_array")}
    assert {path.name.removesuffix(".rings.json") for path in manifests} == ringed
    kinds = {ring["kind"] for path in manifests for ring in json.loads(path.read_text())["rings"]}
    assert kinds == {"substrate", "well"}
    assert ring_check.main([str(tmp_path)]) == 0
    assert f"guard rings: {len(manifests)} closed, 0 open" in capsys.readouterr().out


def test_unknown_kit_fails_the_build(tmp_path):
    with pytest.raises(KitError):
        build("nokit", tmp_path)
