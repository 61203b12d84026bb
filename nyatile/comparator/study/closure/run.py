"""The comparator closure study: each design run with its clock for power by part, memory, delay, code widths,
margins, end pull, gain and bandwidth, and kick, on the schematic.

python -m nyatile.comparator.study.closure.run --kit sky130A --design buffered [--parts power,memory] [--workers 6]
"""
import argparse
import json
import sys
import time
from pathlib import Path

from ....kits import get_kit
from ..ngspice import SimulationError
from ..provenance import DATA, ProvenanceError, provenance
from ..static import kickback
from ..static.figures import CROSSINGS, GATED, Job, StudyError, vdd
from ..static.operating import IBIAS, op_figures, op_jobs
from ...string import end_string, middle_string
from ..sweeps import crossings
from . import figures
from .benches import STEP, capacitance_deck, margin_parts, margins_deck, memory_deck, power_deck, stepping_deck, widths_deck
from .candidates import candidate
from .solver import run_part
from .widths import WidthError

RUNS = Path("build/study/closure")
PARTS = ("power", "memory", "widths", "margins", "endpull", "op", "kick")
POWER_CORNERS = GATED + tuple(name for name in CROSSINGS if name != "tt_nominal_supply")
DELAY_CORNERS = GATED + ("ss_cold", "sf_cold")
WIDTH_CORNERS = ("tt", "ss_hot")
SEEDS = range(1, 31)
READS = range(13, 20)                  # seven thresholds, six inner widths, on comparators 10 to 22
MEMORY = (0.010, 9)                    # forced searches: +-10 mV in 9 steps, 0.039 mV at the end
WIDTHS = {"sky130A": (0.012, 9), "ihp-sg13g2": (0.016, 9)}


# JOBS

def power_jobs(chosen):
    string = middle_string(chosen)
    jobs = []
    for name in POWER_CORNERS:
        jobs.append(Job(f"power_{name}", chosen.kit, name, power_deck(string, vdd(chosen.kit, name))))
        jobs.append(Job(f"power120_{name}", chosen.kit, name, power_deck(string, vdd(chosen.kit, name), 1.2)))
    return jobs


def capacitance_job(chosen, power_log):
    supply_v = vdd(chosen.kit, "tt")
    body = capacitance_deck(chosen, get_kit(chosen.kit), supply_v, figures.levels(power_log, supply_v))
    return Job("capacitance_tt", chosen.kit, "tt", body)


def memory_strings(chosen):
    return {16: middle_string(chosen), 31: end_string(chosen)}


def memory_jobs(chosen):
    return [Job(f"memory{k}_{name}", chosen.kit, name, memory_deck(string, vdd(chosen.kit, name), *MEMORY))
            for k, string in memory_strings(chosen).items() for name in DELAY_CORNERS]


def stepping_job(chosen, memory):
    """The stepping comparison at tt on comparator 16, 1.5 mV either side of the two thresholds found."""
    edges = sorted((memory["threshold_up_mv"] / 1e3, memory["threshold_down_mv"] / 1e3))
    low = round((edges[0] - 1.5e-3) / STEP) * STEP
    high = round((edges[1] + 1.5e-3) / STEP) * STEP
    body = stepping_deck(memory_strings(chosen)[16], vdd(chosen.kit, "tt"), low, high)
    return Job("stepping16_tt", chosen.kit, "tt", body)


def width_jobs(chosen):
    string = middle_string(chosen, span=6)
    window, steps = WIDTHS[chosen.kit]
    return [Job(f"widths_{name}_{seed}", chosen.kit, name, widths_deck(string, vdd(chosen.kit, name), window, steps, READS),
                seed) for name in WIDTH_CORNERS for seed in SEEDS]


def margin_points():
    return {name: (name, 1.0) for name in GATED + CROSSINGS} | IBIAS


def margin_ends(chosen):
    """Each end string with the comparator and the outermost dummy read at that end, at its threshold."""
    return {"top": (end_string(chosen), (31, 31 + chosen.dummies)),
            "bottom": (end_string(chosen, read=1), (1, 1 - chosen.dummies))}


def margin_jobs(chosen):
    return [Job(f"margins_{end}_{name}", chosen.kit, base, margins_deck(string, vdd(chosen.kit, base), ks, scale))
            for end, (string, ks) in margin_ends(chosen).items() for name, (base, scale) in margin_points().items()]


def end_pull_jobs(chosen):
    from dataclasses import replace
    below = max(chosen.below, chosen.dummies + 2)
    reference = replace(chosen, dummies=9, termination=None)
    jobs = []
    for name in GATED:
        jobs.append(Job(f"endpull_{name}", chosen.kit, name, crossings(end_string(chosen, below=below), [31], span=0.03)))
        jobs.append(Job(f"endpull_reference_{name}", chosen.kit, name,
                        crossings(end_string(reference, below=below), [31], span=0.03)))
    return jobs


JOBS = {"power": power_jobs, "memory": memory_jobs, "widths": width_jobs, "margins": margin_jobs,
        "endpull": end_pull_jobs, "op": op_jobs, "kick": kickback.kick_jobs}


# FIGURES

