import json
import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from nyatile.cells.ring_check import RingCheckError, check_manifest, main

CELL = "ring_sub_nmos"
TAP = (65, 44)
PSDM = (94, 20)
LI1 = (67, 20)
MET1 = (68, 20)
POLY = (66, 20)
DIFF = (65, 20)

REPO = Path(__file__).resolve().parents[1]


# RING GEOMETRY

def substrate_ring(x=0.0, y=0.0, width=10.0, height=8.0):
    def loop(gds, enclosure, bar):
        outer = [x - enclosure, y - enclosure, x + width + enclosure, y + height + enclosure]
        inner = [outer[0] + bar, outer[1] + bar, outer[2] - bar, outer[3] - bar]
        return {"gds": list(gds), "outer": [round(v, 3) for v in outer], "inner": [round(v, 3) for v in inner]}

    layers = {
        "tap": loop(TAP, 0.0, 0.29),
        "psdm": loop(PSDM, 0.125, 0.29),
        "li1": loop(LI1, -0.06, 0.17),
        "met1": loop(MET1, -0.03, 0.23),
    }
    return {"kind": "substrate", "layers": layers}


def loop_boxes(outer, inner, gap=None):
    x1, y1, x2, y2 = outer
    ix1, iy1, ix2, iy2 = inner
    if gap is None:
        bottom = [(x1, y1, x2, iy1)]
    else:
        start, width = gap
        bottom = [(x1, y1, start, iy1), (start + width, y1, x2, iy1)]
    return bottom + [(x1, iy2, x2, y2), (x1, iy1, ix1, iy2), (ix2, iy1, x2, iy2)]


def draw_ring(layout, cell, ring, gaps=None):
    gaps = gaps or {}
    for name, entry in ring["layers"].items():
        shapes = cell.shapes(layout.layer(*entry["gds"]))
        for box in loop_boxes(entry["outer"], entry["inner"], gaps.get(name)):
            shapes.insert(db.DBox(*box))


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell(CELL)


def write_cell(folder, layout, rings, name=CELL):
    folder.mkdir(parents=True, exist_ok=True)
    layout.write(str(folder / f"{name}.gds"))
    manifest = folder / f"{name}.rings.json"
    manifest.write_text(json.dumps({"cell": CELL, "kit": "sky130A", "rings": rings}))
    return manifest


def build(tmp_path, gaps=None, name=CELL):
    layout, top = new_layout()
    ring = substrate_ring()
    draw_ring(layout, top, ring, gaps)
    return write_cell(tmp_path / "build" / "sky130A", layout, [ring], name)


def rewrite(manifest, change):
    data = json.loads(manifest.read_text())
    change(data)
    manifest.write_text(json.dumps(data))


def failed(results):
    return [(r.ring, r.layer) for r in results if not r.ok]


# CLOSED RINGS

def test_closed_ring_passes_on_all_layers(tmp_path):
    results = check_manifest(build(tmp_path))

    assert [r.layer for r in results] == ["tap", "psdm", "li1", "met1"]
    assert all(r.ok and r.message == "closed" for r in results)
    assert {(r.cell, r.ring, r.kind) for r in results} == {(CELL, 0, "substrate")}


def test_ring_drawn_in_placed_subcell_passes(tmp_path):
    layout, top = new_layout()
    child = layout.create_cell("ring_placed")
    ring = substrate_ring()
    draw_ring(layout, child, substrate_ring(-20.0, -30.0))
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(20.0, 30.0)))

    results = check_manifest(write_cell(tmp_path, layout, [ring]))

    assert not failed(results)


def test_shapes_outside_the_annulus_are_ignored(tmp_path):
    layout, top = new_layout()
    ring = substrate_ring()
    draw_ring(layout, top, ring)
    top.shapes(layout.layer(*TAP)).insert(db.DBox(2.0, 2.0, 3.0, 3.0))
    top.shapes(layout.layer(*TAP)).insert(db.DBox(9.5, 3.0, 12.0, 3.5))

    assert not failed(check_manifest(write_cell(tmp_path, layout, [ring])))


# GAPS

def test_one_grid_step_gap_in_tap_fails_and_is_located(tmp_path):
    results = check_manifest(build(tmp_path, gaps={"tap": (4.85, 0.005)}))

    assert failed(results) == [(0, "tap")]
    tap = results[0]
    assert tap.message == "gap at 4.850 0.000 4.855 0.290 um"


