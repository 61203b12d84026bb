"""CPU seconds of the comparator's sign-off benches on the schematic, as signoff sim runs them: the offset bench
per sample and the timing bench per corner, with the wall time of each command.

python -m nyatile.comparator.study.bench_cost [--kit sky130A]
"""
import argparse
import json
import resource
import subprocess
import sys
import time

from .cell_checks import CONFIGS
from .provenance import DATA, ROOT, ProvenanceError, provenance

RUNS = {"offset": ("tt", 30), "comparator_timing": (None, 3)}   # corner, and the runs that share the CPU


class CostError(RuntimeError):
    pass


def cost(config, bench):
    corner, runs = RUNS[bench]
    command = ["signoff", "sim", config, bench, "--schematic"] + (["--corner", corner] if corner else [])
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    # signoff sim exits 1 where a row misses on the schematic, which is a figure, not a failed run
    if "gave no value" in done.stdout or "SIGNOFF ERROR" in done.stdout + done.stderr or not done.stdout.strip():
        raise CostError(f"{' '.join(command)} failed: {(done.stdout + done.stderr).strip()[-300:]}")
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return {"command": " ".join(command), "runs": runs, "cpu_s": round(cpu, 1), "cpu_s_per_run": round(cpu / runs, 1),
            "wall_s": round(wall, 1), "printed": done.stdout.strip().split("\n")[:2]}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python -m nyatile.comparator.study.bench_cost")
    parser.add_argument("--kit", choices=sorted(CONFIGS), action="append")
    args = parser.parse_args(argv)
    try:
        record = {"run": provenance("nyatile.comparator.study.bench_cost", argv), "kits": {}}
        for kit_name in args.kit or sorted(CONFIGS):
            record["kits"][kit_name] = {bench: cost(CONFIGS[kit_name], bench) for bench in RUNS}
            for bench, found in record["kits"][kit_name].items():
                print(f"{kit_name} {bench}: {found['cpu_s_per_run']} CPU s a run, {found['wall_s']} s wall", flush=True)
    except (CostError, ProvenanceError) as refusal:
        print(f"bench cost: {refusal}", file=sys.stderr)
        return 2
    path = DATA / "bench_cost.json"
    path.write_text(json.dumps(record, indent=1, sort_keys=True) + "\n")
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
