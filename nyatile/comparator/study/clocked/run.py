import argparse
import json
import math
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ....kits import get_kit
from ....kits.models import corner
from ..ngspice import run
from .benches import OVERDRIVE, energy_deck, energy_figures, probed, worst
from .designs import (COMPARATORS, DATA, PERIOD, WORKERS, StudyError, averaged_then_clocked, integrating,
                      pair_offset_mv, references, setting, split_side)

# the tests reach the designs and benches through this module
__all__ = ["StudyError", "averaged_then_clocked", "budget_energy_fj", "energy_figures", "fitting_area", "integrating",
           "main", "pair_offset_mv", "probed", "references", "setting", "split_side", "within", "worst"]

# BUDGET ARITHMETIC

def budget_energy_fj(budget_mw, stages=COMPARATORS):
    return budget_mw * 1e-3 / stages * PERIOD * 1e15


def fitting_area(points, budget_fj):
    """Input area per device (um2) at which the energy line through (area, fJ) points meets the budget.

    0 when the budget lies below the line's energy at no area.
    """
    if len(points) < 2 or len({area for area, _ in points}) < 2:
        raise StudyError("the energy line needs at least two areas")
    for area, energy in points:
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in (area, energy)):
            raise StudyError(f"area {area!r} with energy {energy!r} is not a pair of finite figures")
    count = len(points)
    mean_area = sum(area for area, _ in points) / count
    mean_energy = sum(energy for _, energy in points) / count
    slope = sum((area - mean_area) * (energy - mean_energy) for area, energy in points)
    slope /= sum((area - mean_area) ** 2 for area, _ in points)
    if slope <= 0:
        raise StudyError(f"energy falls with input area ({slope:.3g} fJ per um2), so no area is fixed by it")
    offset = mean_energy - slope * mean_area
    return max(0.0, (budget_fj - offset) / slope), offset, slope


def within(value, limit):
    if not (isinstance(value, (int, float)) and math.isfinite(value)):
        raise StudyError(f"{value!r} is not a finite figure")
    return value <= limit


# RUNS

def timed_run(kit, name, body, folder):
    begin = time.perf_counter()
    log = run(kit, corner(name), body, folder)
    return log, time.perf_counter() - begin


def energy_case(kit, label, design, name, root):
    log, seconds = timed_run(kit, name, energy_deck(kit, name, design), root / f"{label}_{name}")
    figures = energy_figures(kit, name, design, log)
    figures["seconds"] = seconds
    return figures


def sweep_sides(kit):
    split = split_side(kit)
    return [split, round(split * 0.7 / 0.005) * 0.005, round(split * 0.5 / 0.005) * 0.005,
            round(split * 0.3 / 0.005) * 0.005]


def cases(kit):
    """Every energy deck of the study: both candidates, and the first over input area."""
    jobs = [("static_clocked", averaged_then_clocked(kit), name) for name in ("tt", "ss_hot")]
    for side in sweep_sides(kit):
        jobs += [(f"integrating_{side:g}", integrating(kit, side), name) for name in ("tt", "ss_hot")]
    return jobs


def run_cases(kit, root):
    with ThreadPoolExecutor(WORKERS) as pool:
        futures = {(label, name): pool.submit(energy_case, kit, label, design, name, root)
                   for label, design, name in cases(kit)}
        return {key: future.result() for key, future in futures.items()}


# FIGURES

def integrating_figures(kit, results):
    local = setting(kit)
    budget = budget_energy_fj(local.budget_mw)
    table = {}
    for name in ("tt", "ss_hot"):
        points = [(side * side, results[(f"integrating_{side:g}", name)]["energy_fj"]) for side in sweep_sides(kit)]
        area, zero, slope = fitting_area(points, budget)
        split = results[(f"integrating_{split_side(kit):g}", name)]
        pair = pair_offset_mv(kit, area) if area > 0 else None
        table[name] = split | {
            "input_area_um2": split_side(kit) ** 2,
            "sweep": [{"area_um2": point[0], "energy_fj": point[1],
                       "delay_ps": results[(f"integrating_{side:g}", name)]["delay_ps"]}
                      for side, point in zip(sweep_sides(kit), points)],
            "energy_at_no_area_fj": zero, "energy_per_um2_fj": slope,
            "fitting_area_um2": area,
            "pair_offset_at_fitting_area_mv": pair,
            "total_offset_at_fitting_area_mv": math.hypot(pair, pair, local.other_mv) if pair else None,
            "fits": within(split["power_31_mw"], local.budget_mw),
        }
    return table


def static_clocked_figures(kit, results):
    local = setting(kit)
    static_all = local.static_mw * (COMPARATORS + local.dummies) / COMPARATORS
    table = {}
    for name in ("tt", "ss_hot"):
        second = results[("static_clocked", name)]
        total = static_all + second["power_31_mw"]
        table[name] = second | {
            "first_stage_gain": second["drive_mv"] / (2 * OVERDRIVE * 1e3),
            "first_stage_31_mw": local.static_mw, "first_stage_with_dummies_mw": static_all,
            "preamp_total_mw": total, "left_for_second_stage_mw": local.budget_mw - static_all,
            "fits": within(total, local.budget_mw),
        }
    return table


def study(kit, root):
    started = time.perf_counter()
    results = run_cases(kit, root)
    local = setting(kit)
    return {
        "kit": kit.name, "vcm": local.vcm, "budget_mw": local.budget_mw,
        "budget_energy_fj": budget_energy_fj(local.budget_mw),
        "integrating": integrating_figures(kit, results),
        "static_clocked": static_clocked_figures(kit, results),
        "seconds_per_deck": sum(figure["seconds"] for figure in results.values()) / len(results),
        "wall_seconds": time.perf_counter() - started,
        "command": f"python -m nyatile.comparator.study.clocked.run --kit {kit.name}",
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nyatile.comparator.study.clocked.run",
                                     description="Energy, gain and delay of the clocked preamp candidates.")
    parser.add_argument("--kit", required=True, help="sky130A or ihp-sg13g2")
    arguments = parser.parse_args(argv)
    kit = get_kit(arguments.kit)
    setting(kit)

    root = Path("build/study") / kit.name / "clocked"
    figures = study(kit, root)
    text = json.dumps(figures, indent=1, sort_keys=True) + "\n"
    (root / "figures.json").write_text(text)
    DATA.mkdir(exist_ok=True)
    (DATA / f"study_clocked_{kit.name}.json").write_text(text)
    for candidate in ("integrating", "static_clocked"):
        for name, row in figures[candidate].items():
            print(f"{candidate} {name}: energy {row['energy_fj']:.0f} fJ, 31 stages {row['power_31_mw']:.3f} mW, "
                  f"gain {row['gain']:.2f}, delay {row['delay_ps']:.0f} ps, fits {row['fits']}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
