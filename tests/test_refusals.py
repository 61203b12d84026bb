import math
import re
import subprocess
import sys
from fractions import Fraction

import numpy
import pytest

from nyatile.cells import build
from nyatile.cells.circuit import CircuitError
from nyatile.cells.primitives import cc_pair, mirror, mos_array, res_strip
from nyatile.cells.primitives.base import LARGEST_SIZE
from nyatile.cells.spice import subcircuit

TRANSISTORS = [
    lambda kit, **given: mos_array(kit, **given),
    lambda kit, **given: cc_pair(kit, **given),
    lambda kit, **given: mirror(kit, **given),
]
FAMILIES = ["mos_array", "cc_pair", "mirror"]


def refused(match, call, *args, **given):
    with pytest.raises(CircuitError, match=match):
        call(*args, **given)


def one_step_less(value, kit):
    return round(value - kit.grid, 3)


def one_step_more(value, kit):
    return round(value + kit.grid, 3)


# THE CASES OF THE REPORT

def test_sky130_resistor_of_a_width_without_a_model_is_refused(sky130):
    refused(r"w = 1\.0 is refused: the resistor widths of sky130A are 0\.35, 0\.69, 1\.41, 2\.85, 5\.73 um",
            res_strip, sky130, w=1.0)


def test_ihp_resistor_takes_any_width_from_its_least(ihp):
    text = subcircuit(res_strip(ihp, w=1.0, segments=1).circuit)
    assert "rppd w=1u l=0.5u" in text


@pytest.mark.parametrize("family", TRANSISTORS, ids=FAMILIES)
@pytest.mark.parametrize("kind", ["xmos", "res", None])
def test_unknown_kind_is_refused(kit, family, kind):
    refused(rf"kind = {kind!r} is refused: the transistor kinds of {kit.name} are nmos, pmos", family, kit, kind=kind)


@pytest.mark.parametrize("family", TRANSISTORS, ids=FAMILIES)
@pytest.mark.parametrize("parameter", ["w", "l"])
@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf, 0.0, -1.0, "1.0", None, True])
def test_size_that_is_not_finite_and_positive_is_refused(kit, family, parameter, value):
    refused(rf"{parameter} = .* is refused: a size is a finite number of um above zero",
            family, kit, **{parameter: value})


@pytest.mark.parametrize("parameter", ["w", "l"])
@pytest.mark.parametrize("value", [math.nan, math.inf, 0.0, -2.0, "2"])
def test_resistor_size_that_is_not_finite_and_positive_is_refused(kit, parameter, value):
    refused(rf"{parameter} = .* is refused: a size is a finite number of um above zero",
            res_strip, kit, **{parameter: value})


def test_build_of_an_unknown_kit_prints_one_line_and_exits_2(tmp_path):
    out = tmp_path / "out"
    run = subprocess.run([sys.executable, "-m", "nyatile.cells.build", "--kit", "nokit", "--out", str(out)],
                         capture_output=True, text=True)
    assert run.returncode == 2
    assert run.stderr == "build: unknown kit 'nokit': known kits are sky130A, ihp-sg13g2\n"
    assert run.stdout == ""
    assert not out.exists()


# EACH LIMIT FROM BOTH SIDES

@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_least_width_is_drawn_and_one_grid_step_less_refused(kit, kind):
    w, l = kit.min_device[kind]
    mos_array(kit, kind, w, 1.0).layout()
    refused(rf"w = {one_step_less(w, kit)} is refused: the least {kind} width on {kit.name} is {w} um",
            mos_array, kit, kind, one_step_less(w, kit), 1.0)


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_least_length_is_drawn_and_one_grid_step_less_refused(kit, kind):
    w, l = kit.min_device[kind]
    mos_array(kit, kind, 1.0, l).layout()
    refused(rf"l = {one_step_less(l, kit)} is refused: the least {kind} length on {kit.name} is {l} um",
            mos_array, kit, kind, 1.0, one_step_less(l, kit))


def test_least_resistor_is_drawn_and_one_grid_step_less_refused(kit):
    w, l = kit.min_device["res"]
    res_strip(kit, w, l, segments=1).layout()
    refused(rf"w = {one_step_less(w, kit)} is refused: the least res width on {kit.name} is {w} um",
            res_strip, kit, one_step_less(w, kit), l)
    refused(rf"l = {one_step_less(l, kit)} is refused: the least res length on {kit.name} is {l} um",
            res_strip, kit, w, one_step_less(l, kit))


