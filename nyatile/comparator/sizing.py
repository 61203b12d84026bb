import argparse
import json
import resource
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from ..kits import get_kit
from ..kits.models import corner
from . import sizing_study as study
from .candidates import candidate
from .ngspice import SimulationError, run
from .provenance import ProvenanceError, provenance
from .sizing_figures import StudyError

RUNS = Path("build/study")
DATA = Path(__file__).parent / "data"
WORKERS = 2                 # ngspice runs at once


def execute(job, folder):
    """One ngspice run; the log and the CPU seconds of the ngspice process."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = run(get_kit(job.kit), corner(job.corner), job.body, folder / job.name, seed=job.seed)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return log, (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


def run_all(jobs, folder):
    with ProcessPoolExecutor(WORKERS) as pool:
        futures = {job.name: pool.submit(execute, job, folder) for job in jobs}
        return {name: future.result() for name, future in futures.items()}


# RECORD

def save(record, kit_name, folder=DATA):
    path = folder / f"study_static_{kit_name}.json"
    whole = json.loads(path.read_text()) if path.exists() else {"kit": kit_name, "candidates": {}}
    whole["candidates"][str(record["candidate"])] = record
    folder.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(whole, indent=1, sort_keys=True) + "\n")
    return path


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python -m nyatile.comparator.sizing")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--candidate", type=int, required=True)
    parser.add_argument("--quick", action="store_true", help="operating point, gain and power only")
    args = parser.parse_args(argv)

    start = time.monotonic()
    try:
        chosen = candidate(get_kit(args.kit).name, args.candidate)
        folder = RUNS / chosen.kit / f"candidate{chosen.number}"
        run_by = provenance("nyatile.comparator.sizing", argv)
        record = study.study(chosen, lambda jobs: run_all(jobs, folder), folder, args.quick)
        record["run"] = run_by
    except (StudyError, SimulationError, ProvenanceError, KeyError) as refusal:
        print(f"sizing: {refusal}", file=sys.stderr)
        return 2

    record["command"] = record["run"]["command"]
    record["wall_s"] = round(time.monotonic() - start, 1)
    (folder / "figures.json").write_text(json.dumps(record, indent=1, sort_keys=True) + "\n")
    record["quick"] = args.quick
    print(f"wrote {save(record, chosen.kit)}")
    study.report(record)
    return 0


if __name__ == "__main__":
    sys.exit(main())