def power_figures(chosen, logs):
    found = {}
    for name in POWER_CORNERS:
        for stem, scale in (("power", 1.0), ("power120", 1.2)):
            supply_v = vdd(chosen.kit, name)
            parts = figures.power_parts(logs[f"{stem}_{name}"][0], supply_v, chosen.design)
            found[f"{stem}_{name}"] = {"parts_uw": parts} | figures.array_power(parts, chosen, supply_v, scale)
    nominal = {name: found[f"power_{name}"]["array_mw"] for name in POWER_CORNERS}
    high = {name: found[f"power120_{name}"]["array_mw"] for name in POWER_CORNERS}
    worst = max(nominal, key=nominal.get)
    worst_high = max(high, key=high.get)
    limit = figures.ARRAY_MW[chosen.kit]
    return {"corners": found,
            "array": {"worst": [worst, nominal[worst]], "limit_mw": limit, "pass": nominal[worst] <= limit},
            "converter_120": {"worst_corner": worst_high} | figures.converter_estimate(high[worst_high], chosen.kit),
            "energy_tt": figures.energy_check(logs["power_tt"][0], logs["capacitance_tt"][0], vdd(chosen.kit, "tt"))}


def memory_figures(chosen, logs, folder):
    found = {}
    for k in memory_strings(chosen):
        for name in DELAY_CORNERS:
            job = f"memory{k}_{name}"
            found[job] = figures.memory(logs[job][0], folder / job, vdd(chosen.kit, name), *MEMORY)
    return found


def width_figures(chosen, logs):
    window, steps = WIDTHS[chosen.kit]
    found = {}
    for name in WIDTH_CORNERS:
        samples = [figures.sample_widths(logs[f"widths_{name}_{seed}"][0], READS, window, steps) for seed in SEEDS]
        try:
            found[name] = figures.code_widths(samples)
        except WidthError as error:
            raise StudyError(f"code widths at {name}: {error}") from None
        found[name]["cpu_s_per_sample"] = sum(logs[f"widths_{name}_{seed}"][1] for seed in SEEDS) / len(SEEDS)
        found[name]["widths_by_sample"] = samples
    return found


def margin_figures(chosen, logs):
    found = {f"{end}_{name}": figures.margins(logs[f"margins_{end}_{name}"][0], ks, tuple(margin_parts(chosen.design)))
             for end, (_, ks) in margin_ends(chosen).items() for name in margin_points()}
    worst = min(found, key=lambda name: found[name]["worst"][1])
    record = {"points": found, "worst": [worst] + found[worst]["worst"], "limit_mv": figures.LIMITS["margin_mv"],
              "pass": found[worst]["worst"][1] >= figures.LIMITS["margin_mv"]}
    bleeds = [name for name in found if found[name]["unjudged_worst"]]
    if bleeds:
        least = min(bleeds, key=lambda name: found[name]["unjudged_worst"][1])
        record["bleed_worst"] = [least] + found[least]["unjudged_worst"]
    return record


def end_pull_figures(chosen, logs):
    return {name: figures.end_pull(logs[f"endpull_{name}"][0], logs[f"endpull_reference_{name}"][0], chosen)
            for name in GATED}


def part_figures(part, chosen, logs, folder):
    if part == "power":
        return power_figures(chosen, logs)
    if part == "memory":
        return memory_figures(chosen, logs, folder)
    if part == "widths":
        return width_figures(chosen, logs)
    if part == "margins":
        return margin_figures(chosen, logs)
    if part == "endpull":
        return end_pull_figures(chosen, logs)
    if part == "op":
        return op_figures(chosen, logs)
    return kickback.kick_figures(chosen, folder)


# RECORD

def save(record, kit_name, name, folder=DATA):
    path = folder / f"study_closure_{kit_name}.json"
    whole = json.loads(path.read_text()) if path.exists() else {"kit": kit_name, "designs": {}}
    entry = whole["designs"].get(name, {})
    if entry.get("design") not in (None, record["design"]):
        entry = {}
    entry.update(record)
    whole["designs"][name] = entry
    path.write_text(json.dumps(whole, indent=1, sort_keys=True) + "\n")
    return path


def study(chosen, name, parts, workers, argv):
    folder = RUNS / chosen.kit / name
    run_by = provenance("nyatile.comparator.study.closure.run", argv)
    record = {"design": repr(chosen.design), "dummies": chosen.dummies, "termination": repr(chosen.termination),
              "ibias_ua": chosen.ibias * 1e6, "vcm": chosen.vcm}
    for part in parts:
        start = time.monotonic()
        logs, rerun = run_part(JOBS[part](chosen), folder, workers)
        if part == "power":
            more, again = run_part([capacitance_job(chosen, logs["power_tt"][0])], folder, 1)
            logs, rerun = logs | more, rerun | again
        found = part_figures(part, chosen, logs, folder)
        if part == "memory":
            more, again = run_part([stepping_job(chosen, found["memory16_tt"])], folder, 1)
            logs, rerun = logs | more, rerun | again
            found["stepping16_tt"] = figures.stepping(logs["stepping16_tt"][0], found["memory16_tt"]["hysteresis_mv"])
        cpu = sum(item[1] for item in logs.values())
        record[part] = {"figures": found, "run": run_by, "wall_s": round(time.monotonic() - start, 1),
                        "cpu_s": round(cpu, 1), "workers": workers, "run_again": rerun}
        print(f"{chosen.kit} {name} {part}: {record[part]['wall_s']} s wall, {cpu:.0f} s of CPU", flush=True)
    return record


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python -m nyatile.comparator.study.closure.run")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--design", required=True)
    parser.add_argument("--parts", default=",".join(PARTS))
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args(argv)
    parts = args.parts.split(",")
    unknown = [part for part in parts if part not in PARTS]
    if unknown or args.workers < 1:
        print(f"study: no part {unknown[0]!r}" if unknown else "study: at least one worker", file=sys.stderr)
        return 2
    try:
        chosen = candidate(get_kit(args.kit).name, args.design)
        record = study(chosen, args.design, parts, args.workers, argv)
    except (StudyError, SimulationError, ProvenanceError, KeyError) as refusal:
        print(f"study: {refusal}", file=sys.stderr)
        return 2
    print(f"wrote {save(record, chosen.kit, args.design)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
