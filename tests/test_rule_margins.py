import math
import random
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from nyatile.cells.rule_margins import main
from nyatile.kits import get_kit

KIT = get_kit("ihp-sg13g2")
ON_KIT = ["--kit", KIT.name]
CELL = "rule_cell"
REPO = Path(__file__).resolve().parents[1]


# LAYOUTS

def write_gds(path, shapes, name=CELL):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for key, box in shapes:
        top.shapes(layout.layer(*KIT.layer(key))).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def nplus_and_tie(gap, y=0.0):
    return [("diff", (0.0, y, 1.0, y + 1.0)),
            ("diff", (gap, y, gap + 1.0, y + 1.0)),
            ("psdm", (gap, y, gap + 1.0, y + 1.0))]


def line_pair(key, width, space, run, x=0.0, length=3.0, neighbour_width=0.2):
    neighbour = x + width + space
    return [(key, (x, 0.0, x + width, length)),
            (key, (neighbour, 0.0, neighbour + neighbour_width, run))]


def measure(tmp_path, capsys, shapes):
    code = main(ON_KIT + [str(write_gds(tmp_path / f"{CELL}.gds", shapes))])
    lines = capsys.readouterr().out.splitlines()
    cell, figures = lines[0].split(": ", 1)
    assert cell == CELL
    tap, wide = figures.split("; ")
    return code, tap, wide, lines


def number(pattern, text):
    found = re.search(pattern, text)
    assert found, text
    return float(found.group(1))


def tie_distance(text):
    return number(r"worst N\+ to tie (-?\d+\.\d+) um", text)


def wide_margin(text):
    return number(r"wide-line worst margin (-?\d+\.\d+) um", text)


# LU.b LIMIT

@pytest.mark.parametrize("gap, code", [(19.99, 0), (20.01, 1)])
def test_tie_distance_either_side_of_the_limit(tmp_path, capsys, gap, code):
    result, tap, wide, lines = measure(tmp_path, capsys, nplus_and_tie(gap))

    assert result == code
    assert gap <= tie_distance(tap) <= gap + 0.005
    assert wide == "no wide line"
    assert any(line.startswith(f"violation: {CELL} LU.b") for line in lines) == (code == 1)


def test_diagonal_tie_distance_matches_hand_calculation(tmp_path, capsys):
    # N+ 0..2 x 0..1 and tie 5..6 x 4..5: the far corner (0, 0) sees the tie corner (5, 4),
    # so the distance is sqrt(5^2 + 4^2) = sqrt(41) = 6.40312 um
    shapes = [("diff", (0.0, 0.0, 2.0, 1.0)), ("diff", (5.0, 4.0, 6.0, 5.0)), ("psdm", (5.0, 4.0, 6.0, 5.0))]

    result, tap, _, _ = measure(tmp_path, capsys, shapes)

    assert result == 0
    assert tie_distance(tap) == pytest.approx(math.sqrt(41), abs=0.005)
    assert "at 0.00" in tap


@pytest.mark.parametrize("order", ["far_first", "far_last"])
def test_larger_of_two_tie_distances_is_reported(tmp_path, capsys, order):
    groups = [(18.0, 0.0), (15.0, 100.0)]
    if order == "far_last":
        groups = [(15.0, 0.0), (18.0, 100.0)]
    far_y = next(y for gap, y in groups if gap == 18.0)
    shapes = [shape for gap, y in groups for shape in nplus_and_tie(gap, y)]

    result, tap, _, _ = measure(tmp_path, capsys, shapes)

    assert result == 0
    assert 18.0 <= tie_distance(tap) <= 18.005
    assert re.search(rf" at \S+ {far_y + 0.5:.3f},", tap), tap


def test_nplus_without_a_tie_is_a_violation(tmp_path, capsys):
    result, tap, _, lines = measure(tmp_path, capsys, [("diff", (0.0, 0.0, 1.0, 1.0))])

    assert result == 1
    assert "no substrate tie within reach" in tap
    assert "has no substrate tie" in lines[1]