def test_gap_in_a_side_bar_is_located(tmp_path):
    layout, top = new_layout()
    ring = substrate_ring()
    draw_ring(layout, top, ring)
    tap = top.shapes(layout.layer(*TAP))
    right_bar = next(shape for shape in tap.each() if shape.dbox == db.DBox(9.71, 0.29, 10.0, 7.71))
    tap.erase(right_bar)
    tap.insert(db.DBox(9.71, 0.29, 10.0, 4.0))
    tap.insert(db.DBox(9.71, 4.005, 10.0, 7.71))

    results = check_manifest(write_cell(tmp_path, layout, [ring]))

    assert failed(results) == [(0, "tap")]
    assert results[0].message == "gap at 9.710 4.000 10.000 4.005 um"


def test_two_gaps_are_both_reported(tmp_path):
    layout, top = new_layout()
    ring = substrate_ring()
    draw_ring(layout, top, ring, {"tap": (4.85, 0.005)})
    tap = top.shapes(layout.layer(*TAP))
    top_bar = next(shape for shape in tap.each() if shape.dbox == db.DBox(0.0, 7.71, 10.0, 8.0))
    tap.erase(top_bar)
    tap.insert(db.DBox(0.0, 7.71, 2.0, 8.0))
    tap.insert(db.DBox(2.01, 7.71, 10.0, 8.0))

    results = check_manifest(write_cell(tmp_path, layout, [ring]))

    assert results[0].message == "gap at 4.850 0.000 4.855 0.290 um; gap at 2.000 7.710 2.010 8.000 um"


@pytest.mark.parametrize("bridge", [LI1, POLY, DIFF], ids=["li1", "poly", "diff"])
def test_tap_gap_bridged_by_another_layer_fails(tmp_path, bridge):
    layout, top = new_layout()
    ring = substrate_ring()
    draw_ring(layout, top, ring, {"tap": (4.85, 0.005)})
    top.shapes(layout.layer(*bridge)).insert(db.DBox(4.7, 0.0, 5.0, 0.29))

    results = check_manifest(write_cell(tmp_path, layout, [ring]))

    assert failed(results) == [(0, "tap")]
    assert results[0].message.startswith("gap at 4.850 0.000 4.855 0.290")


def test_layer_without_shapes_fails(tmp_path):
    manifest = build(tmp_path)
    rewrite(manifest, lambda data: data["rings"][0]["layers"].update(
        nsdm={"gds": [93, 44], "outer": [-0.125, -0.125, 10.125, 8.125], "inner": [0.165, 0.165, 9.835, 7.835]}))

    results = check_manifest(manifest)

    assert failed(results) == [(0, "nsdm")]
    assert "no shapes on 93/44" in results[-1].message


def test_layer_with_shapes_only_away_from_the_ring_fails(tmp_path):
    layout, top = new_layout()
    ring = substrate_ring()
    draw_ring(layout, top, ring)
    top.shapes(layout.layer(*POLY)).insert(db.DBox(3.0, 3.0, 4.0, 4.0))
    ring["layers"]["poly"] = {"gds": list(POLY), "outer": [0.0, 0.0, 10.0, 8.0], "inner": [0.29, 0.29, 9.71, 7.71]}

    results = check_manifest(write_cell(tmp_path, layout, [ring]))

    assert failed(results) == [(0, "poly")]
    assert results[-1].message == "gap at 0.000 0.000 10.000 8.000 um"


# TWO RINGS

@pytest.mark.parametrize("gap_first", [False, True], ids=["closed_first", "gap_first"])
def test_two_rings_one_with_a_gap_fail(tmp_path, gap_first):
    layout, top = new_layout()
    closed = substrate_ring()
    open_ring = substrate_ring(20.0)
    draw_ring(layout, top, closed)
    draw_ring(layout, top, open_ring, {"tap": (24.85, 0.005)})
    rings = [open_ring, closed] if gap_first else [closed, open_ring]

    manifest = write_cell(tmp_path, layout, rings)
    results = check_manifest(manifest)

    gap_index = 0 if gap_first else 1
    assert failed(results) == [(gap_index, "tap")]
    assert len(results) == 8
    assert main([str(manifest)]) == 1


