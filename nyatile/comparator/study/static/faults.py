import argparse
import json
import math
import sys

import nyatile

from ..patched import PATCHES, PatchError, patched_copy, run_in_copy
from ...string import LSB, end_string, middle_string
from ..sweeps import crossings
from ..transient import offset
from .candidates import candidate
from .figures import Job, StudyError, read, vdd, verdict
from .offset import code_width_sigma, sample

PATCH_READ = PATCHES / "half_width_read_comparator.patch"      # S1A of the read comparator of a study string
WINDOW = 0.06               # V either side of the threshold searched
NEIGHBOURS = range(14, 19)
SPREAD_MV = 12.0            # offset_spread: mean +- 3 sigma within this
DNL_LSB = 0.5


# DECKS

def decks(chosen):
    """The fault benches as this copy of the package writes them, at tt."""
    return {"offset": offset(end_string(chosen), vdd(chosen.kit, "tt"), WINDOW),
            "middle": crossings(middle_string(chosen), list(NEIGHBOURS), span=0.04)}


def patched_decks(chosen, patch, folder):
    copy = patched_copy(patch, folder / patch.stem)
    arguments = ["--kit", chosen.kit, "--candidate", str(chosen.number)]
    return run_in_copy(copy, "nyatile.comparator.study.static.faults", arguments)


def fault_jobs(chosen, folder):
    """The same benches written by this package and by copies with the fault patches applied."""
    healthy = decks(chosen)
    try:
        broken = patched_decks(chosen, PATCH_READ, folder)
        broken_offset, broken_middle = broken["offset"], broken["middle"]
    except (PatchError, KeyError) as error:
        raise StudyError(f"no fault decks: {error}") from None
    if broken_offset == healthy["offset"] or broken_middle == healthy["middle"]:
        raise StudyError("a fault patch left its bench unchanged")
    return [Job("fault_healthy", chosen.kit, "tt", healthy["offset"]),
            Job("fault_offset", chosen.kit, "tt", broken_offset),
            Job("fault_middle_healthy", chosen.kit, "tt", healthy["middle"]),
            Job("fault_middle", chosen.kit, "tt", broken_middle)]


# FIGURES

def caught(shift_lsb, width_sigma, samples=30):
    """Chance that at least one of the samples puts the changed code beyond the DNL limit."""
    probability = 0.5 * (math.erfc((DNL_LSB - shift_lsb) / (width_sigma * math.sqrt(2)))
                         + math.erfc((DNL_LSB + shift_lsb) / (width_sigma * math.sqrt(2))))
    return 1 - (1 - probability) ** samples


def offset_fault(logs, mc):
    edge = 1e-4
    shift = 1e3 * (sample(logs["fault_offset"][0], edge, WINDOW)[0] - sample(logs["fault_healthy"][0], edge, WINDOW)[0])
    spread = abs(mc["mean_mv"] + shift) + 3 * mc["total_mv"]
    return {"shift_mv": shift, "mean_plus_3_sigma_mv": spread, "fails_row": not verdict(spread, "max", SPREAD_MV)}


def dnl_fault(logs, mc, weights):
    names = [f"cross_{k}" for k in NEIGHBOURS]
    healthy = read(logs["fault_middle_healthy"][0], names)
    broken = read(logs["fault_middle"][0], names)
    moved = {k: 1e3 * (broken[f"cross_{k}"] - healthy[f"cross_{k}"]) for k in NEIGHBOURS}
    widths = {f"{k}-{k + 1}": (moved[k + 1] - moved[k]) / (LSB * 1e3) for k in list(NEIGHBOURS)[:-1]}
    largest = max(widths.values(), key=abs)
    spread = code_width_sigma(mc, weights)
    return {"threshold_shift_mv": {str(k): value for k, value in moved.items()},
            "code_width_change_lsb": widths, "largest_lsb": largest,
            "code_width_sigma_lsb": spread, "chance_caught": caught(largest, spread)}


def faults(logs, mc, weights):
    return {"half_width_input_offset": offset_fault(logs, mc),
            "half_width_input_dnl": dnl_fault(logs, mc, weights)}


# DECKS OF A PATCHED COPY

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nyatile.comparator.study.static.faults")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--candidate", type=int, required=True)
    args = parser.parse_args(argv)
    found = decks(candidate(args.kit, args.candidate))
    print(json.dumps(found | {"package": nyatile.__file__}))
    return 0


if __name__ == "__main__":
    sys.exit(main())