@pytest.mark.parametrize("w", [0.35, 0.69, 1.41, 2.85, 5.73])
def test_each_sky130_resistor_width_is_drawn_and_its_neighbours_refused(sky130, w):
    res_strip(sky130, w, 1.0, segments=1).layout()
    for other in (round(w - 0.005, 3), round(w + 0.005, 3)):
        refused(rf"w = {other} is refused: ", res_strip, sky130, other, 1.0)


def test_ihp_resistor_widths_just_above_the_least_are_drawn(ihp):
    for w in (0.505, 0.75, 3.0):
        res_strip(ihp, w, 0.5, segments=1).layout()


def test_size_off_the_grid_is_refused(kit):
    refused(rf"l = 1.002 is refused: sizes on {kit.name} lie on its {kit.grid} um grid", mos_array, kit, "nmos", 1.0, 1.002)
    refused(rf"w = 1.002 is refused: sizes on {kit.name} lie on its", mirror, kit, "nmos", 1.002, 1.0)


@pytest.mark.parametrize("fingers, drawn", [(2, True), (1, False), (0, False), (3, False), (4, True)])
def test_finger_count_either_side_of_its_limits(kit, fingers, drawn):
    if drawn:
        mos_array(kit, "nmos", 1.0, 0.5, fingers).layout()
    else:
        refused(rf"fingers = {fingers} is refused: fingers is an even number of at least 2",
                mos_array, kit, "nmos", 1.0, 0.5, fingers)


@pytest.mark.parametrize("units, drawn", [(2, True), (1, False), (3, False), (4, True)])
def test_pair_units_either_side_of_their_limits(kit, units, drawn):
    if drawn:
        cc_pair(kit, "nmos", 1.0, 0.5, units=units).layout()
    else:
        refused(rf"units = {units} is refused: units is an even number of at least 2",
                cc_pair, kit, "nmos", 1.0, 0.5, units=units)


@pytest.mark.parametrize("call, least", [
    (lambda kit, count: mirror(kit, "nmos", 1.0, 1.0, units=count), ("units", 1)),
    (lambda kit, count: res_strip(kit, segments=count), ("segments", 1)),
    (lambda kit, count: res_strip(kit, dummies=count), ("dummies", 0)),
    (lambda kit, count: mos_array(kit, "nmos", 1.0, 0.15, dummies=count), ("dummies", 0)),
    (lambda kit, count: cc_pair(kit, "nmos", 1.0, 0.5, dummies=count), ("dummies", 0)),
])
def test_other_counts_either_side_of_their_least(kit, call, least):
    parameter, value = least
    call(kit, value).layout()
    refused(rf"{parameter} = {value - 1} is refused: {parameter} is a whole number of at least {value}",
            call, kit, value - 1)


@pytest.mark.parametrize("fingers", [2.0, math.nan, "2", True, None])
def test_count_that_is_not_a_whole_number_is_refused(sky130, fingers):
    refused("fingers = .* is refused: fingers is an even number of at least 2", mos_array, sky130, fingers=fingers)


# EACH UPPER BOUND FROM BOTH SIDES

@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_largest_transistor_size_is_drawn_and_one_grid_step_more_refused(kit, kind):
    least_w, least_l = kit.min_device[kind]
    most_w, most_l = LARGEST_SIZE[kind]
    mos_array(kit, kind, most_w, 1.0, tie="ring").layout()
    mos_array(kit, kind, 1.0, most_l).layout()
    wide, long = one_step_more(most_w, kit), one_step_more(most_l, kit)
    refused(rf"w = {wide} is refused: the {kind} width on {kit.name} runs from {least_w} to 100 um",
            mos_array, kit, kind, wide, 1.0)
    refused(rf"l = {long} is refused: the {kind} length on {kit.name} runs from {least_l} to 20 um",
            mos_array, kit, kind, 1.0, long)


