import math

from ....kits import get_kit
from ...circuit import Device
from ..mismatch.fit import FitError, load_fit, sigma_mv
from ..spreads import pair_spread, resistor_spread
from ...string import LSB, end_string
from ...reading import ReadingError, trials
from ...reading import threshold as searched
from ..transient import STEPS, offset
from .figures import SHARE_MV, TABLE, Job, StudyError, read, sigma, vdd

SEEDS = range(1, 31)


def window(chosen):
    return 0.02 if chosen.kit == "sky130A" else 0.04


# MONTE CARLO

def mc_jobs(chosen):
    string = end_string(chosen)
    return [Job(f"mc_{name}_{seed}", chosen.kit, name, offset(string, vdd(chosen.kit, name), window(chosen)), seed)
            for name in TABLE for seed in SEEDS]


def sample(log, edge, window, steps=STEPS):
    """Offsets of one sample in V: the threshold replayed from the search's trials, each read by the sign of the
    StrongARM outputs, and the preamp's zero crossing, which the deck swept about the threshold it found."""
    values = read(log, ["offset", "preamp"])
    try:
        found = searched(trials(log, "search"), -window, window, steps, edge)
    except ReadingError as error:
        raise StudyError(f"the search: {error}") from None
    if abs(found - values["offset"]) > 1e-6:
        raise StudyError(f"the deck's threshold {values['offset']!r} V is not the replayed {found!r} V")
    return found, values["preamp"]


def monte_carlo(chosen, logs, corner_name):
    found = [sample(logs[f"mc_{corner_name}_{seed}"][0], 1e-4, window(chosen)) for seed in SEEDS]
    total = [1e3 * item[0] for item in found]
    preamp = [1e3 * item[1] for item in found]
    latch = [whole - part for whole, part in zip(total, preamp)]
    cpu = [logs[f"mc_{corner_name}_{seed}"][1] for seed in SEEDS]
    return {"total_mv": sigma(total), "mean_mv": sum(total) / len(total), "preamp_mv": sigma(preamp),
            "latch_over_g_mv": sigma(latch), "samples": len(total), "cpu_s_per_sample": sum(cpu) / len(cpu)}


# PARTS ALONE

def part_jobs(chosen, currents):
    stage = chosen.design.stages[0]
    pair = Device(stage.pair.w, stage.pair.l, stage.pair.fingers)
    jobs = []
    for name in TABLE:
        tail = currents[name]
        for seed in (1, 2):
            jobs.append(Job(f"pairs_{name}_{seed}", chosen.kit, name, pair_spread(get_kit(chosen.kit), pair, tail / 2), seed))
            jobs.append(Job(f"loads_{name}_{seed}", chosen.kit, name,
                            resistor_spread(get_kit(chosen.kit), stage.load, tail), seed))
    return jobs


def part_spread(logs, stem, name, corner_name):
    values = []
    for seed in (1, 2):
        found = read(logs[f"{stem}_{corner_name}_{seed}"][0], [f"{name}{index}" for index in range(30)])
        values += list(found.values())
    return sigma(values)


def shares(chosen, logs, corner_name, op, weights, mc):
    """Each offset share in mV beside the Monte Carlo total; the method of each is in the record."""
    pair = 1e3 * part_spread(logs, "pairs", "pair", corner_name)
    ratio = part_spread(logs, "loads", "ratio", corner_name)
    stage = op["stages"][0]
    found = {"pair_a_mv": weights["k_a"] * pair, "pair_b_mv": weights["k_b"] * pair,
             "loads_mv": weights["k_a"] * ratio * stage["drop_v"] / op["gain"] * 1e3,
             "latch_over_g_mv": mc["latch_over_g_mv"], "pair_alone_mv": pair, "load_ratio": ratio}
    found["pair_fit_mv"] = fitted_pair(chosen)
    counted = found["pair_a_mv"] ** 2 + found["pair_b_mv"] ** 2 + found["loads_mv"] ** 2
    found["tails_and_rest_mv"] = rest(mc["preamp_mv"], counted)
    found["root_sum_mv"] = math.sqrt(counted + found["latch_over_g_mv"] ** 2)
    budget = SHARE_MV[chosen.kit]
    found["pass"] = {"pair_a": found["pair_a_mv"] <= budget["pair"], "pair_b": found["pair_b_mv"] <= budget["pair"],
                     "loads": found["loads_mv"] <= budget["loads"], "latch": found["latch_over_g_mv"] <= budget["latch"],
                     "total": mc["total_mv"] <= 2.5}
    return found


def rest(preamp_mv, counted):
    """The preamp spread that the counted shares leave, or None where they already exceed it."""
    left = preamp_mv**2 - counted
    return math.sqrt(left) if left >= 0 else None


def fitted_pair(chosen):
    """The mismatch fit's sigma of the pair device, at 4 uA and tt, beside the direct measurement."""
    pair = chosen.design.stages[0].pair
    try:
        return sigma_mv(load_fit(chosen.kit), pair.w * pair.fingers, pair.l)
    except FitError as error:
        raise StudyError(f"no fitted pair sigma: {error}") from None


def code_width_sigma(mc, weights):
    """Sigma of a code width in LSB, with the preamp offsets of neighbours correlated by averaging."""
    preamp, latch = mc["preamp_mv"], mc["latch_over_g_mv"]
    rho = weights["neighbour_correlation"]
    return math.sqrt(2 * (preamp**2 * (1 - rho) + latch**2)) / (LSB * 1e3)
