import json
import math

import pytest

from nyatile.comparator.study.mismatch.run import main
from nyatile.comparator.study.mismatch.benches import GEOMETRIES, check_geometry, diode_bench, search_bench, simulate
from nyatile.comparator.study.mismatch.fit import (KEEP_SECOND_TERM, FitError, check_points, choose, compare_readings, fit,
                                        load_fit, point, save_fit, sigma_mv)
from nyatile.kits import KitError


def synthetic(a, b=0.0, form="pelgrom", samples=100, geometries=GEOMETRIES):
    shape = {"pelgrom": lambda w, l: 0.0, "width": lambda w, l: 1 / (w * w * l), "length": lambda w, l: 1 / (w * l * l)}
    return [{"w": w, "l": l, "area": w * l, "samples": samples,
             "sigma_mv": math.sqrt(a * a / (w * l) + b * b * shape[form](w, l))} for w, l in geometries]


def offsets(sigma, count=100):
    return [sigma * (1 if index % 2 else -1) for index in range(count)]


# FIT

def test_area_law_is_recovered_without_a_second_term():
    result = fit(synthetic(5.5))
    assert result["form"] == "pelgrom"
    assert result["A_mv_um"] == pytest.approx(5.5, rel=1e-6) and result["B"] == 0.0
    assert sigma_mv(result, 4, 4) == pytest.approx(5.5 / 4)


@pytest.mark.parametrize("form", ["width", "length"])
def test_second_term_is_recovered_and_named(form):
    result = fit(synthetic(4.9, 4.0, form))
    assert result["form"] == form
    assert result["A_mv_um"] == pytest.approx(4.9, rel=1e-6) and result["B"] == pytest.approx(4.0, rel=1e-6)
    assert result["candidates"]["pelgrom"]["chi2"] > KEEP_SECOND_TERM


def test_rule_keeps_the_second_term_just_past_the_threshold():
    assert choose({"pelgrom": 20.0, "width": 20.0 - KEEP_SECOND_TERM - 0.01, "length": 20.0}) == "width"
    assert choose({"pelgrom": 20.0, "width": 20.0 - KEEP_SECOND_TERM + 0.01, "length": 20.0}) == "pelgrom"


def test_rule_picks_the_lower_of_the_two_terms_in_either_order():
    assert choose({"pelgrom": 40.0, "width": 10.0, "length": 12.0}) == "width"
    assert choose({"pelgrom": 40.0, "width": 12.0, "length": 10.0}) == "length"


def test_small_second_term_stays_below_the_rule():
    result = fit(synthetic(5.0, 0.05, "width"))
    assert result["form"] == "pelgrom"
    assert result["A_mv_um"] == pytest.approx(5.0, rel=0.01)


# REFUSALS

def test_one_gate_area_is_refused():
    with pytest.raises(FitError, match="1 gate area"):
        fit(synthetic(5.0, geometries=[(2.0, 2.0), (4.0, 1.0), (1.0, 4.0)]))


def test_two_areas_are_enough_for_the_area_law():
    result = fit(synthetic(5.0, geometries=[(2.0, 2.0), (4.0, 4.0)]))
    assert result["form"] == "pelgrom" and list(result["candidates"]) == ["pelgrom"]


@pytest.mark.parametrize("damage, message", [
    (lambda record: record.pop("sigma_mv"), "lacks sigma_mv"),
    (lambda record: record.update(sigma_mv="1.2 mV"), "finite number"),
    (lambda record: record.update(sigma_mv=float("nan")), "finite number"),
    (lambda record: record.update(w=float("inf")), "finite number"),
    (lambda record: record.update(l=-1.0), "above zero"),
    (lambda record: record.update(samples=1), "whole number of at least 2"),
    (lambda record: record.update(samples=100.0), "whole number of at least 2"),
])
def test_bad_record_is_refused(damage, message):
    points = synthetic(5.0)
    damage(points[3])
    with pytest.raises(FitError, match=message):
        fit(points)


def test_record_that_is_not_a_mapping_is_refused():
    with pytest.raises(FitError, match="not a record"):
        check_points(synthetic(5.0) + [[1.0, 1.0, 5.0]])
    with pytest.raises(FitError, match="not a list"):
        check_points("points")


def test_sigma_needs_two_samples():
    assert point(2.0, 2.0, [1.0, -1.0])["sigma_mv"] == pytest.approx(math.sqrt(2))
    with pytest.raises(FitError, match="1 samples"):
        point(2.0, 2.0, [1.0])
    with pytest.raises(FitError, match="finite"):
        point(2.0, 2.0, [1.0, float("nan"), 2.0])


