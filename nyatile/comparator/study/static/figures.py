import math
import re
from dataclasses import dataclass

from ....kits import get_kit
from ....kits.models import corner, supply
from ...string import NYQUIST

GATED = ("tt", "ss_hot", "ff_cold")
CROSSINGS = ("ss_cold", "ff_hot", "sf_cold", "sf_hot", "fs_cold", "fs_hot", "ss_low_rc", "ff_high_rc",
             "tt_nominal_supply")
TABLE = ("tt", "ss_hot")    # the corners of the Monte Carlo and the offset shares
SWEEP = ("ss_cold", "ff_hot", "sf_cold", "sf_hot", "fs_cold", "fs_hot")   # the vcm sweeps besides tt

# 'name = value', as print writes it, or as meas writes it with its time or window after the value
NUMBER = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)(?:\s+(?:from|at|targ|trig)\s*=.*)?\s*$")

LIMITS = {
    "tau_eq_ns": ("max", 1.7),
    "margin_mv": ("min", 50.0),
    "tail_spread": ("max", 1.2),
    "end_pull_lsb": ("max", 0.05),
    "offset_total_mv": ("max", 2.5),
    "kick_shift_mv": ("max", 2.5),
    "hand_tau_error": ("max", 0.3),
}
POWER_MW = {"sky130A": 0.85, "ihp-sg13g2": 0.70}
SHARE_MV = {"sky130A": {"pair": 1.5, "loads": 0.8, "latch": 1.0},
            "ihp-sg13g2": {"pair": 1.4, "loads": 0.8, "latch": 1.1}}
DROP_V = {"sky130A": 0.58, "ihp-sg13g2": 0.25}


class StudyError(ValueError):
    pass


@dataclass(frozen=True)
class Job:
    name: str
    kit: str
    corner: str
    body: str
    seed: int = None


def vdd(kit, corner_name):
    return supply(get_kit(kit), corner(corner_name))


# READING

def read(log, names):
    """The named figures of a log, from print or meas lines; a missing name, or a line of that name that is not a
    number, is refused."""
    found = {}
    for line in log.split("\n"):
        match = NUMBER.match(line)
        if not match or match[1] not in names:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise StudyError(f"{match[1]} is not a number: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise StudyError(f"{match[1]} is not finite: {line.strip()!r}")
        found[match[1]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise StudyError(f"the log has no {', '.join(missing)}")
    return found


# FIGURES

def tau_eq(ratio, frequency=NYQUIST):
    """Equivalent single-pole time constant of a gain that falls to ratio of its DC value at frequency."""
    if not 0 < ratio <= 1:
        raise StudyError(f"|H| = {ratio!r} is outside (0, 1], so no time constant fits it")
    return math.sqrt(1 / ratio**2 - 1) / (2 * math.pi * frequency)


def worst(figures, sense):
    """The name and value of the least ("min") or greatest ("max") figure."""
    if not figures:
        raise StudyError("no figures to pick a worst from")
    pick = min if sense == "min" else max
    name = pick(figures, key=lambda key: figures[key])
    return name, figures[name]


def verdict(value, sense, limit):
    """True when value meets a lower ("min") or upper ("max") limit."""
    if not math.isfinite(value):
        raise StudyError(f"{value!r} cannot be held to a limit")
    return value >= limit if sense == "min" else value <= limit


def check(row, value):
    sense, limit = LIMITS[row]
    return {"value": value, "limit": limit, "sense": sense, "pass": verdict(value, sense, limit)}


def spread(currents):
    """Highest over lowest tail current."""
    low = min(currents.values())
    if low <= 0:
        raise StudyError(f"a tail current of {low!r} A cannot give a spread")
    return max(currents.values()) / low


def sigma(values):
    count = len(values)
    if count < 2:
        raise StudyError("a spread needs at least two samples")
    mean = sum(values) / count
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (count - 1))


# OPERATING POINT

def device(values, kit, short, key):
    names = get_kit(kit).operating_point
    key = {"id": names["id"], "vdsat": names["vdsat"]}.get(key, key)
    return values[f"{short}_{key}"]


def gate(values, kit, short):
    return sum(values[f"{short}_{key}"] for key in get_kit(kit).operating_point["gate"])


def drain(values, kit, short):
    names = get_kit(kit).operating_point
    junction = sum(values[f"{short}_{key}"] for key in names["junction"])
    overlap = sum(values[f"{short}_{key}"] for key in names["cgd"]) + abs(values[f"{short}_cgd"])
    return junction, overlap


def margin(values, kit, short, kind="nmos"):
    """VDS - VDSAT; on a PMOS by magnitude, whose VDS is negative, so that a reversed NMOS still reads negative."""
    if kind == "pmos":
        return abs(device(values, kit, short, "vds")) - abs(device(values, kit, short, "vdsat"))
    return device(values, kit, short, "vds") - device(values, kit, short, "vdsat")


def output_parts(values, kit, design, index, candidate):
    """Capacitance on output n of stage index by part, F; the p side differs only by its mismatch."""
    stage = design.stages[index - 1]
    fingers = stage.pair.fingers
    junction = overlap = 0.0
    for side in "ad":
        part = drain(values, kit, f"s{index}{side}")
        junction += part[0] * fingers
        overlap += part[1] * fingers
    if index < len(design.stages):
        after = design.stages[index]
        load = after.pair.fingers * (gate(values, kit, f"s{index + 1}b") + gate(values, kit, f"s{index + 1}c"))
        load_name = "next stage input"
    else:
        load, load_name = design.latch.pair.fingers * gate(values, kit, "li"), "latch input"
    parts = {"pair drains": junction, "pair Cgd": overlap, load_name: load, "load": values[f"c_load{index}"]}
    if getattr(stage, "bleed", None) is not None:
        parts["bleed drain"] = sum(drain(values, kit, f"s{index}p")) * stage.bleed.source.fingers
    if getattr(stage, "average", None) is not None:
        parts["averaging resistors"] = 2 * values[f"c_average{index}"]
    return parts, {"wiring allowance": candidate.wiring}
