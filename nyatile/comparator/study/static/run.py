import argparse
import json
import resource
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from ....kits import get_kit
from ....kits.models import corner
from ..ngspice import SimulationError, run
from ..provenance import DATA, ProvenanceError, provenance
from . import kickback
from .averaging import averaging, end_pull, end_pull_jobs, weight_jobs
from .candidates import candidate
from .common_mode import ceiling, propose, vcm_jobs, vcm_range
from .faults import fault_jobs, faults
from .figures import GATED, SWEEP, TABLE, StudyError
from .offset import mc_jobs, monte_carlo, part_jobs, shares
from .operating import op_figures, op_jobs

RUNS = Path("build/study")
WORKERS = 2                 # ngspice runs at once


def execute(job, folder):
    """One ngspice run; the log and the CPU seconds of the ngspice process."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = run(get_kit(job.kit), corner(job.corner), job.body, folder / job.name, seed=job.seed)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return log, (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


def run_all(jobs, folder, workers=WORKERS):
    with ProcessPoolExecutor(workers) as pool:
        futures = {job.name: pool.submit(execute, job, folder) for job in jobs}
        return {name: future.result() for name, future in futures.items()}

# STUDY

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
    logs = run_jobs(mc_jobs(chosen) + part_jobs(chosen, currents) + fault_jobs(chosen, folder)
                    + kickback.kick_jobs(chosen) + vcm_jobs(chosen))
    record["monte_carlo"] = {name: monte_carlo(chosen, logs, name) for name in TABLE}
    record["shares"] = {name: shares(chosen, logs, name, corners[name], record["averaging"][name],
                                     record["monte_carlo"][name]) for name in TABLE}
    record["faults"] = faults(logs, record["monte_carlo"]["tt"], record["averaging"]["tt"])
    record["kick"] = kickback.kick_figures(chosen, folder)
    record["vcm_sweeps"] = {name: vcm_range(chosen, logs[f"vcm_{name}"][0]) for name in ("tt",) + SWEEP}
    swept = {name: item for name, item in record["vcm_sweeps"].items() if name != "tt"}
    record["vcm_proposal"] = propose(swept, ceiling(chosen)) | {"ceiling": ceiling(chosen)}
    record["ci"] = ci_cost(record)
    return record


def fault_study(chosen, run_jobs, folder, record):
    """The fault figures alone, on the Monte Carlo and averaging figures of a recorded full run."""
    logs = run_jobs(fault_jobs(chosen, folder))
    return faults(logs, record["monte_carlo"]["tt"], record["averaging"]["tt"])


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


# RECORD

def save(record, kit_name, folder=DATA):
    path = folder / f"study_static_{kit_name}.json"
    whole = json.loads(path.read_text()) if path.exists() else {"kit": kit_name, "candidates": {}}
    whole["candidates"][str(record["candidate"])] = record
    folder.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(whole, indent=1, sort_keys=True) + "\n")
    return path


def recorded(kit_name, number, folder=DATA):
    path = folder / f"study_static_{kit_name}.json"
    try:
        return json.loads(path.read_text())["candidates"][str(number)]
    except (OSError, ValueError, KeyError) as error:
        raise StudyError(f"no recorded full run of candidate {number} in {path}: {error}") from None


def full_run(chosen, folder, argv, quick):
    record = study(chosen, lambda jobs: run_all(jobs, folder), folder, quick)
    record["run"] = provenance("nyatile.comparator.study.static.run", argv)
    record["command"] = record["run"]["command"]
    return record


def fault_run(chosen, folder, argv):
    """The recorded run with its fault figures replaced, which name their own run."""
    record = recorded(chosen.kit, chosen.number)
    if record.get("quick"):
        raise StudyError(f"candidate {chosen.number} has no full run to rest the fault figures on")
    run_by = provenance("nyatile.comparator.study.static.run", argv)
    start = time.monotonic()
    found = fault_study(chosen, lambda jobs: run_all(jobs, folder), folder, record)
    record["faults"] = found | {"run": run_by, "wall_s": round(time.monotonic() - start, 1)}
    return record


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python -m nyatile.comparator.study.static.run")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--candidate", type=int, required=True)
    parser.add_argument("--quick", action="store_true", help="operating point, gain and power only")
    parser.add_argument("--faults", action="store_true", help="the fault figures alone, into the recorded run")
    args = parser.parse_args(argv)

    start = time.monotonic()
    try:
        chosen = candidate(get_kit(args.kit).name, args.candidate)
        folder = RUNS / chosen.kit / f"candidate{chosen.number}"
        if args.faults:
            record = fault_run(chosen, folder, argv)
        else:
            record = full_run(chosen, folder, argv, args.quick)
            record["wall_s"] = round(time.monotonic() - start, 1)
            record["quick"] = args.quick
    except (StudyError, SimulationError, ProvenanceError, KeyError) as refusal:
        print(f"study: {refusal}", file=sys.stderr)
        return 2

    (folder / "figures.json").write_text(json.dumps(record, indent=1, sort_keys=True) + "\n")
    print(f"wrote {save(record, chosen.kit)}")
    report(record)
    return 0


if __name__ == "__main__":
    sys.exit(main())
