import json
import math

import numpy as np
import pytest
from scipy.integrate import solve_ivp

from nyatile.comparator.kick import STATES, KickError, charges_from, kick_shift, main, read_charges, same_for_all

R_SEG = 100.0
C_TAP = 0.25e-12
Q = 8e-15


def step(charge, time=0.0):
    return {"time": [time], "charge": [charge]}


def quiet():
    return step(0.0)


def table(segments=32, planted=None):
    """Quiet comparators, with planted[(k, state, pin)] replacing single waveforms."""
    planted = planted or {}
    return {k: {state: {pin: planted.get((k, state, pin), quiet()) for pin in ("rp", "rn")} for state in STATES}
            for k in range(1, segments)}


def shift(charges, window=(0.0, 1e-9), segments=32, points=101, c_tap=C_TAP):
    return kick_shift(charges, R_SEG, c_tap, window, segments=segments, points=points)


# HAND CALCULATIONS

def test_step_into_one_tap_jumps_by_q_over_c_on_that_tap_only():
    planted = {(16, state, "rp"): step(Q) for state in STATES}
    result = shift(table(planted=planted))

    assert result.rp[15, 0] == pytest.approx(Q / C_TAP, rel=1e-9)
    assert np.all(result.rn == 0)
    others = np.delete(result.rp[:, 0], 15)
    assert np.max(np.abs(others)) < 1e-9 * Q / C_TAP


def test_uniform_step_decays_with_the_slowest_mode():
    charges = same_for_all({state: {"rp": step(Q), "rn": quiet()} for state in STATES})
    result = shift(charges, window=(0.0, 20e-9), points=201)

    early, late = np.searchsorted(result.time, [5e-9, 15e-9])
    tap = result.rp[15]
    tau = (result.time[late] - result.time[early]) / math.log(tap[early] / tap[late])
    hand = R_SEG * C_TAP / (2 * (1 - math.cos(math.pi / 32)))
    assert hand == pytest.approx(104 * R_SEG * C_TAP, rel=0.005)
    assert tau == pytest.approx(hand, rel=0.02)


def test_equal_kicks_on_both_pins_leave_the_threshold():
    planted = {(9, "balanced", pin): step(Q) for pin in ("rp", "rn")}
    result = shift(table(planted=planted))

    assert result.rp[8, 0] == pytest.approx(Q / C_TAP)
    assert result.shift[8, 0] == pytest.approx(0.0, abs=1e-12)


def test_each_comparator_takes_the_state_of_the_threshold():
    planted = {(5, "above", "rp"): step(Q)}
    moved = shift(table(planted=planted)).peak_mv > 0

    # comparator 5 is above for thresholds 6 to 31 only
    assert not moved[:5].any()
    assert moved[5:].all()


# WORST THRESHOLD

@pytest.mark.parametrize("large, small", [(3, 28), (28, 3)])
def test_worst_threshold_is_the_largest_kick(large, small):
    planted = {(k, "balanced", "rp"): step(Q / 4) for k in range(1, 32)}
    planted[(large, "balanced", "rp")] = step(2 * Q)
    planted[(small, "balanced", "rp")] = step(Q)
    result = shift(table(planted=planted))

    assert result.worst_comparator == large
    assert result.kick_shift_mv == pytest.approx(2 * Q / C_TAP * 1e3)
    assert result.peak_mv[small - 1] == pytest.approx(Q / C_TAP * 1e3)


def test_blocks_of_the_grid_join_without_a_seam(monkeypatch):
    planted = {(k, "below", "rp"): {"time": [0.0, 1e-10 * k], "charge": [1e-16 * k, 2e-16 * k]} for k in range(2, 8)}
    whole = shift(table(8, planted), segments=8, points=60)
    monkeypatch.setattr("nyatile.comparator.kick.CHUNK", 7)
    split = shift(table(8, planted), segments=8, points=60)
    assert np.allclose(split.shift, whole.shift, rtol=1e-12, atol=0)


# SECOND CALCULATION

def conductance(segments, r_seg):
    """Nodal matrix of one string stamped segment by segment, ends on ideal sources."""
    taps = segments - 1
    matrix = np.zeros((taps, taps))
    for segment in range(segments):
        ends = [node for node in (segment - 1, segment) if 0 <= node < taps]
        for a in ends:
            matrix[a, a] += 1 / r_seg
            for b in ends:
                if b != a:
                    matrix[a, b] -= 1 / r_seg
    return matrix