def test_sigma_of_a_fit_refuses_bad_sizes_and_forms():
    result = fit(synthetic(5.0))
    with pytest.raises(FitError, match="above zero"):
        sigma_mv(result, 0.0, 1.0)
    with pytest.raises(FitError, match="finite"):
        sigma_mv(result, 1.0, float("nan"))
    with pytest.raises(FitError, match="form 'cubic'"):
        sigma_mv(result | {"form": "cubic"}, 1.0, 1.0)


# RECORDS

def test_record_is_read_back(tmp_path):
    record = fit(synthetic(4.9, 4.0, "width")) | {"kit": "sky130A"}
    save_fit(record, tmp_path)
    read = load_fit("sky130A", tmp_path)
    assert sigma_mv(read, 1.0, 1.0) == pytest.approx(math.sqrt(4.9 ** 2 + 4.0 ** 2))


def test_missing_garbled_and_foreign_records_are_refused(tmp_path):
    with pytest.raises(FitError, match="missing"):
        load_fit("ihp-sg13g2", tmp_path)
    (tmp_path / "pelgrom_ihp-sg13g2.json").write_text('{"kit": "ihp-sg13g2", "form": ')
    with pytest.raises(FitError, match="garbled"):
        load_fit("ihp-sg13g2", tmp_path)
    (tmp_path / "pelgrom_ihp-sg13g2.json").write_text(json.dumps(fit(synthetic(5.0)) | {"kit": "sky130A"}))
    with pytest.raises(FitError, match="not a fit record of ihp-sg13g2"):
        load_fit("ihp-sg13g2", tmp_path)


def test_record_with_nan_coefficient_is_refused(tmp_path):
    (tmp_path / "pelgrom_sky130A.json").write_text(
        json.dumps(fit(synthetic(5.0)) | {"kit": "sky130A", "A_mv_um": float("nan")}))
    with pytest.raises(FitError, match="A_mv_um"):
        load_fit("sky130A", tmp_path)


@pytest.mark.parametrize("kit_name", ["sky130A", "ihp-sg13g2"])
def test_shipped_fit_is_readable(kit_name):
    record = load_fit(kit_name)
    assert record["check"]["agree"] and record["points"][0]["samples"] == 100
    assert 0.5 < sigma_mv(record, 4.0, 4.0) < 3.0


def test_unknown_kit_is_refused_by_name(tmp_path, capsys):
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        load_fit("nokit")
    assert main(["--kit", "nokit", "--runs", str(tmp_path)]) == 2
    assert "unknown kit 'nokit'" in capsys.readouterr().err


# SECOND READING

@pytest.mark.parametrize("scale, agree", [(1.199, True), (1.201, False), (0.801, True), (0.799, False)])
def test_readings_agree_within_the_limit(scale, agree):
    search = [0.3, -1.2, 2.0, 0.7, -1.5, 0.1]
    check = compare_readings([value * scale for value in search], search)
    assert check["ratio"] == pytest.approx(scale)
    assert check["agree"] is agree and check["correlation"] == pytest.approx(1.0)


def test_readings_of_unequal_length_or_nan_are_refused():
    with pytest.raises(FitError, match="5 threshold samples against 6"):
        compare_readings(offsets(1.0, 5), offsets(1.0, 6))
    with pytest.raises(FitError, match="finite"):
        compare_readings([1.0, float("nan")], [1.0, 2.0])
    with pytest.raises(FitError, match="does not vary"):
        compare_readings([1.0, 2.0], [1.0, 1.0])


# BENCHES

def test_geometry_just_past_the_kit_limits_is_refused(sky130, ihp):
    check_geometry(sky130, 0.42, 0.15)
    check_geometry(ihp, 0.3, 0.13)
    with pytest.raises(FitError, match="needs at least 0.42"):
        check_geometry(sky130, 0.415, 1.0)
    with pytest.raises(FitError, match="needs at least 0.13"):
        check_geometry(ihp, 1.0, 0.125)
    with pytest.raises(FitError, match="off the 5 nm grid"):
        check_geometry(ihp, 1.0025, 1.0)


def test_benches_take_the_device_lines_of_the_package(sky130, ihp):
    assert "sky130_fd_pr__nfet_01v8 w=15 l=1\n" in diode_bench(sky130, [(15.0, 1.0)])
    assert "sg13_lv_nmos w=4u l=4u\n" in search_bench(ihp, 4.0, 4.0)
    assert "@n.x1.xm1.nsg13_lv_nmos[vth]" in search_bench(ihp, 4.0, 4.0)


def test_more_than_three_workers_are_refused(tmp_path):
    with pytest.raises(FitError, match="at most 3"):
        simulate("ihp-sg13g2", tmp_path, workers=4)
