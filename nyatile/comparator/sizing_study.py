import math

from . import sizing_kick, sizing_offset
from .benches import LSB, TAP, characterise, end_string, probe_lines, tag
from .benches_dc import common_mode, crossings, weights
from .sizing_figures import (DROP_V, LIMITS, POWER_MW, Job, check, device, margin, output_parts, read, spread,
                             tau_eq, vdd, verdict, worst)

GATED = ("tt", "ss_hot", "ff_cold")
CROSSINGS = ("ss_cold", "ff_hot", "sf_cold", "sf_hot", "fs_cold", "fs_hot", "ss_low_rc", "ff_high_rc",
             "tt_nominal_supply")
TABLE = ("tt", "ss_hot")
IBIAS = {"tt_ibias80": ("tt", 0.8), "tt_ibias120": ("tt", 1.2), "ss_hot_ibias120": ("ss_hot", 1.2),
         "ff_high_rc_ibias120": ("ff_high_rc", 1.2)}
REDUCED = {"sky130A": 1.5, "ihp-sg13g2": 1.08}
REFERENCE_ROOM = 0.1        # V from the top dummy's reference to vdda, our rule for the reference source
VCM_LEVELS = {"sky130A": [0.80 + 0.025 * step for step in range(25)],
              "ihp-sg13g2": [0.55 + 0.01 * step for step in range(26)]}


# OPERATING POINT

def op_jobs(chosen):
    string = end_string(chosen)
    jobs = [Job(f"op_{name}", chosen.kit, name, characterise(string, vdd(chosen.kit, name)))
            for name in GATED + CROSSINGS]
    jobs += [Job(f"op_{name}", chosen.kit, base, characterise(string, vdd(chosen.kit, base), scale))
             for name, (base, scale) in IBIAS.items()]
    return jobs


def op_names(chosen):
    string = end_string(chosen)
    names = ["gain_dc", "gain_nyquist"]
    for index, stage in enumerate(chosen.design.stages, 1):
        names += [f"out{index}p", f"out{index}n", f"c_load{index}"]
        names += [f"c_average{index}"] if getattr(stage, "average", None) is not None else []
    names += [line.split()[1] for line in probe_lines(string)]
    return names


def stage_current(values, kit, stage, index):
    """Both tails of one stage, A."""
    return stage.tail.fingers * (device(values, kit, f"s{index}ta", "id") + device(values, kit, f"s{index}tb", "id"))


def operating(chosen, log, corner_name, scale=1.0):
    values = read(log, op_names(chosen))
    kit, design = chosen.kit, chosen.design
    supply_v = vdd(kit, corner_name)
    figures = {"gain": values["gain_dc"], "tau_eq_ns": tau_eq(values["gain_nyquist"] / values["gain_dc"]) * 1e9,
               "margin_pair_a_mv": 1e3 * min(margin(values, kit, "s1a"), margin(values, kit, "s1b")),
               "margin_pair_b_mv": 1e3 * min(margin(values, kit, "s1c"), margin(values, kit, "s1d")),
               "margin_tail_mv": 1e3 * min(margin(values, kit, "s1ta"), margin(values, kit, "s1tb")),
               "stages": []}
    hand = 0.0
    for index, stage in enumerate(design.stages, 1):
        current = stage_current(values, kit, stage, index)
        drop = supply_v - (values[f"out{index}p"] + values[f"out{index}n"]) / 2
        parts, extra = output_parts(values, kit, design, index, chosen)
        r_load = drop / (current / 2)
        hand += (r_load * sum(parts.values())) ** 2
        figures["stages"].append({"current_ua": current * 1e6, "drop_v": drop, "r_load_kohm": r_load / 1e3,
                                  "c_out_ff": {key: value * 1e15 for key, value in parts.items()},
                                  "c_extra_ff": {key: value * 1e15 for key, value in extra.items()},
                                  "tau_ns": r_load * sum(parts.values()) * 1e9,
                                  "tau_drawn_ns": r_load * (sum(parts.values()) + sum(extra.values())) * 1e9})
    figures["hand_tau_ns"] = math.sqrt(hand) * 1e9
    drawn = math.sqrt(sum(item["tau_drawn_ns"] ** 2 for item in figures["stages"]))
    figures["tau_eq_drawn_ns"] = figures["tau_eq_ns"] * drawn / figures["hand_tau_ns"]
    figures["tail_ua"] = figures["stages"][0]["current_ua"] / 2
    figures["power_mw"] = power_mw(chosen, figures, supply_v, scale)
    return figures


def power_mw(chosen, figures, supply_v, scale=1.0):
    """Every preamp stage of the 31 comparators, the first stage of the dummies, and the ibias reference."""
    stages = [stage["current_ua"] * 1e-6 for stage in figures["stages"]]
    current = (31 + 2 * chosen.dummies) * stages[0] + 31 * sum(stages[1:])
    return 1e3 * supply_v * (current + chosen.ibias * scale)


# AVERAGING

def weight_jobs(chosen):
    string = end_string(chosen)
    return [Job(f"weights_{name}", chosen.kit, name, weights(string)) for name in TABLE]