def test_nested_rings_are_judged_apart(tmp_path):
    layout, top = new_layout()
    outer_ring = substrate_ring(-5.0, -5.0, 20.0, 18.0)
    inner_ring = substrate_ring()
    draw_ring(layout, top, outer_ring, {"tap": (0.0, 0.005)})
    draw_ring(layout, top, inner_ring)

    results = check_manifest(write_cell(tmp_path, layout, [outer_ring, inner_ring]))

    assert failed(results) == [(0, "tap")]
    assert results[0].message == "gap at 0.000 -5.000 0.005 -4.710 um"


# UNREADABLE INPUT

def test_garbled_gds_is_an_error(tmp_path):
    manifest = build(tmp_path)
    manifest.with_name(f"{CELL}.gds").write_bytes(random.Random(130).randbytes(4096))

    with pytest.raises(RingCheckError, match="not a GDS file"):
        check_manifest(manifest)


def test_truncated_gds_is_an_error(tmp_path):
    manifest = build(tmp_path)
    gds = manifest.with_name(f"{CELL}.gds")
    gds.write_bytes(gds.read_bytes()[:100])

    with pytest.raises(RingCheckError, match="cannot read GDS"):
        check_manifest(manifest)


def test_missing_gds_is_an_error(tmp_path):
    manifest = build(tmp_path)
    manifest.with_name(f"{CELL}.gds").unlink()

    with pytest.raises(RingCheckError, match="no such GDS file"):
        check_manifest(manifest)


def test_missing_top_cell_is_an_error(tmp_path):
    manifest = build(tmp_path)
    rewrite(manifest, lambda data: data.update(cell="ring_well_pmos"))

    with pytest.raises(RingCheckError, match="no cell 'ring_well_pmos'"):
        check_manifest(manifest)


def test_missing_manifest_is_an_error(tmp_path):
    with pytest.raises(RingCheckError, match="no such manifest"):
        check_manifest(tmp_path / f"{CELL}.rings.json")


def test_manifest_that_is_not_json_is_an_error(tmp_path):
    manifest = build(tmp_path)
    manifest.write_text('{"cell": "ring_sub_nmos", "rings": [')

    with pytest.raises(RingCheckError, match="not JSON"):
        check_manifest(manifest)


def test_manifest_with_another_name_is_an_error(tmp_path):
    manifest = build(tmp_path)
    renamed = manifest.rename(manifest.with_name("rings.json"))

    with pytest.raises(RingCheckError, match="does not end in"):
        check_manifest(renamed)


def drop(*keys):
    def change(data):
        entry = data
        for key in keys[:-1]:
            entry = entry[key]
        del entry[keys[-1]]
    return change


@pytest.mark.parametrize("keys", [
    ("cell",),
    ("kit",),
    ("rings",),
    ("rings", 0, "kind"),
    ("rings", 0, "layers"),
    ("rings", 0, "layers", "tap", "gds"),
    ("rings", 0, "layers", "li1", "outer"),
    ("rings", 0, "layers", "met1", "inner"),
], ids=lambda keys: "-".join(str(key) for key in keys))
def test_manifest_missing_a_key_is_an_error(tmp_path, keys):
    manifest = build(tmp_path)
    rewrite(manifest, drop(*keys))

    with pytest.raises(RingCheckError, match=f"lacks '{keys[-1]}'"):
        check_manifest(manifest)


@pytest.mark.parametrize("rings", [[], {}, [{"kind": "substrate", "layers": {}}]], ids=["no_rings", "rings_object", "no_layers"])
def test_manifest_without_rings_or_layers_is_an_error(tmp_path, rings):
    manifest = build(tmp_path)
    rewrite(manifest, lambda data: data.update(rings=rings))

    with pytest.raises(RingCheckError, match="not a non-empty"):
        check_manifest(manifest)


@pytest.mark.parametrize("inner", [
    [0.0, 0.29, 9.71, 7.71],
    [0.29, 0.29, 10.0, 7.71],
    [-1.0, -1.0, 11.0, 9.0],
    [12.0, 0.29, 14.0, 7.71],
], ids=["touching_left", "touching_right", "around_outer", "beside_outer"])
def test_inner_box_not_inside_outer_is_an_error(tmp_path, inner):
    manifest = build(tmp_path)
    rewrite(manifest, lambda data: data["rings"][0]["layers"]["tap"].update(inner=inner))

    with pytest.raises(RingCheckError, match="not strictly inside"):
        check_manifest(manifest)


