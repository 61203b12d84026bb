"""Figures of the closure study from the logs and waveforms of its decks."""
import math

from ...circuit import bled

from ..static.figures import StudyError, read, sigma
from ...string import LSB, tag, threshold
from .benches import CYCLES, NODES, PERIOD
from ...reading import ReadingError, threshold as searched
from ...delays import delay_ps, slowest
from .widths import upper_bound, width_statistics

ARRAY_MW = {"sky130A": 1.05, "ihp-sg13g2": 1.10}   # every comparator with its latch and the dummies (Budgets)
CONVERTER_MW = 1.5                                 # the power row, at 120% ibias
BUDGET_REST_MW = {"ladders": 0.12, "encoder": {"sky130A": 0.15, "ihp-sg13g2": 0.10}}   # Budgets, not yet built
DELAY_AGREEMENT_PS = 2.0     # the waveform reading against ngspice's measure of the same run
STEPPING_AGREEMENT_MV = 0.2  # hysteresis by bisection against the stepping run, two steps of 0.1 mV
LIMITS = {"hysteresis_mv": 0.78, "delay_ps": 2500.0, "delay_small_ps": 4500.0, "code_width_lsb": 0.125,
          "margin_mv": 50.0, "energy_ratio": 0.3, "end_pull_lsb": 0.05}


# SUPPLY CURRENT BY PART

def power_parts(log, vdd, design):
    """Power of one comparator's parts in uW, from the charges of its own sources over the measured cycles;
    the clock's share is its charge over the rising edges, which a driver draws from vdd."""
    cycles = CYCLES[1] - CYCLES[0]
    parts = ["preamp", "latch", "hold"] + (["buffers"] if design.buffers else []) + (["reference"] if bled(design) else [])
    values = read(log, [f"q_{part}" for part in parts] + [f"q_clk{cycle}" for cycle in range(*CYCLES)])
    found = {part: -values[f"q_{part}"] * vdd / (cycles * PERIOD) * 1e6 for part in parts}
    found["clock"] = -sum(values[f"q_clk{cycle}"] for cycle in range(*CYCLES)) * vdd / (cycles * PERIOD) * 1e6
    negative = [part for part, value in found.items() if value < 0]
    if negative:
        raise StudyError(f"the part {negative[0]} returns charge to its supply, which no part can")
    return found


def array_power(parts, candidate, vdd, ibias_scale=1.0):
    """Every preamp with the dummies, 31 latches with their buffers, hold latches and clock shares, and the
    ibias reference, in mW."""
    preamps = 31 + 2 * candidate.dummies
    decisions = sum(value for part, value in parts.items() if part not in ("preamp", "reference"))
    # the ibias current at vdda, and the reference's pbias branch where the design has a bleed
    reference = candidate.ibias * ibias_scale * vdd * 1e6 + parts.get("reference", 0.0)
    total = preamps * parts["preamp"] + 31 * decisions + reference
    return {"preamps_mw": preamps * parts["preamp"] / 1e3, "latches_mw": 31 * decisions / 1e3,
            "reference_mw": reference / 1e3, "array_mw": total / 1e3,
            "energy_fj": {part: value * PERIOD * 1e9 for part, value in parts.items() if part not in ("preamp", "reference")}}


def converter_estimate(array_mw, kit_name):
    """The array at 120% ibias with the budgets of the ladders and the encoder, which are not yet built."""
    rest = BUDGET_REST_MW["ladders"] + BUDGET_REST_MW["encoder"][kit_name]
    total = array_mw + rest
    return {"array_mw": array_mw, "budgets_mw": rest, "total_mw": total, "limit_mw": CONVERTER_MW,
            "pass": total <= CONVERTER_MW}


# SWITCHED CAPACITANCE AGAINST THE SIMULATED ENERGY

