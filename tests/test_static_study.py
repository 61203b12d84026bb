import math

import pytest

from nyatile.comparator.designs import bias_reference
from nyatile.comparator.designs import chosen as chosen_design
from nyatile.comparator.study.static.candidates import candidate
from nyatile.comparator.study.static.common_mode import propose
from nyatile.comparator.study.static.faults import caught
from nyatile.comparator.study.static.figures import (DROP_V, LIMITS, POWER_MW, StudyError, check, read, spread, tau_eq,
                                                     verdict, worst)
from nyatile.comparator.study.static.kickback import nearest, waveform
from nyatile.comparator.study.static.offset import sample
from nyatile.comparator.string import end_string, middle_string, netlist
from nyatile.kits import KitError, get_kit

NYQUIST = 47.66e6


# TIME CONSTANT

def test_tau_eq_returns_the_time_constant_of_a_single_pole():
    tau = 1.3e-9
    ratio = 1 / math.sqrt(1 + (2 * math.pi * NYQUIST * tau) ** 2)
    assert tau_eq(ratio) == pytest.approx(tau, rel=1e-9)


def test_two_equal_poles_of_1_1_ns_pass_and_of_1_7_ns_fail():
    def ratio(tau):
        return 1 / (1 + (2 * math.pi * NYQUIST * tau) ** 2)

    assert check("tau_eq_ns", tau_eq(ratio(1.10e-9)) * 1e9)["pass"]
    assert not check("tau_eq_ns", tau_eq(ratio(1.7e-9)) * 1e9)["pass"]


@pytest.mark.parametrize("ratio", [0.0, -0.5, 1.0001, float("nan")])
def test_tau_eq_refuses_a_ratio_no_pole_gives(ratio):
    with pytest.raises(StudyError):
        tau_eq(ratio)


# READING

LOG = "Doing analysis at TEMP = 27\ngain_dc = 3.04\ngain_nyquist = 2.91\n"


def test_read_takes_the_named_figures():
    assert read(LOG, ["gain_dc", "gain_nyquist"]) == {"gain_dc": 3.04, "gain_nyquist": 2.91}


def test_read_refuses_a_missing_figure():
    with pytest.raises(StudyError, match="no gain_nyquist"):
        read(LOG.replace("gain_nyquist", "gain_other"), ["gain_dc", "gain_nyquist"])


@pytest.mark.parametrize("text", ["2.9l", "nan", "inf", "--"])
def test_read_refuses_a_garbled_figure(text):
    with pytest.raises(StudyError, match="gain_nyquist"):
        read(LOG.replace("2.91", text), ["gain_dc", "gain_nyquist"])


def search_log(offset, steps=3, window=0.004):
    """A search whose trials decide high above offset, each line as the deck echoes it."""
    lo, hi, lines = -window, window, []
    for index in range(steps):
        mid = (lo + hi) / 2
        high = mid > offset
        lines.append(f"search {index} {mid:.6g} {0.001 if high else 1.49} {1.49 if high else 0.001}")
        lo, hi = (lo, mid) if high else (mid, hi)
    return "\n".join(lines) + f"\noffset = {(lo + hi) / 2}\npreamp = 0.0011\n", (lo + hi) / 2


def test_a_sample_is_the_replayed_search():
    log, found = search_log(0.0012)
    assert found == pytest.approx(0.0015)
    assert sample(log, 1e-4, 0.004, steps=3) == (pytest.approx(0.0015), 0.0011)


def test_a_threshold_at_the_end_of_the_search_is_refused():
    log, _ = search_log(0.00399, steps=6)
    with pytest.raises(StudyError, match="end of the window"):
        sample(log, 1e-4, 0.004, steps=6)


def test_a_deck_threshold_that_is_not_the_replay_is_refused():
    log, found = search_log(0.0012)
    with pytest.raises(StudyError, match="not the replayed"):
        sample(log.replace(f"offset = {found}", "offset = 0.0025"), 1e-4, 0.004, steps=3)


def test_a_missing_charge_file_is_refused(tmp_path):
    with pytest.raises(StudyError):
        waveform(tmp_path / "above.txt")
    (tmp_path / "below.txt").write_text("1e-9 2e-15\n")
    with pytest.raises(StudyError):
        waveform(tmp_path / "below.txt")


