import argparse
import sys
import time
from pathlib import Path

from ....kits import KITS, KitError, get_kit
from ..ngspice import SimulationError
from ..provenance import ROOT, ProvenanceError, provenance
from .benches import CHECK_GEOMETRY, CURRENT_UA, simulate
from .fit import DATA, FitError, compare_readings, fit, load_fit, point, save_fit, sigma_mv

RUNS = ROOT / "build/pelgrom"
TITLES = {"pelgrom": "area term only", "width": "with a width term", "length": "with a length term"}
FAMILIES = {1.0: ("square", "o"), 2.0: ("W = 2 L", "D"), 4.0: ("W = 4 L", "s"), 15.0: ("W = 15 L", "^"),
            0.25: ("L = 4 W", "v")}


# ONE KIT

def study(kit_name, runs, argv):
    kit = get_kit(kit_name)
    start = time.monotonic()
    run_by = provenance("nyatile.comparator.study.mismatch.run", argv)
    found = simulate(kit.name, runs / kit.name)

    record = {"kit": kit.name, "device": kit.device("nmos").model, "corner": "tt", "current_ua": CURRENT_UA,
              "seeds": [found["seeds"][0], found["seeds"][-1]]}
    record.update(fit([point(w, l, offsets) for (w, l), offsets in found["offsets"].items()]))
    check = compare_readings(found["threshold_mv"], found["search_mv"])
    check.update({"w": CHECK_GEOMETRY[0], "l": CHECK_GEOMETRY[1], "fit_mv": sigma_mv(record, *CHECK_GEOMETRY)})
    record["check"] = check
    record["run"] = run_by | {"wall_s": round(time.monotonic() - start, 1)}
    return record


def report(record):
    print(f"{record['kit']}: {record['equation']}, A = {record['A_mv_um']:.3f} mV um, B = {record['B']:.3f} "
          f"{record['B_unit'] or ''}".rstrip())
    for form, candidate in record["candidates"].items():
        print(f"  {form:8s} A = {candidate['A_mv_um']:.3f} B = {candidate.get('B', 0.0):.3f} "
              f"chi2 = {candidate['chi2']:.1f} worst residual {candidate['worst_residual']:.1%}")
    print(f"  chosen: {record['form']}, {record['rule']}")
    for entry in record["points"]:
        print(f"  W {entry['w']:6g} L {entry['l']:5g} area {entry['area']:7.3f} sigma {entry['sigma_mv']:.3f} mV "
              f"fit {sigma_mv(record, entry['w'], entry['l']):.3f} mV over {entry['samples']}")
    check = record["check"]
    print(f"  W {check['w']:g} L {check['l']:g}: threshold difference sigma {check['threshold_sigma_mv']:.3f} mV, "
          f"searched offset sigma {check['search_sigma_mv']:.3f} mV, ratio {check['ratio']:.3f}, "
          f"correlation {check['correlation']:.3f}")
    if not check["agree"]:
        print(f"  the two readings disagree by more than {check['limit']:.0%}")


# PLOT

def family(record, aspect):
    return [entry for entry in record["points"] if abs(entry["w"] / entry["l"] - aspect) < 0.05 * aspect]


def draw_kit(axis, record):
    import numpy as np

    for aspect, (label, marker) in FAMILIES.items():
        points = family(record, aspect)
        if not points:
            continue
        areas = np.array([entry["area"] for entry in points])
        line = axis.plot(1 / np.sqrt(areas), [entry["sigma_mv"] for entry in points], marker, label=label,
                         markersize=5)[0]
        span = np.geomspace(areas.min(), areas.max(), 40)
        fitted = [sigma_mv(record, np.sqrt(area * aspect), np.sqrt(area / aspect)) for area in span]
        axis.plot(1 / np.sqrt(span), fitted, "-", color=line.get_color(), linewidth=0.8)

    axis.set_title(f"{record['kit']}, {TITLES[record['form']]}")
    axis.set_xlabel("1/sqrt(WL) (1/um)")
    axis.set_xlim(left=0)
    axis.set_ylim(bottom=0)
    axis.grid(linewidth=0.3)


def plot(folder, target):
    try:
        import matplotlib
    except ImportError:
        raise FitError("the plot needs matplotlib: pip install -e '.[study]'") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    records = [load_fit(name, folder) for name in KITS]
    figure, axes = plt.subplots(1, len(records), figsize=(8, 3.4), sharey=True)
    for axis, record in zip(axes, records):
        draw_kit(axis, record)
    axes[0].set_ylabel("sigma of VGS1 - VGS2 (mV)")
    axes[0].legend(fontsize=8)
    figure.tight_layout()
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target, dpi=90)
    return Path(target)


# COMMAND

def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python -m nyatile.comparator.study.mismatch.run")
    parser.add_argument("--kit", help="run the Monte Carlo and the fit on one kit")
    parser.add_argument("--out", type=Path, default=DATA, help="folder of the fit records")
    parser.add_argument("--runs", type=Path, default=RUNS, help="folder of the ngspice runs")
    parser.add_argument("--plot", type=Path, help="draw both kits' fits from --out into this file")
    args = parser.parse_args(argv)
    if not args.kit and not args.plot:
        parser.error("give --kit, --plot or both")

    try:
        if args.kit:
            record = study(args.kit, args.runs, argv)
            report(record)
            print(f"wrote {save_fit(record, args.out)}")
            if not record["check"]["agree"]:
                return 1
        if args.plot:
            print(f"wrote {plot(args.out, args.plot)}")
    except (FitError, KitError, ProvenanceError, SimulationError) as refusal:
        print(f"mismatch: {refusal}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