@pytest.mark.parametrize("outer", [
    [0.0, 0.0, 10.0],
    [0.0, 0.0, 10.0, 8.0, 1.0],
    [0.0, "0", 10.0, 8.0],
    [0.0, True, 10.0, 8.0],
    [10.0, 0.0, 0.0, 8.0],
    "0 0 10 8",
], ids=["three", "five", "string_item", "bool_item", "reversed", "string"])
def test_malformed_box_is_an_error(tmp_path, outer):
    manifest = build(tmp_path)
    rewrite(manifest, lambda data: data["rings"][0]["layers"]["tap"].update(outer=outer))

    with pytest.raises(RingCheckError, match="tap outer is not"):
        check_manifest(manifest)


@pytest.mark.parametrize("gds", [[65], [65, 44, 0], ["65", 44], [65, -1]])
def test_malformed_gds_number_is_an_error(tmp_path, gds):
    manifest = build(tmp_path)
    rewrite(manifest, lambda data: data["rings"][0]["layers"]["tap"].update(gds=gds))

    with pytest.raises(RingCheckError, match="gds is not"):
        check_manifest(manifest)


# COMMAND LINE

def test_cli_closed_ring_exits_0(tmp_path, capsys):
    manifest = build(tmp_path)

    assert main([str(manifest)]) == 0

    lines = capsys.readouterr().out.splitlines()
    assert lines == [
        f"{CELL} ring 0 substrate tap: closed",
        f"{CELL} ring 0 substrate psdm: closed",
        f"{CELL} ring 0 substrate li1: closed",
        f"{CELL} ring 0 substrate met1: closed",
        "guard rings: 1 closed, 0 open",
    ]


def test_cli_gap_exits_1(tmp_path, capsys):
    manifest = build(tmp_path, gaps={"tap": (4.85, 0.005)})

    assert main([str(manifest)]) == 1

    lines = capsys.readouterr().out.splitlines()
    assert f"{CELL} ring 0 substrate tap: gap at 4.850 0.000 4.855 0.290 um" in lines
    assert lines[-1] == "guard rings: 0 closed, 1 open"


def test_cli_folder_checks_every_manifest(tmp_path, capsys):
    folder = tmp_path / "build" / "sky130A"
    build(tmp_path, name="ring_a")
    build(tmp_path, name="ring_b")

    assert main([str(folder)]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "guard rings: 2 closed, 0 open"

    build(tmp_path, gaps={"li1": (1.0, 0.005)}, name="ring_c")

    assert main([str(folder)]) == 1
    assert capsys.readouterr().out.splitlines()[-1] == "guard rings: 2 closed, 1 open"


def test_cli_folder_without_manifest_exits_1(tmp_path, capsys):
    (tmp_path / f"{CELL}.gds").write_bytes(b"")

    assert main([str(tmp_path)]) == 1

    out = capsys.readouterr().out
    assert "no *.rings.json manifest in folder" in out
    assert out.splitlines()[-1] == "guard rings: 0 closed, 0 open"


def test_cli_error_exits_1_even_beside_a_closed_ring(tmp_path, capsys):
    closed = build(tmp_path)

    assert main([str(closed), str(tmp_path / "missing.rings.json")]) == 1

    out = capsys.readouterr().out
    assert "error:" in out and "no such manifest" in out
    assert out.splitlines()[-1] == "guard rings: 1 closed, 0 open"


def test_cli_garbled_gds_exits_1(tmp_path, capsys):
    manifest = build(tmp_path)
    manifest.with_name(f"{CELL}.gds").write_bytes(random.Random(7).randbytes(1024))

    assert main([str(manifest)]) == 1
    assert "not a GDS file" in capsys.readouterr().out


def test_cli_without_paths_exits_1(capsys):
    assert main([]) == 1


def test_module_entry_point_exit_codes(tmp_path):
    closed = build(tmp_path / "closed")
    open_ring = build(tmp_path / "open", gaps={"tap": (4.85, 0.005)})

    def run(path):
        command = [sys.executable, "-m", "nyatile.cells.ring_check", str(path)]
        return subprocess.run(command, cwd=REPO, capture_output=True, text=True)

    passed = run(closed)
    assert passed.returncode == 0, passed.stdout + passed.stderr
    assert passed.stdout.splitlines()[-1] == "guard rings: 1 closed, 0 open"

    assert run(open_ring).returncode == 1
    assert run(tmp_path / "nowhere").returncode == 1