def test_nplus_inside_nwell_is_not_measured(tmp_path, capsys):
    shapes = [("diff", (0.0, 0.0, 1.0, 1.0)), ("nwell", (-1.0, -1.0, 2.0, 2.0))]

    result, tap, _, _ = measure(tmp_path, capsys, shapes)

    assert result == 0
    assert tap == "LU.b no N+ outside a well"


# WIDE-LINE LIMITS

@pytest.mark.parametrize("key, width, space, run, rule, required, code", [
    ("met1", 0.31, 0.215, 1.1, "M1.e on Metal1", "m1_wide_space", 1),
    ("met1", 0.31, 0.225, 1.1, "M1.e on Metal1", "m1_wide_space", 0),
    ("met2", 0.40, 0.235, 1.1, "Mn.e on Metal2", "mn_wide_space", 1),
    ("met2", 0.40, 0.245, 1.1, "Mn.e on Metal2", "mn_wide_space", 0),
    ("met1", 10.1, 0.595, 10.1, "M1.f on Metal1", "m1_huge_space", 1),
    ("met1", 10.1, 0.605, 10.1, "M1.f on Metal1", "m1_huge_space", 0),
    ("topmet2", 5.1, 4.99, 51.0, "TM2.bR on TopMetal2", "tm2_wide_space", 1),
    ("topmet2", 5.1, 5.01, 51.0, "TM2.bR on TopMetal2", "tm2_wide_space", 0),
], ids=["M1.e_0.215", "M1.e_0.225", "Mn.e_0.235", "Mn.e_0.245",
        "M1.f_0.595", "M1.f_0.605", "TM2.bR_4.99", "TM2.bR_5.01"])
def test_wide_line_space_either_side_of_the_limit(tmp_path, capsys, key, width, space, run, rule, required, code):
    neighbour = 2.0 if key == "topmet2" else 0.2
    shapes = line_pair(key, width, space, run, length=run + 2.0, neighbour_width=neighbour)

    result, tap, wide, lines = measure(tmp_path, capsys, shapes)

    assert result == code
    assert tap == "LU.b no N+ outside a well"
    assert wide_margin(wide) == pytest.approx(space - KIT.rule(required), abs=1e-9)
    assert f"({rule} at " in wide
    assert any(line.startswith(f"violation: {CELL} {rule.split()[0]}") for line in lines) == (code == 1)


def test_short_run_beside_a_wide_line_does_not_count(tmp_path, capsys):
    result, _, wide, _ = measure(tmp_path, capsys, line_pair("met1", 0.31, 0.215, 0.99))

    assert result == 0
    assert wide.startswith("wide lines on Metal1 with no facing neighbour within")


def test_line_of_exactly_the_width_threshold_is_not_wide(tmp_path, capsys):
    result, _, wide, _ = measure(tmp_path, capsys, line_pair("met1", 0.30, 0.215, 1.1))

    assert result == 0
    assert wide == "no wide line"


def test_notch_in_one_polygon_is_measured(tmp_path, capsys):
    shapes = [("met1", (0.0, 0.0, 2.0, 0.4)), ("met1", (0.0, 0.0, 0.4, 3.0)), ("met1", (0.61, 0.0, 2.0, 3.0))]

    result, _, wide, _ = measure(tmp_path, capsys, shapes)

    assert result == 1
    assert wide_margin(wide) == pytest.approx(-0.01, abs=1e-9)


@pytest.mark.parametrize("order", ["worse_first", "worse_last"])
def test_worse_of_two_wide_line_violations_is_reported(tmp_path, capsys, order):
    spaces = (0.20, 0.21) if order == "worse_first" else (0.21, 0.20)
    shapes = line_pair("met1", 0.31, spaces[0], 1.1) + line_pair("met1", 0.31, spaces[1], 1.1, x=20.0)
    worse_x = 0.0 if order == "worse_first" else 20.0

    result, _, wide, _ = measure(tmp_path, capsys, shapes)

    assert result == 1
    assert wide_margin(wide) == pytest.approx(-0.02, abs=1e-9)
    assert f"at {worse_x + 0.41:.3f} 0.550)" in wide


