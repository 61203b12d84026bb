from ....kits.models import REDUCED_SUPPLY
from ...string import TAP, end_string
from ..sweeps import common_mode
from .figures import LIMITS, SWEEP, Job, read

REFERENCE_ROOM = 0.1        # V from the top dummy's reference to vdda, our rule for the reference source
VCM_LEVELS = {"sky130A": [0.80 + 0.025 * step for step in range(25)],
              "ihp-sg13g2": [0.55 + 0.01 * step for step in range(26)]}


# COMMON MODE

def vcm_jobs(chosen):
    string = end_string(chosen)
    return [Job(f"vcm_{name}", chosen.kit, name, common_mode(string, VCM_LEVELS[chosen.kit]))
            for name in ("tt",) + SWEEP]


def vcm_range(chosen, log):
    """Margins and gain at each vcm, and the span where every margin holds 50 mV and the gain 0.9 of its peak."""
    levels = VCM_LEVELS[chosen.kit]
    shorts = ("a", "b", "c", "d", "ta", "tb")
    names = [f"{short}_{point}" for point in range(len(levels)) for short in shorts + ("up", "down")]
    values = read(log, names)
    gains = [(values[f"up_{point}"] - values[f"down_{point}"]) / 4e-3 for point in range(len(levels))]
    rows, good = [], []
    for point, level in enumerate(levels):
        margins = {short: 1e3 * values[f"{short}_{point}"] for short in shorts}
        row = {"vcm": round(level, 4), "gain": gains[point], "pair_a_mv": min(margins["a"], margins["b"]),
               "pair_b_mv": min(margins["c"], margins["d"]), "tail_mv": min(margins["ta"], margins["tb"])}
        rows.append(row)
        if min(margins.values()) >= LIMITS["margin_mv"][1] and gains[point] >= 0.9 * max(gains):
            good.append(level)
    return {"points": rows, "low": min(good) if good else None, "high": max(good) if good else None}


def ceiling(chosen):
    """Highest vcm that keeps the top dummy's reference REFERENCE_ROOM below vdda."""
    return REDUCED_SUPPLY[chosen.kit] - REFERENCE_ROOM - 0.2 - (chosen.dummies - 1) * TAP


def propose(sweeps, top=None):
    """The vcm in the span common to every corner, below top, whose least margin over the corners is greatest."""
    lows = [item["low"] for item in sweeps.values()]
    highs = [item["high"] for item in sweeps.values()] + ([top] if top is not None else [])
    if None in lows or None in highs or max(lows) > min(highs) + 1e-9:
        return {"low": None, "high": None, "vcm": None}
    low, high = max(lows), min(highs)

    def least(level):
        rows = [row for item in sweeps.values() for row in item.get("points", []) if abs(row["vcm"] - level) < 1e-6]
        return min((min(row["pair_a_mv"], row["pair_b_mv"], row["tail_mv"]) for row in rows), default=0.0)

    levels = sorted({row["vcm"] for item in sweeps.values() for row in item.get("points", [])
                     if low - 1e-9 <= row["vcm"] <= high + 1e-9}) or [low]
    return {"low": low, "high": high, "vcm": max(levels, key=lambda level: (least(level), -level))}