def averaging(chosen, log):
    """Weight of each comparator's pair A and pair B in the read comparator's offset, and their root sum."""
    string = end_string(chosen)
    names = ["d_vip"] + [f"d_vr{pin}{tag(k)}" for k in string.indices for pin in "pn"]
    values = read(log, names)
    result = {}
    for pin, pair in (("p", "a"), ("n", "b")):
        found = {k: values[f"d_vr{pin}{tag(k)}"] / values["d_vip"] for k in string.indices}
        result[f"weights_{pair}"] = {str(k): value for k, value in found.items()}
        result[f"k_{pair}"] = math.sqrt(sum(value**2 for value in found.values()))
    order = list(string.indices)
    pairs = [result["weights_a"][str(k)] for k in order]
    result["neighbour_correlation"] = sum(x * y for x, y in zip(pairs, pairs[1:])) / sum(x * x for x in pairs)
    return result


def end_pull_jobs(chosen):
    jobs = []
    for dummies in range(1, 6):
        string = end_string(chosen, dummies=dummies, below=max(chosen.below, dummies + 2))
        jobs.append(Job(f"endpull_{dummies}", chosen.kit, "tt", crossings(string, [31])))
    reference = end_string(chosen, dummies=9, below=9)
    jobs.append(Job("endpull_reference", chosen.kit, "tt", crossings(reference, [31])))
    return jobs


def end_pull(chosen, logs):
    reference = read(logs["endpull_reference"], ["cross_31"])["cross_31"]
    pulls = {dummies: (read(logs[f"endpull_{dummies}"], ["cross_31"])["cross_31"] - reference) / LSB
             for dummies in range(1, 6)}
    enough = [dummies for dummies, pull in pulls.items() if verdict(abs(pull), "max", LIMITS["end_pull_lsb"][1])]
    return {"pull_lsb": {str(key): value for key, value in pulls.items()},
            "dummies_needed": min(enough) if enough else None,
            "dummies_used": chosen.dummies, "pull_used_lsb": pulls[chosen.dummies],
            "reference_beyond_mv": (chosen.dummies - 1) * TAP * 1e3}


# COMMON MODE

def vcm_jobs(chosen):
    string = end_string(chosen)
    return [Job(f"vcm_{name}", chosen.kit, name, common_mode(string, VCM_LEVELS[chosen.kit]))
            for name in ("tt",) + sizing_offset.SWEEP]


def vcm_range(chosen, log):
    """Margins and gain at each vcm, and the span where every margin holds 50 mV and the gain 0.9 of its peak."""
    levels = VCM_LEVELS[chosen.kit]
    shorts = ("a", "b", "c", "d", "ta", "tb")
    names = [f"{short}_{point}" for point in range(len(levels)) for short in shorts + ("up", "down")]
    values = read(log, names)
    gains = [(values[f"up_{point}"] - values[f"down_{point}"]) / 4e-3 for point in range(len(levels))]
    rows, good = [], []
    for point, level in enumerate(levels):
        margins = {short: 1e3 * values[f"{short}_{point}"] for short in shorts}
        row = {"vcm": round(level, 4), "gain": gains[point], "pair_a_mv": min(margins["a"], margins["b"]),
               "pair_b_mv": min(margins["c"], margins["d"]), "tail_mv": min(margins["ta"], margins["tb"])}
        rows.append(row)
        if min(margins.values()) >= LIMITS["margin_mv"][1] and gains[point] >= 0.9 * max(gains):
            good.append(level)
    return {"points": rows, "low": min(good) if good else None, "high": max(good) if good else None}


def ceiling(chosen):
    """Highest vcm that keeps the top dummy's reference REFERENCE_ROOM below vdda."""
    return REDUCED[chosen.kit] - REFERENCE_ROOM - 0.2 - (chosen.dummies - 1) * TAP


def propose(sweeps, top=None):
    """The vcm in the span common to every corner, below top, whose least margin over the corners is greatest."""
    lows = [item["low"] for item in sweeps.values()]
    highs = [item["high"] for item in sweeps.values()] + ([top] if top is not None else [])
    if None in lows or None in highs or max(lows) > min(highs) + 1e-9:
        return {"low": None, "high": None, "vcm": None}
    low, high = max(lows), min(highs)

    def least(level):
        rows = [row for item in sweeps.values() for row in item.get("points", []) if abs(row["vcm"] - level) < 1e-6]
        return min((min(row["pair_a_mv"], row["pair_b_mv"], row["tail_mv"]) for row in rows), default=0.0)

    levels = sorted({row["vcm"] for item in sweeps.values() for row in item.get("points", [])
                     if low - 1e-9 <= row["vcm"] <= high + 1e-9}) or [low]
    return {"low": low, "high": high, "vcm": max(levels, key=lambda level: (least(level), -level))}


# WHOLE STUDY