# NOTHING TO MEASURE

def test_layout_without_nplus_is_reported_plainly(tmp_path, capsys):
    result, tap, _, lines = measure(tmp_path, capsys, line_pair("met1", 0.31, 0.3, 1.1))

    assert result == 0
    assert tap == "LU.b no N+ outside a well"
    assert lines[-1] == "rule margins: 1 cells measured, 0 violations, 0 unreadable inputs"


def test_layout_without_metal_is_reported_plainly(tmp_path, capsys):
    result, _, wide, _ = measure(tmp_path, capsys, nplus_and_tie(3.0))

    assert result == 0
    assert wide == "no wide line"


# UNREADABLE INPUT

def unreadable(tmp_path, name, content):
    path = tmp_path / name
    if content is not None:
        path.write_bytes(content)
    return path


@pytest.mark.parametrize("name, content, message", [
    ("missing.gds", None, "no such GDS file"),
    ("random.gds", random.Random(20).randbytes(2048), "not a GDS file"),
    ("text.gds", b"rule_cell\nthis is a text file, not a layout\n", "not a GDS file"),
], ids=["missing", "random_bytes", "text"])
def test_unreadable_gds_exits_2(tmp_path, capsys, name, content, message):
    good = write_gds(tmp_path / "good.gds", nplus_and_tie(3.0))

    assert main(ON_KIT + [str(good), str(unreadable(tmp_path, name, content))]) == 2

    out = capsys.readouterr().out
    assert message in out
    assert out.splitlines()[-1] == "rule margins: 1 cells measured, 0 violations, 1 unreadable inputs"


def test_two_top_cells_exit_2(tmp_path, capsys):
    layout = db.Layout()
    layout.create_cell("first_top")
    layout.create_cell("second_top")
    layout.write(str(tmp_path / "two.gds"))

    assert main(ON_KIT + [str(tmp_path / "two.gds")]) == 2
    assert "2 top cells" in capsys.readouterr().out


def test_folder_without_gds_exits_2(tmp_path, capsys):
    assert main(ON_KIT + [str(tmp_path)]) == 2
    assert "no *.gds file in folder" in capsys.readouterr().out


# COMMAND LINE

def test_module_on_a_folder(tmp_path):
    folder = tmp_path / "ihp-sg13g2"
    folder.mkdir()
    write_gds(folder / "tie_near.gds", nplus_and_tie(5.0), name="tie_near")
    write_gds(folder / "line_near.gds", line_pair("met1", 0.31, 0.2, 1.1), name="line_near")

    command = [sys.executable, "-m", "nyatile.cells.rule_margins", *ON_KIT, str(folder)]
    run = subprocess.run(command, cwd=REPO, capture_output=True, text=True)

    assert run.returncode == 1, run.stdout + run.stderr
    lines = run.stdout.splitlines()
    assert lines[0].startswith("line_near: LU.b no N+ outside a well; wide-line worst margin -0.020 um (M1.e on Metal1")
    assert lines[1].startswith("violation: line_near M1.e margin -0.020 um")
    assert lines[2].startswith("tie_near: LU.b worst N+ to tie 5.00")
    assert lines[-1] == "rule margins: 2 cells measured, 1 violations, 0 unreadable inputs"


@pytest.mark.parametrize("name, message", [
    ("nokit", "unknown kit 'nokit'"),
    ("sky130A", "kit sky130A has no rule"),
])
def test_kit_without_the_rules_exits_2(tmp_path, capsys, name, message):
    gds = write_gds(tmp_path / f"{CELL}.gds", nplus_and_tie(5.0))
    assert main(["--kit", name, str(gds)]) == 2
    assert message in capsys.readouterr().out