# WORST AND LIMITS

@pytest.mark.parametrize("figures", [{"tt": 1.2, "ss_hot": 1.9}, {"ss_hot": 1.9, "tt": 1.2}])
def test_worst_picks_in_either_order(figures):
    assert worst(figures, "max") == ("ss_hot", 1.9)
    assert worst(figures, "min") == ("tt", 1.2)


def test_worst_of_nothing_is_refused():
    with pytest.raises(StudyError):
        worst({}, "max")


@pytest.mark.parametrize("currents", [{"tt": 7.0e-6, "ss_hot": 8.5e-6}, {"ss_hot": 8.5e-6, "tt": 7.0e-6}])
def test_spread_is_highest_over_lowest_in_either_order(currents):
    assert spread(currents) == pytest.approx(8.5 / 7.0)


@pytest.mark.parametrize("row", sorted(LIMITS))
def test_a_figure_just_past_its_limit_fails(row):
    sense, limit = LIMITS[row]
    step = 1e-6 * max(1.0, abs(limit))
    assert check(row, limit)["pass"]
    assert not check(row, limit - step if sense == "min" else limit + step)["pass"]


@pytest.mark.parametrize("kit", sorted(POWER_MW))
def test_power_and_load_drop_just_past_their_limits_fail(kit):
    assert verdict(POWER_MW[kit], "max", POWER_MW[kit])
    assert not verdict(POWER_MW[kit] + 1e-6, "max", POWER_MW[kit])
    assert not verdict(DROP_V[kit] + 1e-6, "max", DROP_V[kit])


def test_a_figure_that_is_not_a_number_cannot_pass():
    with pytest.raises(StudyError):
        verdict(float("nan"), "max", 1.7)


def test_caught_grows_with_the_code_change():
    assert caught(0.05, 0.06) < 0.01
    assert caught(0.45, 0.06) > 0.99
    assert caught(-0.45, 0.06) == pytest.approx(caught(0.45, 0.06))


def sweep(low, high, tails):
    points = [{"vcm": level, "pair_a_mv": 400.0, "pair_b_mv": 600.0, "tail_mv": tail} for level, tail in tails.items()]
    return {"low": low, "high": high, "points": points}


def test_vcm_proposal_takes_the_greatest_least_margin_in_either_order():
    sweeps = {"ss_cold": sweep(1.0, 1.2, {1.0: 60.0, 1.1: 140.0, 1.2: 220.0}),
              "ff_hot": sweep(0.9, 1.2, {1.0: 300.0, 1.1: 120.0, 1.2: 90.0})}
    assert propose(sweeps) == pytest.approx({"low": 1.0, "high": 1.2, "vcm": 1.1})
    assert propose(dict(reversed(sweeps.items()))) == propose(sweeps)


def test_vcm_proposal_keeps_below_its_ceiling_and_refuses_a_span_that_is_empty():
    sweeps = {"ss_cold": sweep(1.0, 1.2, {1.0: 60.0, 1.1: 140.0, 1.2: 220.0})}
    assert propose(sweeps, top=1.1)["vcm"] == pytest.approx(1.1)
    assert propose(sweeps, top=0.95)["vcm"] is None
    assert propose({"ss_cold": sweep(None, None, {})})["vcm"] is None


@pytest.mark.parametrize("k, measured", [(30, 31), (24, 31), (23, 16), (8, 1), (9, 16), (1, 1)])
def test_a_comparator_takes_the_charges_of_the_nearest_measured_one(k, measured):
    assert nearest(k) == measured


# NETLISTS

def test_end_string_joins_each_half_resistor_to_the_next_comparators(kit):
    chosen = candidate(kit.name, 1)
    text = netlist(end_string(chosen))
    lines = [line.split() for line in text.split("\n") if line.startswith("xc")]
    assert len(lines) == chosen.below + 1 + chosen.dummies
    named = {words[0]: words for words in lines}
    assert named["xc30"][-5:-1] == ["a1p_30", "a1n_30", "a1p_29", "a1n_29"]
    assert named["xc31"][-3:-1] == ["a1p_30", "a1n_30"]
    top = 31 + chosen.dummies
    assert named[f"xc{top}"][-5:-3] == [f"a1p_{top}", f"a1n_{top}"]


