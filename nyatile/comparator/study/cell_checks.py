"""The comparator cell's benches at tt, as signoff runs them on the schematic, against second readings:
tau_eq_ns against the hand value R_load C_out from the operating point, hysteresis_mv against a run that steps
the input by 0.1 mV a cycle up and down, and offset_mv of the first samples against the same decks run at
tighter options.

python -m nyatile.comparator.study.cell_checks --kit sky130A
"""
import argparse
import json
import shutil
import subprocess
import sys
from pathlib import Path

from ...kits import get_kit
from ..designs import chosen
from ..readout import LSB, BenchError, offset_figures, timing_figures
from ..string import end_string
from .closure.benches import STEP, stepping_deck
from .closure.figures import stepping
from .ngspice import SimulationError, run_deck
from .provenance import DATA, ROOT, ProvenanceError, provenance
from .static.figures import LIMITS, Job, StudyError, vdd
from .static.operating import op_jobs, operating
from .static.run import execute

CONFIGS = {"sky130A": "signoff/flash_sky130.toml", "ihp-sg13g2": "signoff/flash_ihp.toml"}
RUNS = Path("build/study/cell_checks")
MARGIN = 1.5e-3             # V beyond both thresholds, where the stepping run starts and turns
TAU_AGREEMENT = LIMITS["hand_tau_error"][1]   # 30%
OFFSET_AGREEMENT_MV = LSB / 16 * 1e3           # a bench that resolves fractions of a millivolt, against tighter options
TIGHT_SAMPLES = (1, 2, 3, 4, 5)


def simulated(kit_name, bench_name):
    """The run folders that signoff sim leaves for a bench at tt on the schematic, and the first line it printed."""
    config = CONFIGS[kit_name]
    folder = ROOT / "build/signoff" / f"{Path(config).stem}.sim.{bench_name}" / "spec" / bench_name

    # a folder left by an earlier run must not stand in for one that did not happen
    shutil.rmtree(folder, ignore_errors=True)
    done = subprocess.run(["signoff", "sim", config, bench_name, "--schematic", "--corner", "tt"],
                          cwd=ROOT, capture_output=True, text=True)
    # signoff sim exits 1 where a row misses on the schematic, which is a figure, not a failed run
    if "gave no value" in done.stdout or "SIGNOFF ERROR" in done.stdout + done.stderr or not folder.is_dir():
        raise StudyError(f"signoff sim of {bench_name} failed: {(done.stdout + done.stderr).strip()[-300:]}")
    return folder, done.stdout.strip().split("\n")[0]


def bench(kit_name):
    """The timing bench's figures at tt on the schematic."""
    folder, seen = simulated(kit_name, "comparator_timing")
    try:
        return timing_figures(folder / "tt", vdd(kit_name, "tt")), seen
    except BenchError as error:
        raise StudyError(f"the bench's run at tt: {error}") from None


def tightened(text):
    """A sign-off deck as signoff wrote it, at reltol=1e-5 and a tenth of each transient's steps."""
    lines = []
    for line in text.split("\n"):
        words = line.split()
        if words[:1] == ["tran"] and len(words) == 5:
            words[1], words[4] = "1p", "10p"
            line = line[:len(line) - len(line.lstrip())] + " ".join(words)
        lines.append(line)
    tight = "\n".join(lines).replace("reltol=1e-4", "")
    return tight.replace("\n.options klu", "\n.options reltol=1e-5\n.options klu", 1)


def tight_offset(kit_name, folder):
    """offset_mv of the first samples as the bench ran them and at tighter options, the same deck and seed."""
    runs, _ = simulated(kit_name, "offset")
    kit, found = get_kit(kit_name), {}
    for seed in TIGHT_SAMPLES:
        source = runs / f"tt_sample_{seed}"
        target = folder / f"tight_{seed}"
        text = tightened((source / "run.sp").read_text())
        if text.count(" 0 10p") < 1 or "reltol=1e-5" not in text:
            raise StudyError(f"the offset deck of sample {seed} has no transient to tighten")
        target.mkdir(parents=True, exist_ok=True)
        (target / "cells.spice").write_text((source / "cells.spice").read_text())
        run_deck(kit, text, target, name="run")
        try:
            found[seed] = {"bench_mv": offset_figures(source)["offset_mv"], "tight_mv": offset_figures(target)["offset_mv"]}
        except BenchError as error:
            raise StudyError(f"sample {seed}: {error}") from None
    worst = max(abs(item["bench_mv"] - item["tight_mv"]) for item in found.values())
    return {"samples": found, "largest_difference_mv": worst, "limit_mv": OFFSET_AGREEMENT_MV,
            "pass": worst <= OFFSET_AGREEMENT_MV}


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
            "hysteresis": stepped(candidate, figures, folder), "offset": tight_offset(kit_name, folder)}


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
    tight = record["offset"]
    print(f"offset_mv of samples {TIGHT_SAMPLES[0]} to {TIGHT_SAMPLES[-1]} against tighter options: at most "
          f"{tight['largest_difference_mv']:.3g} mV apart ({'pass' if tight['pass'] else 'miss'})")
    print(f"wrote {path}")
    return 0 if tau["pass"] and steps["pass"] and tight["pass"] else 1


if __name__ == "__main__":
    sys.exit(main())
