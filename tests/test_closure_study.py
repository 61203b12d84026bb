import math

import numpy as np
import pytest
from scipy.stats import chi2

from nyatile.comparator.study.closure import figures
from nyatile.comparator.study.closure.benches import NODES, staircase
from nyatile.comparator.delays import crossing, delay_ps, slowest
from nyatile.comparator.study.closure.widths import WidthError, upper_bound, width_statistics
from nyatile.comparator.reading import ReadingError, bisect, decision, threshold, trials
from nyatile.comparator.study.static.figures import StudyError


# THE LATCH READ BY ITS SIGN

def test_a_latch_parted_either_way_reads_its_side():
    assert decision(0.0002, 1.4999) == 1
    assert decision(1.4999, 0.0002) == -1


def test_a_latch_that_has_not_parted_reads_its_lean():
    # the present sky130A design at tt, 1.2 mV over its threshold, 3.9 ns after the edge
    assert decision(0.546628, 0.544787) == -1
    assert decision(0.544787, 0.546628) == 1


@pytest.mark.parametrize("outputs", [(0.75, 0.75), (1.5, 1.5)])
def test_equal_latch_outputs_decide_nothing(outputs):
    with pytest.raises(ReadingError, match="decided nothing"):
        decision(*outputs)


@pytest.mark.parametrize("value", [math.nan, math.inf, "0.7", None, True])
def test_a_latch_output_that_is_no_voltage_is_refused(value):
    with pytest.raises(ReadingError):
        decision(value, 0.7)


def record(stem, offsets, high_above, window=0.01):
    """Trial lines of a bisection that decides high above high_above, as the deck echoes them."""
    lo, hi, lines = -window, window, []
    for index in range(offsets):
        mid = (lo + hi) / 2
        high = mid > high_above
        lines.append(f"{stem} {index} {mid:.6g} {0.0003 if high else 1.4999} {1.4999 if high else 0.0003}")
        lo, hi = (lo, mid) if high else (mid, hi)
    return "\n".join(lines) + "\n"


def test_a_search_is_replayed_to_its_bracket_by_hand():
    # -10 mV to 10 mV: 0 (high), -5 (low), -2.5 (high), -3.75 (low): bracket -3.75 to -2.5 mV
    log = record("up", 4, -0.003)
    assert bisect(trials(log, "up"), -0.01, 0.01, 4) == pytest.approx((-0.00375, -0.0025))
    assert threshold(trials(log, "up"), -0.01, 0.01, 4, 1e-4) == pytest.approx(-0.003125)


def test_a_search_of_other_lines_is_not_read():
    log = "upper 0 0 1 1\n" + record("up", 4, 0.001) + "stepping 3 x y z\n"
    assert len(trials(log, "up")) == 4


@pytest.mark.parametrize("line", ["up 4 0.001 0.5", "up 4 0.001 0.5 0.6 0.7", "up four 0.001 0.5 0.6",
                                  "up 4 0.00l 0.5 0.6"])
def test_a_garbled_trial_is_refused(line):
    with pytest.raises(ReadingError):
        trials(record("up", 4, 0.001) + line + "\n", "up")


def test_a_short_search_is_refused():
    log = record("up", 4, 0.001)
    with pytest.raises(ReadingError, match="3 trials where the search takes 4"):
        bisect(trials("\n".join(log.split("\n")[:3]), "up"), -0.01, 0.01, 4)


def test_a_search_missing_a_trial_in_the_middle_is_refused():
    lines = record("up", 4, 0.001).split("\n")
    with pytest.raises(ReadingError, match="not numbered"):
        trials("\n".join(lines[:1] + lines[2:]), "up")


def test_a_trial_off_the_middle_of_its_bracket_is_refused():
    log = record("up", 4, 0.001).replace("up 1 0.005", "up 1 0.004")
    with pytest.raises(ReadingError, match="middle"):
        bisect(trials(log, "up"), -0.01, 0.01, 4)


def test_a_threshold_against_the_window_is_refused():
    with pytest.raises(ReadingError, match="end of the window"):
        threshold(trials(record("up", 9, 0.0099), "up"), -0.01, 0.01, 9, 1e-4)


# DELAY

