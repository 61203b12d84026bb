import math

from ...circuit import bled
from ..steady import characterise, probe_lines
from ...string import end_string
from .figures import (CROSSINGS, DROP_V, GATED, POWER_MW, Job, check, device, margin, output_parts, read, spread,
                      tau_eq, vdd, verdict, worst)

IBIAS = {"tt_ibias80": ("tt", 0.8), "tt_ibias120": ("tt", 1.2), "ss_hot_ibias120": ("ss_hot", 1.2),
         "ff_high_rc_ibias120": ("ff_high_rc", 1.2)}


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


def bleed_current(values, kit, stage, index):
    """The current of one output's bleed, A, which bypasses the load; none without a bleed."""
    if getattr(stage, "bleed", None) is None:
        return 0.0
    return stage.bleed.source.fingers * abs(device(values, kit, f"s{index}p", "id"))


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
        r_load = drop / (current / 2 - bleed_current(values, kit, stage, index))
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
    if bled(design):
        figures["margin_bleed_mv"] = 1e3 * margin(values, kit, "s1p", "pmos")
        figures["bleed_ua"] = 1e6 * bleed_current(values, kit, design.stages[0], 1)
        figures["reference_branch_ua"] = 1e6 * abs(values["ref_mirror_id"])
    figures["power_mw"] = power_mw(chosen, figures, supply_v, scale)
    return figures


def power_mw(chosen, figures, supply_v, scale=1.0):
    """Every preamp stage of the 31 comparators, the first stage of the dummies, and the ibias reference."""
    stages = [stage["current_ua"] * 1e-6 for stage in figures["stages"]]
    current = (31 + 2 * chosen.dummies) * stages[0] + 31 * sum(stages[1:])
    return 1e3 * supply_v * (current + chosen.ibias * scale + figures.get("reference_branch_ua", 0.0) * 1e-6)


# FIGURES OVER THE CORNERS

def bleed_margin(chosen, found):
    """The least margin of the read comparator's bleed in mV with its corner, which no rule judges; None
    without a bleed."""
    if not bled(chosen.design):
        return None
    return worst({name: found[name]["margin_bleed_mv"] for name in found}, "min")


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
            "bleed_margin": bleed_margin(chosen, found),
            "tau_eq": {name: check("tau_eq_ns", found[name]["tau_eq_ns"]) for name in GATED},
            "tau_eq_drawn": {name: check("tau_eq_ns", found[name]["tau_eq_drawn_ns"]) for name in GATED},
            "hand_tau_tt": check("hand_tau_error", abs(found["tt"]["tau_eq_ns"] / found["tt"]["hand_tau_ns"] - 1)),
            "power": {name: {"value": found[name]["power_mw"], "limit": POWER_MW[chosen.kit],
                             "pass": verdict(found[name]["power_mw"], "max", POWER_MW[chosen.kit])} for name in GATED}}