def test_middle_string_is_centred_on_its_comparator(kit):
    string = middle_string(candidate(kit.name, 1), 16, 3)
    assert (string.first, string.last) == (13, 19)


def test_bias_reference_has_the_first_tail_size(kit):
    design = candidate(kit.name, 1).design
    devices = bias_reference(kit, design).devices
    tail = design.stages[0].tail
    assert len(devices) == tail.fingers
    assert {(device.params["w"], device.params["l"]) for device in devices} == {(tail.w, tail.l)}


def test_unknown_candidate_and_kit_are_refused():
    with pytest.raises(KeyError):
        candidate("sky130A", 3)
    with pytest.raises(KitError):
        get_kit("nokit")


# a record from an earlier sizing cannot be reproduced from the code; a record written before a field with a
# default was added reads as the same design
@pytest.mark.parametrize("kit_name", ["sky130A", "ihp-sg13g2"])
def test_static_records_hold_the_designs_of_the_code(kit_name):
    import json
    from pathlib import Path

    from nyatile.comparator.designs import read_design

    record = json.loads((Path(__file__).parent.parent / "nyatile/comparator/study/data"
                         / f"study_static_{kit_name}.json").read_text())
    for number, figures in record["candidates"].items():
        assert read_design(figures["design"]) == candidate(kit_name, int(number)).design


@pytest.mark.parametrize("text", ["", "Design(", "Device(1.0, 2.0)", "__import__('os')", "open('x')"])
def test_a_garbled_design_string_is_refused(text):
    from nyatile.comparator.designs import read_design

    with pytest.raises(ValueError):
        read_design(text)


def test_fitted_pair_without_a_fit_is_refused(tmp_path, monkeypatch):
    from nyatile.comparator.study.mismatch import fit
    from nyatile.comparator.study.static import offset
    monkeypatch.setattr(fit, "DATA", tmp_path)
    monkeypatch.setattr(fit.load_fit, "__defaults__", (tmp_path,))
    with pytest.raises(offset.StudyError, match="no fitted pair sigma"):
        offset.fitted_pair(candidate("sky130A", 1))


# PREAMP REST

def test_the_rest_of_the_preamp_spread_is_what_the_counted_shares_leave():
    from nyatile.comparator.study.static.offset import rest
    assert rest(1.5, 1.2**2) == pytest.approx(0.9)


def test_counted_shares_above_the_preamp_spread_leave_no_figure_rather_than_zero():
    from nyatile.comparator.study.static.offset import rest
    assert rest(1.5, 1.6**2) is None


# A BLEED

def test_a_bleed_s_current_bypasses_the_load_and_its_margin_reads_by_magnitude():
    from types import SimpleNamespace

    from nyatile.comparator.circuit import Bleed, Device
    from nyatile.comparator.study.static.figures import margin
    from nyatile.comparator.study.static.operating import bleed_current
    stage = SimpleNamespace(bleed=Bleed(Device(6.0, 0.5, 2), Device(1.0, 4.0), Device(1.0, 0.5)))
    values = {"s1p_ids": -1.5e-6, "s1p_vds": -0.20, "s1p_vdss": -0.12}
    # two fingers of 1.5 uA, of either sign
    assert bleed_current(values, "ihp-sg13g2", stage, 1) == pytest.approx(3.0e-6)
    assert bleed_current(values, "ihp-sg13g2", SimpleNamespace(bleed=None), 1) == 0.0
    assert margin(values, "ihp-sg13g2", "s1p", "pmos") == pytest.approx(0.08)
    # an NMOS whose VDS came out negative still reads a negative margin
    assert margin({"s1a_vds": -0.20, "s1a_vdss": 0.12}, "ihp-sg13g2", "s1a") == pytest.approx(-0.32)
    with pytest.raises(KeyError):
        bleed_current({"s1p_vds": -0.2}, "ihp-sg13g2", stage, 1)


def test_termination_hangs_on_the_outer_halves_of_the_end_dummies(kit):
    chosen = chosen_design(kit.name)
    top = netlist(end_string(chosen))
    bottom = netlist(end_string(chosen, read=1))
    assert f"xend_top vdda a1n_{31 + chosen.dummies} 0" in top and "xend_bottom" not in top
    assert f"xend_bottom vdda a1p_m{chosen.dummies} 0" in bottom and "xend_top" not in bottom