def levels(log, vdd):
    """The StrongARM nodes' levels at the end of reset and of evaluation, from the power deck; the winning output
    ends an evaluation at vdd."""
    values = read(log, [f"{end}_{node}" for node in NODES for end in ("low", "top")])
    return {"reset": {node: values[f"top_{node}"] for node in NODES},
            "evaluate": {node: vdd if node == "ln" else values[f"low_{node}"] for node in NODES}}


def energy_check(log, capacitance_log, vdd):
    """The StrongARM's energy a decision from its source, against vdd times the charge of its switched
    capacitance: each node's capacitance to the fixed nodes, the mean of its two phases, times its swing."""
    cycles = CYCLES[1] - CYCLES[0]
    values = read(log, ["q_latch"] + [f"{end}_{node}" for node in NODES for end in ("low", "top")])
    caps = read(capacitance_log, [f"c_{node}_{phase}" for node in NODES for phase in ("reset", "evaluate")])
    mean = {node: (caps[f"c_{node}_reset"] + caps[f"c_{node}_evaluate"]) / 2 for node in NODES}
    swings = {node: values[f"top_{node}"] - values[f"low_{node}"] for node in NODES}
    hand = vdd * sum(mean[node] * swings[node] for node in NODES)
    simulated = -values["q_latch"] * vdd / cycles
    if hand <= 0 or simulated <= 0:
        raise StudyError(f"an energy of {hand!r} J from the switched capacitance or {simulated!r} J simulated "
                         "cannot be compared")
    error = abs(simulated / hand - 1)
    return {"simulated_fj": simulated * 1e15, "hand_fj": hand * 1e15, "error": error,
            "capacitance_ff": {node: value * 1e15 for node, value in mean.items()},
            "swing_v": swings, "limit": LIMITS["energy_ratio"], "pass": error <= LIMITS["energy_ratio"]}


# MEMORY AND DELAY

def memory(log, folder, vdd, window, steps):
    """hysteresis_mv from the two forced searches, and the delays of both senses at both overdrives."""
    from ...reading import trials
    edge = 0.05e-3
    try:
        up = searched(trials(log, "up"), -window, window, steps, edge)
        down = searched(trials(log, "down"), -window, window, steps, edge)
    except ReadingError as error:
        raise StudyError(str(error)) from None
    delays = {f"{sense}_{size}": delay_ps(folder / f"delay_{sense}_{size}.txt", sense, vdd, PERIOD)
              for sense in ("up", "down") for size in ("small", "large")}
    for name, value in delays.items():
        other = measured_delay(log, name)
        if value is None and other is None:
            continue     # a stall by both readings, which fails both delay rows
        if value is None or other is None or abs(value - other) > DELAY_AGREEMENT_PS:
            raise StudyError(f"the delay {name} reads {value!r} ps from the waveform and {other!r} ps by ngspice")
    small = slowest({name: value for name, value in delays.items() if name.endswith("small")})
    large = slowest({name: value for name, value in delays.items() if name.endswith("large")})
    hysteresis = abs(up - down) * 1e3
    return {"threshold_up_mv": up * 1e3, "threshold_down_mv": down * 1e3, "hysteresis_mv": hysteresis,
            "delays_ps": delays, "delay_small_ps": small[1], "delay_ps": large[1],
            "pass": {"hysteresis": hysteresis <= LIMITS["hysteresis_mv"],
                     "delay_small": small[1] is not None and small[1] <= LIMITS["delay_small_ps"],
                     "delay": large[1] is not None and large[1] <= LIMITS["delay_ps"]}}


def measured_delay(log, name):
    """ngspice's own measure of a delay in ps; None where it printed none, as when q never crossed."""
    stem = f"measured_delay_{name}"
    if not any(line.split("=")[0].strip() == stem for line in log.split("\n")):
        return None
    return read(log, [stem])[stem] * 1e12