def wave(path, clock_edge, q_edge, rising=True, end=20.5e-9):
    time = np.linspace(0, end, 4101)
    clock = np.clip((time - clock_edge) / 50e-12 + 0.5, 0, 1) * 1.5
    clock[time < 5e-9] = np.clip((time[time < 5e-9] - 0.5e-9) / 50e-12, 0, 1) * 1.5
    step = np.clip((time - q_edge) / 40e-12 + 0.5, 0, 1)
    q = 1.5 * (step if rising else 1 - step)
    np.savetxt(path, np.column_stack([time, q, time, clock]))
    return path


def test_a_delay_is_read_from_the_clock_edge_to_q_by_hand(tmp_path):
    # clock at 50% at 10.525 ns, q at 50% at 11.225 ns: 700 ps
    path = wave(tmp_path / "up.txt", 10.525e-9, 11.225e-9)
    assert delay_ps(path, "up", 1.5, 10e-9) == pytest.approx(700, abs=1)
    path = wave(tmp_path / "down.txt", 10.525e-9, 12.025e-9, rising=False)
    assert delay_ps(path, "down", 1.5, 10e-9) == pytest.approx(1500, abs=1)


def test_a_delay_of_the_wrong_sense_finds_no_crossing(tmp_path):
    path = wave(tmp_path / "up.txt", 10.525e-9, 11.225e-9)
    assert delay_ps(path, "down", 1.5, 10e-9) is None


def test_a_delay_is_not_read_from_the_first_clock_edge(tmp_path):
    # q moved after the first edge only; the second edge's decision never came
    path = wave(tmp_path / "early.txt", 30e-9, 2e-9)
    with pytest.raises(ReadingError, match="does not rise"):
        delay_ps(path, "up", 1.5, 10e-9)