def test_largest_resistor_is_drawn_and_one_grid_step_more_refused(kit):
    least_w, least_l = kit.min_device["res"]
    most_w, most_l = LARGEST_SIZE["res"]

    # sky130A draws only the widths that have a model, the widest of them below the bound
    widest = max(kit.resistor_widths, default=most_w)
    res_strip(kit, widest, most_l, segments=1).layout()
    refused(rf"w = {one_step_more(most_w, kit)} is refused: the res width on {kit.name} runs from {least_w} to 20 um",
            res_strip, kit, one_step_more(most_w, kit), least_l)
    refused(rf"l = {one_step_more(most_l, kit)} is refused: the res length on {kit.name} runs from {least_l} to 100 um",
            res_strip, kit, widest, one_step_more(most_l, kit))


@pytest.mark.parametrize("family", TRANSISTORS, ids=FAMILIES)
@pytest.mark.parametrize("parameter", ["w", "l"])
@pytest.mark.parametrize("value", [1e308, 1e20, 1e7, 100.005])
def test_huge_transistor_size_is_refused_as_too_large(kit, family, parameter, value):
    refused(rf"{parameter} = {re.escape(repr(value))} is refused: the nmos (width|length) on {kit.name} runs from ",
            family, kit, **{parameter: value})


@pytest.mark.parametrize("parameter", ["w", "l"])
@pytest.mark.parametrize("value", [1e308, 1e20, 1e7])
def test_huge_resistor_size_is_refused_as_too_large(kit, parameter, value):
    refused(rf"{parameter} = {re.escape(repr(value))} is refused: the res (width|length) on {kit.name} runs from ",
            res_strip, kit, **{parameter: value})


def test_integer_too_large_for_a_float_is_refused(kit):
    refused(r"w = 1000.* is refused: a size is a finite number of um above zero", mos_array, kit, w=10 ** 400)


COUNT_BOUNDS = [
    ("fingers", 256, 2, lambda kit, count: mos_array(kit, "nmos", 1.0, 0.15, fingers=count)),
    ("units", 32, 2, lambda kit, count: cc_pair(kit, "nmos", 1.0, 0.5, units=count)),
    ("units", 32, 2, lambda kit, count: cc_pair(kit, "nmos", 1.0, 0.5, units=count, rows=2)),
    ("units", 64, 1, lambda kit, count: mirror(kit, "nmos", 1.0, 0.5, ratio=(1, 1), units=count)),
    ("segments", 128, 1, lambda kit, count: res_strip(kit, segments=count)),
    ("dummies", 8, 1, lambda kit, count: mos_array(kit, "nmos", 1.0, 0.15, dummies=count)),
    ("dummies", 8, 1, lambda kit, count: cc_pair(kit, "nmos", 1.0, 0.5, dummies=count)),
    ("dummies", 8, 1, lambda kit, count: cc_pair(kit, "nmos", 1.0, 0.5, dummies=count, rows=2)),
    ("dummies", 8, 1, lambda kit, count: mirror(kit, "nmos", 1.0, 0.5, dummies=count)),
    ("dummies", 8, 1, lambda kit, count: res_strip(kit, dummies=count)),
]
COUNT_IDS = ["mos_array", "cc_pair", "cc_pair_2d", "mirror", "res_strip",
             "mos_array_dummies", "cc_pair_dummies", "cc_pair_2d_dummies", "mirror_dummies", "res_strip_dummies"]


@pytest.mark.parametrize("parameter, most, step, call", COUNT_BOUNDS, ids=COUNT_IDS)
def test_largest_count_is_drawn_and_one_step_more_refused(kit, parameter, most, step, call):
    call(kit, most).layout()
    refused(rf"{parameter} = {most + step} is refused: {parameter} is (a whole|an even) number of at least \d+ "
            rf"and at most {most}\Z", call, kit, most + step)


def test_largest_mirror_ratio_is_drawn_and_one_more_refused(kit):
    mirror(kit, "nmos", 1.0, 0.5, ratio=(64, 64)).layout()
    mirror(kit, "nmos", 1.0, 0.5, ratio=(1, 64)).layout()
    for ratio in [(1, 65), (65, 1), (1, 2000)]:
        refused(r"ratio = .* is refused: the ratio is two whole numbers of at least 1 and at most 64",
                mirror, kit, ratio=ratio)


