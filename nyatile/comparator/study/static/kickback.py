import json

import numpy as np

from ...kick import STATES, charges_from, kick_shift
from ...string import EDGE, end_string, middle_string
from ..transient import kick
from .figures import Job, StudyError, check, vdd

MEASURED = (31, 16, 1)
R_SEG = 100.0               # ohm
C_TAP = 0.25e-12            # F
WINDOW = (0.0, 1e-9)        # s from the rising edge
CORNERS = ("tt", "ss_hot")


def string_of(chosen, k):
    return middle_string(chosen, k) if k == 16 else end_string(chosen, read=k)


def kick_jobs(chosen):
    jobs = []
    for name in CORNERS:
        supply_v = vdd(chosen.kit, name)
        for k in MEASURED:
            for state in STATES:
                jobs.append(Job(f"kick_{name}_{k}_{state}", chosen.kit, name, kick(string_of(chosen, k), supply_v, state)))
    return jobs


def waveform(path):
    """Charge into the ladder at rp and rn from the rising edge, C, from the deck's wrdata columns."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise StudyError(f"{path}: {error}") from None
    if table.shape[1] != 4 or len(table) < 10:
        raise StudyError(f"{path} does not hold time, qrp, time, qrn columns")
    after = table[:, 0] >= EDGE
    time = table[after, 0] - EDGE
    return {pin: {"time": time.tolist(), "charge": (table[after, column] - table[after, column][0]).tolist()}
            for pin, column in (("rp", 1), ("rn", 3))}


def nearest(k):
    return min(MEASURED, key=lambda measured: (abs(measured - k), measured))


def charge_file(chosen, folder, corner_name):
    measured = {k: {state: waveform(folder / f"kick_{corner_name}_{k}_{state}" / f"{state}.txt") for state in STATES}
                for k in MEASURED}
    data = {"source": f"comparators 31, 16 and 1 of candidate {chosen.number}, {chosen.kit}, {corner_name}; "
                      "the others take the nearest measured one",
            "comparators": {str(k): measured[nearest(k)] for k in range(1, 32)}}
    path = folder / f"kick_charges_{corner_name}.json"
    path.write_text(json.dumps(data))
    return path, data


def kick_figures(chosen, folder):
    figures = {}
    for name in CORNERS:
        path, data = charge_file(chosen, folder, name)
        result = kick_shift(charges_from(data["comparators"]), R_SEG, C_TAP, WINDOW)
        peaks = {str(k): {state: {pin: 1e15 * max(np.abs(data["comparators"][str(k)][state][pin]["charge"]))
                                  for pin in ("rp", "rn")} for state in STATES} for k in MEASURED}
        figures[name] = {"kick_shift_mv": check("kick_shift_mv", result.kick_shift_mv),
                         "worst_comparator": result.worst_comparator, "peak_charge_fc": peaks,
                         "charges": str(path)}
    return figures