@pytest.mark.parametrize("text", ["", "1 2 3\n4 5 6\n", "1 2 1 x\n" * 20])
def test_a_garbled_waveform_is_refused(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(ReadingError):
        delay_ps(path, "up", 1.5, 10e-9)


def test_a_missing_waveform_is_refused(tmp_path):
    with pytest.raises(ReadingError):
        delay_ps(tmp_path / "none.txt", "up", 1.5, 10e-9)


def test_the_slowest_delay_is_picked_in_either_order():
    assert slowest({"up": 400.0, "down": 500.0}) == ("down", 500.0)
    assert slowest({"down": 500.0, "up": 400.0}) == ("down", 500.0)
    assert slowest({"up": 600.0, "down": 500.0}) == ("up", 600.0)


def test_a_stall_is_slower_than_any_delay():
    assert slowest({"up": 400.0, "down": None}) == ("down", None)
    assert slowest({"down": None, "up": 400.0}) == ("down", None)


def test_crossing_interpolates_between_points():
    time = np.array([0.0, 1.0, 2.0])
    assert crossing(time, np.array([0.0, 0.5, 1.5]), 1.0, "rise", -1) == pytest.approx(1.5)
    assert crossing(time, np.array([1.5, 0.5, 0.0]), 1.0, "fall", -1) == pytest.approx(0.5)


# CODE WIDTHS

def test_the_upper_bound_is_the_chi_square_bound_by_hand():
    # 30 independent readings: chi-square 10% point of 29 degrees is 19.768
    assert upper_bound(1.0, 30) == pytest.approx(math.sqrt(29 / 19.768), rel=1e-4)
    assert upper_bound(0.1, 127.0) == pytest.approx(0.1 * math.sqrt(126 / chi2.ppf(0.1, 126)))


def test_widths_of_independent_thresholds_count_about_half_as_many():
    generator = np.random.default_rng(20261224)
    thresholds = generator.normal(0.0, 0.1, size=(4000, 7)) + np.arange(7)
    samples = np.diff(thresholds, axis=1).tolist()
    found = width_statistics(samples)
    assert found["sigma_lsb"] == pytest.approx(0.1 * math.sqrt(2), rel=0.02)
    assert found["lag_correlation"]["1"] == pytest.approx(-0.5, abs=0.03)
    # n^2 / (6 + 2 * 5 * 0.25) per sample of six widths
    assert found["effective_number"] == pytest.approx(4000 * 36 / 8.5, rel=0.05)


def test_independent_widths_count_fully():
    generator = np.random.default_rng(7)
    samples = (1 + generator.normal(0.0, 0.1, size=(4000, 6))).tolist()
    assert width_statistics(samples)["effective_number"] == pytest.approx(24000, rel=0.05)


@pytest.mark.parametrize("samples", [[], [[1.0, 1.1]], [[1.0, 1.1], [1.0]], [[1.0, "x"], [1.0, 1.1]],
                                     [[1.0, math.nan], [1.0, 1.1]], [[1.0], [1.1]], [[1.0, 1.0], [1.0, 1.0]]])
def test_garbled_widths_are_refused(samples):
    with pytest.raises(WidthError):
        width_statistics(samples)


@pytest.mark.parametrize("sigma, effective", [(math.nan, 30), (-0.1, 30), (0.1, 2), (0.1, math.inf)])
def test_a_bound_without_ground_is_refused(sigma, effective):
    with pytest.raises(WidthError):
        upper_bound(sigma, effective)


def test_the_code_width_row_just_either_side_of_its_limit(monkeypatch):
    samples = [[1.0, 1.1], [0.9, 1.0], [1.05, 0.95]]
    monkeypatch.setattr(figures, "upper_bound", lambda sigma, effective: 0.1251)
    assert not figures.code_widths(samples)["pass"]
    monkeypatch.setattr(figures, "upper_bound", lambda sigma, effective: 0.1249)
    assert figures.code_widths(samples)["pass"]


def test_sample_widths_are_the_differences_of_the_replayed_thresholds():
    log = "".join(record(f"c{k}", 9, 0.001 * (k - 14), window=0.012) for k in (14, 15, 16))
    widths = figures.sample_widths(log, (14, 15, 16), 0.012, 9)
    assert widths == pytest.approx([1 + 0.001 / 0.025] * 2, abs=0.002)


# SUPPLY CURRENT AND ENERGY

POWER = """q_preamp            =  -5.88985e-13 from=  1.05000e-08 to=  5.05000e-08
q_latch             =  -2.40000e-13 from=  1.05000e-08 to=  5.05000e-08
q_hold              =  -1.60000e-14 from=  1.05000e-08 to=  5.05000e-08
q_clk1              =  -5.6e-15 from=  1.04000e-08 to=  1.09000e-08
q_clk2              =  -5.6e-15 from=  2.04000e-08 to=  2.09000e-08
q_clk3              =  -5.6e-15 from=  3.04000e-08 to=  3.09000e-08
q_clk4              =  -5.6e-15 from=  4.04000e-08 to=  4.09000e-08
"""


class Design:
    buffers = None


class Candidate:
    dummies = 3
    ibias = 7.5e-6


def test_power_by_part_by_hand():
    parts = figures.power_parts(POWER, 1.5, Design())
    # 240 fC over four cycles of 10 ns at 1.5 V: 60 fC a cycle, 9 uW
    assert parts["latch"] == pytest.approx(9.0)
    assert parts["clock"] == pytest.approx(4 * 5.6e-15 * 1.5 / 40e-9 * 1e6)
    assert parts["preamp"] == pytest.approx(588.985e-15 * 1.5 / 40e-9 * 1e6)
    array = figures.array_power(parts, Candidate(), 1.5)
    hand = 37 * parts["preamp"] + 31 * (parts["latch"] + parts["hold"] + parts["clock"]) + 7.5 * 1.5
    assert array["array_mw"] == pytest.approx(hand / 1e3)
    assert array["energy_fj"]["latch"] == pytest.approx(90.0)


class BledDesign:
    buffers = None
    stages = (type("Stage", (), {"bleed": object()})(),)


def test_a_bleed_s_reference_branch_counts_once_for_the_array_and_not_as_a_decision():
    log = POWER + "q_reference         =  -4.00000e-14 from=  1.05000e-08 to=  5.05000e-08\n"
    parts = figures.power_parts(log, 1.5, BledDesign())
    # 40 fC over four cycles of 10 ns at 1.5 V: 1.5 uW
    assert parts["reference"] == pytest.approx(1.5)
    array = figures.array_power(parts, Candidate(), 1.5)
    hand = 37 * parts["preamp"] + 31 * (parts["latch"] + parts["hold"] + parts["clock"]) + 7.5 * 1.5 + 1.5
    assert array["array_mw"] == pytest.approx(hand / 1e3)
    assert array["reference_mw"] == pytest.approx((7.5 * 1.5 + 1.5) / 1e3)
    assert "reference" not in array["energy_fj"]


def test_a_bleed_s_missing_reference_charge_is_refused():
    with pytest.raises(StudyError, match="no q_reference"):
        figures.power_parts(POWER, 1.5, BledDesign())


def test_a_part_that_returns_charge_is_refused():
    with pytest.raises(StudyError, match="returns charge"):
        figures.power_parts(POWER.replace("-2.40000e-13", "2.40000e-13"), 1.5, Design())


def test_a_missing_or_garbled_charge_is_refused():
    with pytest.raises(StudyError, match="no q_hold"):
        figures.power_parts(POWER.replace("q_hold", "q_other"), 1.5, Design())
    with pytest.raises(StudyError, match="not a number"):
        figures.power_parts(POWER.replace("-1.60000e-14", "-1.6OOe-14"), 1.5, Design())


def test_the_converter_estimate_just_either_side_of_its_row():
    assert figures.converter_estimate(1.5 - 0.27 + 0.001, "sky130A")["pass"] is False
    assert figures.converter_estimate(1.5 - 0.27 - 0.001, "sky130A")["pass"] is True


def energy_logs(latch_fc, caps_ff):
    lines = [f"q_latch = {-4 * latch_fc * 1e-15} from= 1e-8 to= 5e-8"]
    levels = {"lp": (0.0, 1.5), "ln": (1.2, 1.5), "lxp": (0.0, 0.8), "lxn": (0.0, 0.8), "lt": (0.0, 0.6)}
    for node, (low, top) in levels.items():
        lines += [f"low_{node} = {low} at= 4.5e-8", f"top_{node} = {top}"]
    caps = [f"c_{node}_{phase} = {caps_ff[node] * 1e-15}" for node in NODES for phase in ("reset", "evaluate")]
    return "\n".join(lines) + "\n", "\n".join(caps) + "\n"


def test_the_energy_against_its_switched_capacitance_by_hand():
    caps = {"lp": 4.0, "ln": 4.0, "lxp": 10.0, "lxn": 10.0, "lt": 17.0}
    # charge 4 * 1.5 + 4 * 0.3 + 10 * 0.8 * 2 + 17 * 0.6 = 33.4 fC, 50.1 fJ at 1.5 V
    log, capacitance = energy_logs(33.4, caps)
    found = figures.energy_check(log, capacitance, 1.5)
    assert found["hand_fj"] == pytest.approx(50.1)
    assert found["error"] == pytest.approx(0.0, abs=1e-9)
    assert found["pass"]


def test_an_energy_just_either_side_of_its_agreement():
    caps = {"lp": 4.0, "ln": 4.0, "lxp": 10.0, "lxn": 10.0, "lt": 17.0}
    assert not figures.energy_check(*energy_logs(33.4 * 1.301, caps), 1.5)["pass"]
    assert figures.energy_check(*energy_logs(33.4 * 1.299, caps), 1.5)["pass"]
    assert not figures.energy_check(*energy_logs(33.4 * 0.699, caps), 1.5)["pass"]


def test_an_energy_with_a_missing_capacitance_is_refused():
    log, capacitance = energy_logs(33.4, {"lp": 4.0, "ln": 4.0, "lxp": 10.0, "lxn": 10.0, "lt": 17.0})
    with pytest.raises(StudyError, match="c_lt_evaluate"):
        figures.energy_check(log, capacitance.replace("c_lt_evaluate", "c_lt_other"), 1.5)


# MEMORY

def memory_log(up, down, tmp_path, delays=(600e-12, 650e-12, 400e-12, 450e-12), second=None):
    """A delay of None is a stall: q does not cross in the record and ngspice prints no measure of it."""
    log = record("up", 9, up) + record("down", 9, down)
    names = ("up_small", "down_small", "up_large", "down_large")
    for name, delay in zip(names, delays):
        sense = name.split("_")[0]
        wave(tmp_path / f"delay_{name}.txt", 10.525e-9, 10.525e-9 + (30e-9 if delay is None else delay),
             rising=sense == "up")
        if delay is not None or second is not None:
            log += f"measured_delay_{name} = {delay if second is None else second}\n"
    return log


def test_hysteresis_is_the_absolute_difference_of_the_two_thresholds(tmp_path):
    found = figures.memory(memory_log(0.0020, -0.0010, tmp_path), tmp_path, 1.5, 0.01, 9)
    assert found["hysteresis_mv"] == pytest.approx(3.0, abs=0.04)
    found = figures.memory(memory_log(-0.0010, 0.0020, tmp_path), tmp_path, 1.5, 0.01, 9)
    assert found["hysteresis_mv"] == pytest.approx(3.0, abs=0.04)
    assert found["delay_small_ps"] == pytest.approx(650, abs=1)
    assert found["delay_ps"] == pytest.approx(450, abs=1)


def test_hysteresis_just_either_side_of_its_limit(tmp_path):
    # thresholds land on the middles of 0.039 mV brackets
    assert not figures.memory(memory_log(0.00080, 0.0, tmp_path), tmp_path, 1.5, 0.01, 9)["pass"]["hysteresis"]
    assert figures.memory(memory_log(0.00074, 0.0, tmp_path), tmp_path, 1.5, 0.01, 9)["pass"]["hysteresis"]


def test_delays_just_either_side_of_their_limits(tmp_path):
    over = figures.memory(memory_log(0, 0, tmp_path, (4501e-12, 100e-12, 2501e-12, 100e-12)), tmp_path, 1.5, 0.01, 9)
    assert not over["pass"]["delay_small"] and not over["pass"]["delay"]
    under = figures.memory(memory_log(0, 0, tmp_path, (4499e-12, 100e-12, 2499e-12, 100e-12)), tmp_path, 1.5, 0.01, 9)
    assert under["pass"]["delay_small"] and under["pass"]["delay"]


def test_a_delay_that_ngspice_reads_otherwise_is_refused(tmp_path):
    with pytest.raises(StudyError, match="by ngspice"):
        figures.memory(memory_log(0, 0, tmp_path, second=300e-12), tmp_path, 1.5, 0.01, 9)


def test_a_stall_by_both_readings_fails_both_delay_rows(tmp_path):
    found = figures.memory(memory_log(0, 0, tmp_path, (None, 100e-12, None, 100e-12)), tmp_path, 1.5, 0.01, 9)
    assert found["delay_small_ps"] is None and found["delay_ps"] is None
    assert not found["pass"]["delay_small"] and not found["pass"]["delay"]


def test_a_stall_that_ngspice_measures_is_refused(tmp_path):
    with pytest.raises(StudyError, match="by ngspice"):
        figures.memory(memory_log(0, 0, tmp_path, (None, 100e-12, 400e-12, 100e-12), second=500e-12),
                       tmp_path, 1.5, 0.01, 9)


def test_a_delay_that_ngspice_does_not_measure_is_refused(tmp_path):
    log = memory_log(0, 0, tmp_path)
    log = "\n".join(line for line in log.split("\n") if not line.startswith("measured_delay_up_large"))
    with pytest.raises(StudyError, match="up_large"):
        figures.memory(log, tmp_path, 1.5, 0.01, 9)


def stepping_log(up, down, low=-0.002, high=0.002):
    lines = []
    for index, value in enumerate(staircase(low, high)):
        rising = index <= round((high - low) / 1e-4)
        high_now = value > (up if rising else down)
        lines.append(f"step {index} {value:.6g} {0.0003 if high_now else 1.4999} {1.4999 if high_now else 0.0003}")
    return "\n".join(lines) + "\n"


def test_the_stepping_run_reads_both_thresholds_by_hand():
    found = figures.stepping(stepping_log(0.00105, -0.00095), 2.0)
    assert found["threshold_up_mv"] == pytest.approx(1.05)
    assert found["threshold_down_mv"] == pytest.approx(-0.95)
    assert found["hysteresis_mv"] == pytest.approx(2.0)
    assert found["pass"]
    assert not figures.stepping(stepping_log(0.00105, -0.00095), 2.25)["pass"]


def test_a_stepping_run_that_starts_decided_is_refused():
    with pytest.raises(StudyError, match="already decided"):
        figures.stepping(stepping_log(-0.003, -0.0035), 0.0)


# MARGINS AND END PULL

def test_the_least_margin_is_picked_in_either_order():
    log = "m31_a = 0.080\nm34_a = 0.060\n"
    assert figures.margins(log, (31, 34), ("a",))["worst"] == ["m34_a", pytest.approx(60.0)]
    log = "m31_a = 0.060\nm34_a = 0.080\n"
    assert figures.margins(log, (31, 34), ("a",))["worst"] == ["m31_a", pytest.approx(60.0)]


def test_a_bleed_margin_is_printed_but_not_judged_in_either_order():
    log = "m31_a = 0.080\nm31_pp = 0.020\nm31_pn = 0.030\n"
    found = figures.margins(log, (31,), ("a", "pp", "pn"))
    assert found["worst"] == ["m31_a", pytest.approx(80.0)]
    assert found["unjudged_worst"] == ["m31_pp", pytest.approx(20.0)]
    log = "m31_a = 0.010\nm31_pp = 0.030\nm31_pn = 0.020\n"
    found = figures.margins(log, (31,), ("a", "pp", "pn"))
    assert found["worst"] == ["m31_a", pytest.approx(10.0)]
    assert found["unjudged_worst"] == ["m31_pn", pytest.approx(20.0)]


def test_margins_without_a_pair_or_tail_are_refused():
    with pytest.raises(StudyError, match="no pair or tail"):
        figures.margins("m31_pp = 0.080\n", (31,), ("pp",))


def test_a_missing_margin_is_refused():
    with pytest.raises(StudyError, match="m34_a"):
        figures.margins("m31_a = 0.080\n", (31, 34), ("a",))


@pytest.mark.parametrize("shift, passes", [(0.0501, False), (0.0499, True), (-0.0501, False), (-0.0499, True)])
def test_the_end_pull_just_either_side_of_its_limit(shift, passes):
    class Chosen:
        dummies, termination = 1, None
    reference = 0.375
    found = figures.end_pull(f"cross_31 = {reference + shift * 0.025}\n", f"cross_31 = {reference}\n", Chosen())
    assert found["pass"] is passes


def test_read_takes_a_meas_line_and_refuses_a_missing_one():
    assert figures.read("vp = 1.2 at= 4.4e-09\n", ["vp"]) == {"vp": 1.2}
    with pytest.raises(StudyError, match="no vn"):
        figures.read("vp = 1.2 at= 4.4e-09\n", ["vp", "vn"])


# THE TABLES OF THE RECORDS

def test_the_closure_page_is_the_one_the_records_write():
    from nyatile.comparator.study.closure.tables import main
    assert main(["--check"]) == 0


def test_a_closure_page_that_differs_from_the_records_fails_the_check(tmp_path, monkeypatch):
    from nyatile.comparator.study.closure import tables
    page = tmp_path / "comparator_closure.rst"
    text = tables.TARGET.read_text()
    changed = text.replace("limit 0.05", "limit 0.5", 1)
    assert changed != text
    page.write_text(changed)
    monkeypatch.setattr(tables, "TARGET", page)
    assert tables.main(["--check"]) == 1


def test_a_closure_record_of_another_design_is_refused():
    from nyatile.comparator.study.closure.tables import design_section, load
    record = load("sky130A")["buffered"]
    record = dict(record, design=record["design"].replace("l=0.3", "l=0.15", 1))
    with pytest.raises(StudyError, match="not the design"):
        design_section("sky130A", "buffered", record)


def test_a_closure_record_without_a_part_is_refused():
    from nyatile.comparator.study.closure.tables import design_section, load
    record = dict(load("sky130A")["buffered"])
    del record["widths"]
    with pytest.raises(StudyError, match="no widths"):
        design_section("sky130A", "buffered", record)


@pytest.mark.parametrize("text", ["{", "[]", '{"kit": "sky130A"}'])
def test_a_garbled_closure_record_is_refused(tmp_path, text):
    from nyatile.comparator.study.closure.tables import load
    (tmp_path / "study_closure_sky130A.json").write_text(text)
    with pytest.raises(StudyError):
        load("sky130A", tmp_path)



def test_the_side_by_side_worst_is_picked_in_either_order_and_a_stall_is_the_slowest():
    from nyatile.comparator.study.closure.tables import worst_of
    assert worst_of({"a": 1.0, "b": 2.0}, "max") == ("b", 2.0)
    assert worst_of({"a": 2.0, "b": 1.0}, "max") == ("a", 2.0)
    assert worst_of({"a": 1.0, "b": 2.0}, "min") == ("a", 1.0)
    assert worst_of({"a": 2.0, "b": 1.0}, "min") == ("b", 1.0)
    assert worst_of({"a": 5000.0, "b": None}, "max") == ("b", None)