def test_mirror_row_of_256_fingers_is_drawn_and_one_unit_more_refused(kit):
    mirror(kit, "nmos", 1.0, 0.5, ratio=(1, 63), units=2).layout()
    refused(r"units = 2 is refused: a mirror row holds at most 256 fingers, "
            r"so with ratio \(1, 64\) units is at most 1\Z",
            mirror, kit, ratio=(1, 64), units=2)
    refused(r"units = 3 is refused: a mirror row holds at most 256 fingers, "
            r"so with ratio \(1, 63\) units is at most 2\Z",
            mirror, kit, ratio=(1, 63), units=3)


@pytest.mark.parametrize("parameter, value, call", [
    ("fingers", 20000, lambda kit, count: mos_array(kit, fingers=count, tie="ring")),
    ("segments", 5000, lambda kit, count: res_strip(kit, segments=count)),
    ("units", 1000, lambda kit, count: cc_pair(kit, units=count)),
    ("dummies", 1000, lambda kit, count: res_strip(kit, dummies=count)),
], ids=["fingers", "segments", "units", "dummies"])
def test_count_far_above_its_bound_is_refused_before_drawing(kit, parameter, value, call):
    refused(rf"{parameter} = {value} is refused: ", call, kit, value)


# ANY NUMBER TYPE

@pytest.mark.parametrize("given, plain", [(Fraction(1, 1), 1.0), (Fraction(3, 2), 1.5), (numpy.float64(1.0), 1.0),
                                          (numpy.int64(2), 2.0), (1, 1.0)], ids=str)
def test_size_of_any_real_type_is_written_as_its_float(kit, given, plain):
    for family in TRANSISTORS:
        drawn = family(kit, w=given, name="cell")
        assert subcircuit(drawn.circuit) == subcircuit(family(kit, w=plain, name="cell").circuit)
        assert all(type(device.params["w"]) is float for device in drawn.circuit.devices)
    drawn = res_strip(kit, l=given, segments=1, name="cell")
    assert subcircuit(drawn.circuit) == subcircuit(res_strip(kit, l=plain, segments=1, name="cell").circuit)
    mos_array(kit, w=given).layout()


def test_fraction_off_the_grid_is_refused(kit):
    refused(rf"w = 1\.333.* is refused: sizes on {kit.name} lie on its", mos_array, kit, w=Fraction(4, 3))


@pytest.mark.parametrize("integer", [numpy.int64, numpy.int32, numpy.uint16], ids=lambda kind: kind.__name__)
def test_every_count_takes_any_integer_type(kit, integer):
    cells = [
        (lambda count: mos_array(kit, fingers=count(4), dummies=count(2))),
        (lambda count: cc_pair(kit, units=count(2), dummies=count(1), rows=count(2))),
        (lambda count: mirror(kit, ratio=(count(1), count(2)), units=count(2), dummies=count(1))),
        (lambda count: res_strip(kit, segments=count(2), dummies=count(1))),
    ]
    for cell in cells:
        drawn = cell(integer)
        assert subcircuit(drawn.circuit) == subcircuit(cell(int).circuit)
        drawn.layout()


COUNTS = [(mos_array, "fingers"), (mos_array, "dummies"), (cc_pair, "units"), (cc_pair, "dummies"),
          (cc_pair, "rows"), (mirror, "units"), (mirror, "dummies"), (res_strip, "segments"), (res_strip, "dummies")]


@pytest.mark.parametrize("family, parameter", COUNTS, ids=[f"{family.__name__}-{name}" for family, name in COUNTS])
@pytest.mark.parametrize("value", [2.0, numpy.float64(2.0), Fraction(2, 1)], ids=["float", "numpy", "fraction"])
def test_every_count_given_as_a_float_is_refused(kit, family, parameter, value):
    refused(rf"{parameter} = .* is refused: ", family, kit, **{parameter: value})


@pytest.mark.parametrize("ratio", [(1.0, 2.0), (1, numpy.float64(2.0)), (Fraction(1, 1), 2)], ids=str)
def test_mirror_ratio_given_as_floats_is_refused(kit, ratio):
    refused(r"ratio = .* is refused: the ratio is two whole numbers", mirror, kit, ratio=ratio)


# OTHER PARAMETERS

def test_unknown_tie_is_refused(kit):
    for family in TRANSISTORS:
        refused(r"tie = 'well' is refused: the array is tied by 'strip' or 'ring'", family, kit, tie="well")


def test_two_row_pair_with_a_strip_tie_is_refused(kit):
    refused(r"tie = 'strip' is refused: the array is tied by 'ring'", cc_pair, kit, rows=2, tie="strip")