def stepping(log, bisected_mv):
    """The thresholds where the stepped comparator turned high going up and low going down, each the middle of
    the last step before and the first after, against the hysteresis found by bisection."""
    from ...reading import decision, trials
    try:
        records = trials(log, "step")
        decided = [decision(lp, ln) for _, _, lp, ln in records]
    except ReadingError as error:
        raise StudyError(f"the stepping run: {error}") from None
    if len(records) < 5:
        raise StudyError("the stepping run has too few steps")
    turn = max(range(len(records)), key=lambda index: records[index][1])
    found = {}
    for name, part, sense in (("up", range(0, turn + 1), 1), ("down", range(turn, len(records)), -1)):
        indices = list(part)
        if decided[indices[0]] == sense:
            raise StudyError(f"the stepping run starts its {name} sweep already decided")
        first = next((index for index in indices if decided[index] == sense), None)
        if first is None:
            raise StudyError(f"the stepping run never turns on its {name} sweep")
        found[name] = (records[first - 1][1] + records[first][1]) / 2
    hysteresis = abs(found["up"] - found["down"]) * 1e3
    difference = abs(hysteresis - bisected_mv)
    return {"threshold_up_mv": found["up"] * 1e3, "threshold_down_mv": found["down"] * 1e3,
            "hysteresis_mv": hysteresis, "bisection_hysteresis_mv": bisected_mv, "difference_mv": difference,
            "limit_mv": STEPPING_AGREEMENT_MV, "pass": difference <= STEPPING_AGREEMENT_MV}


# CODE WIDTHS

def sample_widths(log, reads, window, steps):
    """Inner code widths of one sample in LSB, from the thresholds of the comparators in reads."""
    from ...reading import trials
    found = []
    for k in reads:
        try:
            offset = searched(trials(log, f"c{tag(k)}"), -window, window, steps, 0.1e-3)
        except ReadingError as error:
            raise StudyError(f"comparator {k}: {error}") from None
        found.append(threshold(k) + offset)
    return [(second - first) / LSB for first, second in zip(found, found[1:])]


def code_widths(samples):
    """The code-width sigma over samples of inner widths, its effective number and one-sided 90% upper bound."""
    found = width_statistics(samples)
    bound = upper_bound(found["sigma_lsb"], found["effective_number"])
    return found | {"upper_bound_lsb": bound, "limit_lsb": LIMITS["code_width_lsb"],
                    "pass": bound <= LIMITS["code_width_lsb"]}


# SATURATION MARGINS

JUDGED = ("a", "b", "c", "d", "ta", "tb")   # the pairs and tails, which the margin rule names (Bias)


def margins(log, ks, parts):
    """The margin of each part of each comparator in mV, the least of the pairs and tails with its place, and
    the least of any other part (the bleeds), which no rule judges, with its place."""
    names = [f"m{tag(k)}_{part}" for k in ks for part in parts]
    values = read(log, names)
    found = {name: value * 1e3 for name, value in values.items()}
    judged = [name for name in found if name.split("_", 1)[1] in JUDGED]
    if not judged:
        raise StudyError("no pair or tail margin to judge")
    worst = min(judged, key=lambda name: found[name])
    others = [name for name in found if name not in judged]
    least = min(others, key=lambda name: found[name]) if others else None
    return {"margins_mv": found, "worst": [worst, found[worst]],
            "unjudged_worst": [least, found[least]] if least else None}


def end_pull(log, reference_log, candidate):
    """The shift of comparator 31's latch-input crossing against a string of nine dummies, in LSB."""
    found = read(log, ["cross_31"])["cross_31"]
    reference = read(reference_log, ["cross_31"])["cross_31"]
    pull = (found - reference) / LSB
    return {"pull_lsb": pull, "limit": LIMITS["end_pull_lsb"], "pass": abs(pull) <= LIMITS["end_pull_lsb"],
            "dummies": candidate.dummies, "termination": repr(candidate.termination)}


def spread_mv(values):
    return sigma(values) if len(values) > 1 else math.nan
