"""The comparator cell's timing bench at tt, as signoff runs it on the schematic, against two second readings:
tau_eq_ns against the hand value R_load C_out from the operating point, and hysteresis_mv against a run that
steps the input by 0.1 mV a cycle up and down.

python -m nyatile.comparator.study.cell_checks --kit sky130A
"""
import argparse
import json
import subprocess
import sys
from pathlib import Path

from ...kits import get_kit
from ..designs import chosen
from ..readout import BenchError, timing_figures
from ..string import end_string
from .closure.benches import STEP, stepping_deck
from .closure.figures import stepping
from .ngspice import SimulationError
from .provenance import DATA, ROOT, ProvenanceError, provenance
from .static.figures import LIMITS, Job, StudyError, vdd
from .static.operating import op_jobs, operating
from .static.run import execute

CONFIGS = {"sky130A": "signoff/flash_sky130.toml", "ihp-sg13g2": "signoff/flash_ihp.toml"}
RUNS = Path("build/study/cell_checks")
MARGIN = 1.5e-3             # V beyond both thresholds, where the stepping run starts and turns
TAU_AGREEMENT = LIMITS["hand_tau_error"][1]   # 30%


def bench(kit_name):
    """The timing bench's figures at tt on the schematic, read from the run folder that signoff sim leaves."""
    config = CONFIGS[kit_name]
    done = subprocess.run(["signoff", "sim", config, "comparator_timing", "--schematic", "--corner", "tt"],
                          cwd=ROOT, capture_output=True, text=True)
    if done.returncode:
        raise StudyError(f"signoff sim of comparator_timing failed: {(done.stdout + done.stderr).strip()[-300:]}")
    name = Path(config).stem
    folder = ROOT / "build/signoff" / f"{name}.sim.comparator_timing" / "spec" / "comparator_timing" / "tt"
    try:
        return timing_figures(folder, vdd(kit_name, "tt")), done.stdout.strip().split("\n")[0]
    except BenchError as error:
        raise StudyError(f"the bench's run at tt: {error}") from None


def hand_tau(candidate, folder):
    """The study's operating point of the same end string at tt: its hand R_load C_out and its own gain reading."""
    job = next(job for job in op_jobs(candidate) if job.name == "op_tt")
    log, _ = execute(job, folder)
    found = operating(candidate, log, "tt")
    return {"hand_tau_ns": found["hand_tau_ns"], "study_tau_eq_ns": found["tau_eq_ns"], "r_load_kohm":
            found["stages"][0]["r_load_kohm"], "c_out_ff": found["stages"][0]["c_out_ff"]}


def stepped(candidate, figures, folder):
    edges = sorted((figures["threshold_up_mv"] / 1e3, figures["threshold_down_mv"] / 1e3))
    low = round((edges[0] - MARGIN) / STEP) * STEP
    high = round((edges[1] + MARGIN) / STEP) * STEP
    body = stepping_deck(end_string(candidate), vdd(candidate.kit, "tt"), low, high)
    log, _ = execute(Job("stepping31_tt", candidate.kit, "tt", body), folder)
    return stepping(log, figures["hysteresis_mv"])


def check(kit_name, argv):
    candidate = chosen(kit_name)
    folder = RUNS / kit_name
    figures, seen = bench(kit_name)
    tau = hand_tau(candidate, folder)
    error = abs(figures["tau_eq_ns"] / tau["hand_tau_ns"] - 1)
    return {"kit": kit_name, "run": provenance("nyatile.comparator.study.cell_checks", argv), "bench": figures,
            "bench_run": seen,
            "tau_eq": tau | {"bench_tau_eq_ns": figures["tau_eq_ns"], "error": error,
                             "limit": TAU_AGREEMENT, "pass": error <= TAU_AGREEMENT},
            "hysteresis": stepped(candidate, figures, folder)}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python -m nyatile.comparator.study.cell_checks")
    parser.add_argument("--kit", required=True)
    args = parser.parse_args(argv)
    try:
        kit_name = get_kit(args.kit).name
        record = check(kit_name, argv)
    except (StudyError, SimulationError, ProvenanceError, KeyError) as refusal:
        print(f"cell checks: {refusal}", file=sys.stderr)
        return 2
    path = DATA / f"cell_checks_{kit_name}.json"
    path.write_text(json.dumps(record, indent=1, sort_keys=True) + "\n")
    tau, steps = record["tau_eq"], record["hysteresis"]
    print(f"tau_eq_ns {tau['bench_tau_eq_ns']:.4g} against the hand {tau['hand_tau_ns']:.4g}, "
          f"{tau['error']:.1%} ({'pass' if tau['pass'] else 'miss'})")
    print(f"hysteresis_mv {steps['bisection_hysteresis_mv']:.4g} against the stepping run's {steps['hysteresis_mv']:.4g}, "
          f"{steps['difference_mv']:.3g} mV apart ({'pass' if steps['pass'] else 'miss'})")
    print(f"wrote {path}")
    return 0 if tau["pass"] and steps["pass"] else 1


if __name__ == "__main__":
    sys.exit(main())