def string_by_ode(waves, capacitance, segments, r_seg, read):
    """Tap voltages of one string at the read time, by solve_ivp from one charge breakpoint to the next."""
    matrix = conductance(segments, r_seg)
    breaks = sorted({time for wave in waves.values() for time in wave["time"] if time < read} | {0.0, read})
    volts = np.zeros(segments - 1)
    for start, end in zip(breaks, breaks[1:]):
        for node, wave in waves.items():
            if start == wave["time"][0]:
                volts[node] += wave["charge"][0] / capacitance[node]
        current = np.array([ramp_current(waves.get(node), start, end) for node in range(segments - 1)])
        solution = solve_ivp(lambda time, v: (current - matrix @ v) / capacitance, (start, end), volts,
                             method="DOP853", rtol=1e-9, atol=1e-9)
        volts = solution.y[:, -1]
    return volts


def ramp_current(wave, start, end):
    if wave is None or end <= wave["time"][0] or start >= wave["time"][-1]:
        return 0.0
    charges = np.interp([start, end], wave["time"], wave["charge"])
    return (charges[1] - charges[0]) / (end - start)


def test_agrees_with_an_ode_solution_of_the_network():
    segments, threshold, read = 8, 4, 0.35
    planted = {(2, "above", "rp"): {"time": [0.0, 0.1, 0.3], "charge": [0.0, 6.0, 4.0]},
               (4, "balanced", "rn"): {"time": [0.05, 0.2], "charge": [2.0, 5.0]},
               (7, "below", "rp"): {"time": [0.02, 0.15], "charge": [0.0, -3.0]}}
    c_tap = np.array([np.linspace(0.2, 0.3, 7), np.linspace(0.3, 0.22, 7)])

    # kohm, pF, ns, fC and mV are one consistent set of units
    result = kick_shift(table(segments, planted), 0.1, c_tap, (0.0, 1.0), segments, 201)
    taps = []
    for pin, capacitance in zip(("rp", "rn"), c_tap):
        waves = {k - 1: wave for (k, state, wave_pin), wave in planted.items() if wave_pin == pin}
        taps.append(string_by_ode(waves, capacitance, segments, 0.1, read)[threshold - 1])

    index = np.searchsorted(result.time, read)
    assert result.time[index] == pytest.approx(read)
    assert abs(taps[0] - taps[1]) > 1.0
    assert result.shift[threshold - 1, index] == pytest.approx(taps[0] - taps[1], rel=0.01)


# FILES AND COMMAND

def write(path, data):
    path.write_text(json.dumps(data))
    return path


def test_file_gives_the_same_result_as_python_data(tmp_path):
    planted = {(12, "below", "rn"): {"time": [0.0, 2e-10], "charge": [0.0, -5e-15]}}
    path = write(tmp_path / "charges.json", {"comparators": {str(k): v for k, v in table(planted=planted).items()}})
    assert shift(read_charges(path)).kick_shift_mv == pytest.approx(shift(table(planted=planted)).kick_shift_mv)


def test_command_prints_the_figure_and_the_worst_comparator(tmp_path, capsys):
    states = {state: {"rp": step(Q), "rn": step(-Q)} for state in STATES}
    path = write(tmp_path / "charges.json", {"same_for_all": states, "source": "comparator 16 at tt"})

    assert main([str(path), "--r-seg", "100", "--c-tap", "0.25e-12", "--window", "0", "1e-9", "--points", "101"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == f"kick_shift_mv = {2 * Q / C_TAP * 1e3:.4f}"
    assert lines[1].startswith("worst_comparator = ")


GARBLED = ["", "  \n", '{"comparators": {"1": ', "[1, 2]", '{"comparators": {}, "same_for_all": {}}',
           '{"same_for_all": {}, "source": 3}', '{"comparator": {}}']


@pytest.mark.parametrize("text", GARBLED)
def test_command_refuses_an_empty_or_garbled_file(tmp_path, capsys, text):
    path = tmp_path / "charges.json"
    path.write_text(text)
    assert main([str(path), "--r-seg", "100", "--c-tap", "0.25e-12", "--window", "0", "1e-9"]) == 2
    error = capsys.readouterr().err
    assert error.startswith("error: ") and error.count("\n") == 1


def test_command_refuses_a_missing_file(tmp_path, capsys):
    assert main([str(tmp_path / "none.json"), "--r-seg", "100", "--c-tap", "1e-13", "--window", "0", "1e-9"]) == 2
    assert "No such file" in capsys.readouterr().err


def test_file_refuses_nan(tmp_path):
    text = json.dumps({"same_for_all": {state: {"rp": quiet(), "rn": quiet()} for state in STATES}})
    path = tmp_path / "charges.json"
    path.write_text(text.replace("0.0]", "NaN]", 1))
    with pytest.raises(KickError, match="holds nan"):
        read_charges(path)


# REFUSALS

def refused(data, match, segments=32):
    with pytest.raises(KickError, match=match):
        charges_from(data, segments)


def test_refuses_a_missing_comparator_or_state_or_pin():
    data = table()
    del data[7]
    refused(data, "comparator 7 is missing")

    data = table()
    del data[3]["below"]
    refused(data, "comparator 3 has no state 'below'")

    data = table()
    del data[3]["above"]["rn"]
    refused(data, "comparator 3 above has no pin 'rn'")


def test_refuses_a_comparator_past_the_ladder():
    data = table()
    data[32] = data[31]
    refused(data, "comparator 32 is outside 1 to 31")
    refused(table(16), "comparator 8 is outside 1 to 7", segments=8)


@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf])
def test_refuses_a_value_that_is_not_finite(bad):
    refused(table(planted={(4, "above", "rp"): {"time": [0.0, 1e-10], "charge": [0.0, bad]}}), "holds")
    refused(table(planted={(4, "above", "rp"): {"time": [0.0, bad], "charge": [0.0, 1e-15]}}), "holds")


