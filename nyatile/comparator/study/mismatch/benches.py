import math
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from ....cells.circuit import Circuit
from ....cells.spice import subcircuit
from ....kits import get_kit
from ....kits.models import corner
from ..ngspice import run, values
from .fit import FitError

CURRENT_UA = 4.0            # per device
SEEDS = range(1, 101)
WORKERS = 3                 # other studies share the cores

# W and L in um, four areas (about 1, 4, 16 and 36 um2) in each aspect family
GEOMETRIES = (
    (1.0, 1.0), (2.0, 2.0), (4.0, 4.0), (6.0, 6.0),
    (2.0, 0.5), (4.0, 1.0), (8.0, 2.0), (12.0, 3.0),
    (3.875, 0.26), (7.75, 0.515), (15.0, 1.0), (23.25, 1.55),
    (0.5, 2.0), (1.0, 4.0), (2.0, 8.0), (3.0, 12.0),
    (2.0, 1.0),             # as in the architecture note
)
CHECK_GEOMETRY = (4.0, 4.0)

# second reading on a differential pair
COMMON_MODE = {"sky130A": 1.1, "ihp-sg13g2": 0.72}
LOAD_OHM = 50e3
TAIL_UA = 8.0
SWEEP_MV = (-20.0, 20.0, 0.25)


def check_geometry(kit, w, l):
    w_min, l_min = kit.min_device["nmos"]
    for name, value, least in (("w", w, w_min), ("l", l, l_min)):
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise FitError(f"{name} = {value!r} is refused: a size must be a finite number in um")
        if value < least - 1e-9:
            raise FitError(f"{name} = {value} um is refused: the nmos of {kit.name} needs at least {least} um")
        steps = value / kit.grid
        if abs(steps - round(steps)) > 1e-6:
            raise FitError(f"{name} = {value} um is refused: it is off the {kit.grid * 1000:.0f} nm grid")


def pair(kit, name, w, l):
    check_geometry(kit, w, l)
    circuit = Circuit(name, kit, ["d1", "d2", "g1", "g2", "s", "b"])
    circuit.add("m1", "nmos", {"d": "d1", "g": "g1", "s": "s", "b": "b"}, w=w, l=l)
    circuit.add("m2", "nmos", {"d": "d2", "g": "g2", "s": "s", "b": "b"}, w=w, l=l)
    return subcircuit(circuit)


# BENCHES

def diode_bench(kit, geometries):
    """Each pair diode-connected, source and bulk at ground, 4 uA into each gate."""
    cards, control = [], []
    for index, (w, l) in enumerate(geometries):
        a, b = f"g{index}a", f"g{index}b"
        cards += [pair(kit, f"pair{index}", w, l),
                  f"x{index} {a} {b} {a} {b} 0 0 pair{index}",
                  f"i{index}a 0 {a} {CURRENT_UA}u",
                  f"i{index}b 0 {b} {CURRENT_UA}u"]
        control += [f"let offset{index} = 1000*(v({a}) - v({b}))", f'echo "offset{index} = $&offset{index}"']
    return "\n".join(cards + [".control", "op"] + control + [".endc"]) + "\n"


def search_bench(kit, w, l):
    """A pair with an 8 uA tail and ideal loads, its offset found by a sweep and its thresholds read at balance."""
    low, high, step = (value / 1000 for value in SWEEP_MV)
    # the threshold of the device inside the kit's model subcircuit (an M card, or the PSP OSDI device)
    names = kit.operating_point
    threshold = f"@{names['prefix']}.x1.xm{{}}.{names['inner']}[vth]"
    cards = [
        pair(kit, "pair", w, l),
        "x1 d1 d2 g1 g2 s 0 pair",
        f"itail s 0 {TAIL_UA}u",
        "vdd vdd 0 {vdd}",
        f"r1 vdd d1 {LOAD_OHM:g}",
        f"r2 vdd d2 {LOAD_OHM:g}",
        f"vcm cm 0 {COMMON_MODE[kit.name]}",
        "vid id 0 0",
        "ep g1 cm id 0 0.5",
        "en cm g2 id 0 0.5",
        "eout out 0 d1 d2 1",
        ".control",
        f"dc vid {low} {high} {step}",
        "meas dc crossing when v(out)=0",
        "let search_mv = 1000*crossing",
        'echo "search_mv = $&search_mv"',
        "alter vid dc = crossing",
        "op",
        f"let threshold_mv = 1000*({threshold.format(1)} - {threshold.format(2)})",
        "let balance_mv = 1000*v(out)",
        'echo "threshold_mv = $&threshold_mv"',
        'echo "balance_mv = $&balance_mv"',
        ".endc",
    ]
    return "\n".join(cards) + "\n"


# RUNS

def printed(found, name, folder):
    if name not in found or not math.isfinite(found[name]):
        raise FitError(f"{folder}: the run printed no number for {name}")
    return found[name]


def run_seed(kit_name, seed, folder, geometries, check):
    """Both benches of one seed; module level so that the pool can send it to a worker."""
    kit = get_kit(kit_name)
    folder = Path(folder) / f"seed_{seed:03d}"
    tt = corner("tt")

    found = values(run(kit, tt, diode_bench(kit, geometries), folder, seed=seed, name="pairs"))
    offsets = [printed(found, f"offset{index}", folder) for index in range(len(geometries))]

    found = values(run(kit, tt, search_bench(kit, *check), folder, seed=seed, name="search"))
    balance = printed(found, "balance_mv", folder)
    if abs(balance) > 0.01:
        raise FitError(f"{folder}: the outputs differ by {balance} mV at the found offset")
    return seed, offsets, printed(found, "threshold_mv", folder), printed(found, "search_mv", folder)


def simulate(kit_name, folder, seeds=SEEDS, geometries=GEOMETRIES, check=CHECK_GEOMETRY, workers=WORKERS):
    """Offsets in mV by geometry over the seeds, and the two readings of the check geometry."""
    kit = get_kit(kit_name)
    for w, l in (*geometries, check):
        check_geometry(kit, w, l)
    if not 1 <= workers <= WORKERS:
        raise FitError(f"workers = {workers} is refused: at most {WORKERS} runs go side by side")

    with ProcessPoolExecutor(max_workers=workers) as pool:
        jobs = [pool.submit(run_seed, kit_name, seed, folder, geometries, check) for seed in seeds]
        try:
            results = sorted(job.result() for job in jobs)
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise

    offsets = {geometry: [result[1][index] for result in results] for index, geometry in enumerate(geometries)}
    return {"seeds": [result[0] for result in results], "offsets": offsets,
            "threshold_mv": [result[2] for result in results], "search_mv": [result[3] for result in results]}