def op_figures(chosen, logs):
    found = {name: operating(chosen, logs[f"op_{name}"][0], name) for name in GATED + CROSSINGS}
    found.update({name: operating(chosen, logs[f"op_{name}"][0], base, scale) for name, (base, scale) in IBIAS.items()})
    tails = {name: found[name]["tail_ua"] for name in GATED + CROSSINGS if name != "tt_nominal_supply"}
    drops = {name: found[name]["stages"][0]["drop_v"] for name in ("ss_hot_ibias120", "ff_high_rc_ibias120")}
    margins = {f"{name} {part}": found[name][f"margin_{part}_mv"] for name in found for part in ("pair_a", "tail")}
    return {"corners": found, "tail_over_tt": {name: value / tails["tt"] for name, value in tails.items()},
            "tail_spread": check("tail_spread", spread(tails)),
            "load_drop_120": {"worst": worst(drops, "max"), "limit_v": DROP_V[chosen.kit],
                              "pass": verdict(worst(drops, "max")[1], "max", DROP_V[chosen.kit])},
            "margin": {"worst": worst(margins, "min"), **check("margin_mv", worst(margins, "min")[1])},
            "tau_eq": {name: check("tau_eq_ns", found[name]["tau_eq_ns"]) for name in GATED},
            "tau_eq_drawn": {name: check("tau_eq_ns", found[name]["tau_eq_drawn_ns"]) for name in GATED},
            "hand_tau_tt": check("hand_tau_error", abs(found["tt"]["tau_eq_ns"] / found["tt"]["hand_tau_ns"] - 1)),
            "power": {name: {"value": found[name]["power_mw"], "limit": POWER_MW[chosen.kit],
                             "pass": verdict(found[name]["power_mw"], "max", POWER_MW[chosen.kit])} for name in GATED}}


def study(chosen, run_jobs, folder, quick=False):
    record = {"candidate": chosen.number, "kit": chosen.kit, "design": repr(chosen.design), "ibias_ua": chosen.ibias * 1e6,
              "vcm": chosen.vcm, "dummies": chosen.dummies, "wiring_ff": chosen.wiring * 1e15}
    logs = run_jobs(op_jobs(chosen) + ([] if quick else weight_jobs(chosen) + end_pull_jobs(chosen)))
    record["operating"] = op_figures(chosen, logs)
    if quick:
        return record

    corners = record["operating"]["corners"]
    record["averaging"] = {name: averaging(chosen, logs[f"weights_{name}"][0]) for name in TABLE}
    record["end_pull"] = end_pull(chosen, {name: log for name, (log, _) in logs.items() if name.startswith("endpull")})
    currents = {name: corners[name]["tail_ua"] * 1e-6 for name in TABLE}
    logs = run_jobs(sizing_offset.mc_jobs(chosen) + sizing_offset.part_jobs(chosen, currents)
                    + sizing_offset.fault_jobs(chosen) + sizing_kick.kick_jobs(chosen) + vcm_jobs(chosen))
    record["monte_carlo"] = {name: sizing_offset.monte_carlo(chosen, logs, name) for name in TABLE}
    record["shares"] = {name: sizing_offset.shares(chosen, logs, name, corners[name], record["averaging"][name],
                                                   record["monte_carlo"][name]) for name in TABLE}
    record["faults"] = sizing_offset.faults(chosen, logs, record["monte_carlo"]["tt"], record["averaging"]["tt"])
    record["kick"] = sizing_kick.kick_figures(chosen, folder)
    record["vcm_sweeps"] = {name: vcm_range(chosen, logs[f"vcm_{name}"][0]) for name in ("tt",) + sizing_offset.SWEEP}
    swept = {name: item for name, item in record["vcm_sweeps"].items() if name != "tt"}
    record["vcm_proposal"] = propose(swept, ceiling(chosen)) | {"ceiling": ceiling(chosen)}
    record["ci"] = ci_cost(record)
    return record


def ci_cost(record):
    """CPU minutes of the comparator lines in CI: 30 samples at tt, three corners and the fault's 30 samples."""
    per_sample = record["monte_carlo"]["tt"]["cpu_s_per_sample"]
    runs = 30 + len(GATED) + 30
    return {"cpu_s_per_sample": per_sample, "runs": runs, "cpu_minutes": per_sample * runs / 60,
            "kick_cpu_note": "kick_shift_mv runs once per corner without mismatch"}


def report(record):
    op = record["operating"]
    print(f"candidate {record['candidate']} on {record['kit']}")
    for name in GATED:
        corner_figures = op["corners"][name]
        print(f"  {name:7s} G {corner_figures['gain']:.2f} tau_eq {corner_figures['tau_eq_ns']:.2f} ns "
              f"(drawn {corner_figures['tau_eq_drawn_ns']:.2f}) power {corner_figures['power_mw']:.3f} mW "
              f"tail {corner_figures['tail_ua']:.2f} uA")
    print(f"  tail spread {op['tail_spread']['value']:.3f}, worst margin {op['margin']['worst']}, "
          f"load drop at 120% {op['load_drop_120']['worst']}")
    for name, shares in record.get("shares", {}).items():
        mc = record["monte_carlo"][name]
        print(f"  {name:7s} pair A {shares['pair_a_mv']:.2f} pair B {shares['pair_b_mv']:.2f} loads "
              f"{shares['loads_mv']:.2f} latch/G {shares['latch_over_g_mv']:.2f} total {mc['total_mv']:.2f} mV")
