"""The sign-off offset bench of a kit on the schematic, 30 samples at tt, in a copy of the project with the
half_width_input_offset patch applied: each sample's offset_mv beside the clean one, and whether every faulted
deck ran to its end.

python -m nyatile.comparator.study.fault_samples --kit ihp-sg13g2
"""
import argparse
import json
import os
import re
import shutil
import statistics
import subprocess
import sys
from pathlib import Path

from ...kits import get_kit
from .cell_checks import CONFIGS, simulated
from .patched import PATCHES
from .provenance import DATA, ROOT, ProvenanceError, provenance
from .static.figures import StudyError

PATCH = PATCHES / "half_width_input_offset.patch"
RUNS = Path("build/study/fault_samples")
COPIED = ("nyatile", "signoff", "benches", "Makefile", "pyproject.toml")


def faulted_copy(folder):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for name in COPIED:
        source = ROOT / name
        if source.is_dir():
            shutil.copytree(source, folder / name, ignore=shutil.ignore_patterns("__pycache__"))
        else:
            shutil.copy2(source, folder / name)
    done = subprocess.run(["patch", "-p1", "--batch", "--forward", "-d", str(folder), "-i", str(PATCH)],
                          capture_output=True, text=True)
    if done.returncode:
        raise StudyError(f"{PATCH.name} does not apply: {(done.stdout + done.stderr).strip()}")
    return folder


def offsets(folder, kit_name):
    """offset_mv by sample from the posts of a signoff sim run of the offset bench; a sample without one fails."""
    runs = folder / "build/signoff" / f"{Path(CONFIGS[kit_name]).stem}.sim.offset" / "spec" / "offset"
    found = {}
    for seed in range(1, 31):
        post = runs / f"tt_sample_{seed}" / "post.log"
        match = re.search(r"^offset_mv = (\S+)$", post.read_text() if post.exists() else "", re.M)
        if not match:
            raise StudyError(f"sample {seed} printed no offset_mv ({post})")
        found[seed] = float(match[1])
    return found


def summary(values):
    mean, sigma = statistics.mean(values), statistics.stdev(values)
    return {"mean_mv": mean, "sigma_mv": sigma, "low_mv": mean - 3 * sigma, "high_mv": mean + 3 * sigma}


def run(kit_name):
    clean_runs, _ = simulated(kit_name, "offset")
    clean = offsets(ROOT, kit_name)
    copy = faulted_copy(ROOT / RUNS / kit_name)
    environment = dict(os.environ, PYTHONPATH=str(copy), PYTHONDONTWRITEBYTECODE="1")
    build = subprocess.run([sys.executable, "-m", "nyatile.cells.build", "--kit", kit_name, "--out", f"build/{kit_name}"],
                           cwd=copy, env=environment, capture_output=True, text=True)
    if build.returncode:
        raise StudyError(f"the faulted build failed: {build.stderr.strip()}")
    done = subprocess.run(["signoff", "sim", CONFIGS[kit_name], "offset", "--schematic", "--corner", "tt"], cwd=copy,
                          env=environment, capture_output=True, text=True)
    if "gave no value" in done.stdout or "SIGNOFF ERROR" in done.stdout + done.stderr:
        raise StudyError(f"signoff sim of the faulted offset bench failed: {(done.stdout + done.stderr).strip()[-300:]}")
    faulted = offsets(copy, kit_name)
    logs = sorted((copy / "build/signoff").glob("*.sim.offset/spec/offset/tt_sample_*/run.log"))
    stopped = [log.parent.name for log in logs if re.search(r"timestep too small|simulation\(s\) aborted", log.read_text(), re.I)]
    return {"clean": {"offset_mv": clean} | summary(list(clean.values())),
            "faulted": {"offset_mv": faulted} | summary(list(faulted.values())), "faulted_decks": len(logs),
            "stopped": stopped, "shift_mv": statistics.mean(faulted[seed] - clean[seed] for seed in clean),
            "clean_runs": str(clean_runs.relative_to(ROOT))}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python -m nyatile.comparator.study.fault_samples")
    parser.add_argument("--kit", required=True)
    args = parser.parse_args(argv)
    try:
        kit_name = get_kit(args.kit).name
        record = {"kit": kit_name, "run": provenance("nyatile.comparator.study.fault_samples", argv)} | run(kit_name)
    except (StudyError, ProvenanceError, KeyError) as refusal:
        print(f"fault samples: {refusal}", file=sys.stderr)
        return 2
    path = DATA / f"fault_samples_{kit_name}.json"
    path.write_text(json.dumps(record, indent=1, sort_keys=True) + "\n")
    for name in ("clean", "faulted"):
        found = record[name]
        print(f"{name}: mean {found['mean_mv']:.3f} mV, sigma {found['sigma_mv']:.3f} mV, "
              f"{found['low_mv']:.2f} to {found['high_mv']:.2f} mV")
    print(f"shift {record['shift_mv']:.3f} mV; {record['faulted_decks']} faulted decks, stopped: {record['stopped'] or 'none'}")
    print(f"wrote {path}")
    return 0 if not record["stopped"] else 1


if __name__ == "__main__":
    sys.exit(main())