def test_refuses_times_that_do_not_increase():
    refused(table(planted={(6, "below", "rn"): {"time": [0.0, 1e-10, 1e-10], "charge": [0.0] * 3}}),
            "comparator 6 below rn time is not increasing at sample 2")
    charges_from(table(planted={(6, "below", "rn"): {"time": [0.0, 1e-10, 1e-10 + 1e-18], "charge": [0.0] * 3}}))


def test_refuses_unequal_lengths_and_empty_or_non_numeric_arrays():
    refused(table(planted={(2, "balanced", "rp"): {"time": [0.0, 1e-10], "charge": [0.0, 1e-15, 2e-15]}}),
            "2 times and 3 charges")
    refused(table(planted={(2, "balanced", "rp"): {"time": [], "charge": []}}), "empty")
    refused(table(planted={(2, "balanced", "rp"): {"time": ["0"], "charge": [0.0]}}), "not a list of numbers")


def test_refuses_bad_ladder_parameters():
    data = table(8)
    with pytest.raises(KickError, match="r_seg"):
        kick_shift(data, 0.0, C_TAP, (0, 1e-9), segments=8)
    with pytest.raises(KickError, match="r_seg"):
        kick_shift(data, -100.0, C_TAP, (0, 1e-9), segments=8)
    kick_shift(data, 1e-3, C_TAP, (0, 1e-9), segments=8, points=11)

    with pytest.raises(KickError, match="c_tap"):
        kick_shift(data, R_SEG, 0.0, (0, 1e-9), segments=8)
    with pytest.raises(KickError, match="c_tap = 0 F at rn_3"):
        kick_shift(data, R_SEG, [[C_TAP] * 7, [C_TAP, C_TAP, 0.0] + [C_TAP] * 4], (0, 1e-9), segments=8)
    with pytest.raises(KickError, match="shape"):
        kick_shift(data, R_SEG, [C_TAP] * 6, (0, 1e-9), segments=8)
    kick_shift(data, R_SEG, 1e-21, (0, 1e-9), segments=8, points=11)

    with pytest.raises(KickError, match="segments = 12"):
        kick_shift(table(12), R_SEG, C_TAP, (0, 1e-9), segments=12)
    with pytest.raises(KickError, match="charges are for 32 segments"):
        kick_shift(same_for_all(table()[1]), R_SEG, C_TAP, (0, 1e-9), segments=8)


def test_refuses_a_window_that_ends_before_it_starts():
    data = table(8)
    with pytest.raises(KickError, match="before its start"):
        kick_shift(data, R_SEG, C_TAP, (1e-9, 1e-9 - 1e-15), segments=8)
    assert kick_shift(data, R_SEG, C_TAP, (1e-9, 1e-9), segments=8).time.size == 1


def test_refuses_a_window_that_ends_before_any_charge():
    late = {k: {state: {pin: step(0.0, 2e-9) for pin in ("rp", "rn")} for state in STATES} for k in range(1, 8)}
    with pytest.raises(KickError, match="before the first charge sample"):
        kick_shift(late, R_SEG, C_TAP, (0, 1e-9), segments=8)