@pytest.mark.parametrize("rows", [0, 3, True, "2"])
def test_pair_rows_other_than_one_or_two_are_refused(kit, rows):
    refused(r"rows = .* is refused: a pair is drawn in one or two rows", cc_pair, kit, rows=rows)


@pytest.mark.parametrize("ratio", [(0, 2), (1, 0), (1,), (1, 2, 3), "12", (1.5, 2), None])
def test_mirror_ratio_that_is_not_two_whole_numbers_is_refused(kit, ratio):
    refused(r"ratio = .* is refused: the ratio is two whole numbers of at least 1", mirror, kit, ratio=ratio)


@pytest.mark.parametrize("name", ["", "1cell", "cell name", "../cell", "cell.gds", 7])
def test_cell_name_that_is_not_an_identifier_is_refused(kit, name):
    refused(r"name = .* is refused: a cell name begins with a letter", mos_array, kit, name=name)
    refused(r"name = .* is refused: a cell name begins with a letter", res_strip, kit, name=name)


def test_kit_given_by_name_is_refused():
    refused(r"kit = 'sky130A' is refused: pass a kit description", mos_array, "sky130A")
    refused(r"kit = 'nokit' is refused: pass a kit description", res_strip, "nokit")


# THE BUILD COMMAND

def test_refused_cell_leaves_no_file_and_one_line(sky130, tmp_path, monkeypatch, capsys):
    def library(kit):
        return [mos_array(kit, "nmos", 1.0, 0.15, name="good"),
                mos_array(kit, "nmos", 40.0, 1.0, name="too_wide_for_its_strip")]

    monkeypatch.setattr(build, "library", library)
    out = tmp_path / "out"
    assert build.main(["--kit", "sky130A", "--out", str(out)]) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.count("\n") == 1
    assert captured.err.startswith("build: too_wide_for_its_strip: the far edge of the fingers lies")
    assert not out.exists()


def test_refused_parameter_in_the_library_exits_2(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(build, "library", lambda kit: [mos_array(kit, "xmos")])
    assert build.main(["--kit", "ihp-sg13g2", "--out", str(tmp_path / "out")]) == 2
    assert capsys.readouterr().err == "build: kind = 'xmos' is refused: the transistor kinds of ihp-sg13g2 are nmos, pmos\n"
    assert not (tmp_path / "out").exists()


def test_folder_that_cannot_be_made_prints_one_line_and_exits_2(kit):
    run = subprocess.run([sys.executable, "-m", "nyatile.cells.build", "--kit", kit.name, "--out", "/proc/x"],
                         capture_output=True, text=True)
    assert run.returncode == 2
    assert run.stdout == ""
    assert run.stderr.count("\n") == 1
    assert run.stderr.startswith("build: out = '/proc/x' is refused: '/proc/x' cannot be written (")


@pytest.mark.parametrize("target", ["file", "/dev/null"])
def test_out_that_names_a_file_is_refused(kit, tmp_path, capsys, target):
    out = tmp_path / "file" if target == "file" else target
    if target == "file":
        out.write_text("kept\n")
    assert build.main(["--kit", kit.name, "--out", str(out)]) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err == (f"build: out = '{out}' is refused: "
                            "a file of that name is there, and the cells need a folder\n")
    if target == "file":
        assert out.read_text() == "kept\n"


@pytest.mark.parametrize("view", ["mirror_nmos.spice", "res_strip_wide.gds", "cc_pair_nmos.rings.json",
                                  "left_over.rings.json"])
def test_view_that_is_a_folder_is_refused_before_any_is_written(kit, tmp_path, capsys, view):
    out = tmp_path / "out"
    (out / view).mkdir(parents=True)
    assert build.main(["--kit", kit.name, "--out", str(out)]) == 2
    assert capsys.readouterr().err == (f"build: out = '{out}' is refused: "
                                       f"'{out / view}' is a folder, where a view is written\n")
    assert [path.name for path in out.iterdir()] == [view]


def test_empty_out_is_refused_and_the_current_folder_left_alone(kit, tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert build.main(["--kit", kit.name, "--out", ""]) == 2
    assert capsys.readouterr().err == ("build: out = '' is refused: "
                                       "name the folder for the cells, such as build/sky130A\n")
    assert list(tmp_path.iterdir()) == []
