import argparse
import json
import math
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from ..cells.spice import subcircuit
from ..kits import get_kit
from ..kits.models import corner, supply
from .circuit import Design, Device, NandLatch, Resistor, StaticStage, StrongArm, comparator
from .clocked import ClockedStage, integrating_nodes
from .ngspice import run

LSB = 0.025
TAP_STEP = 0.0125
PERIOD = 10e-9
EDGE = 2e-9                 # first rising clock edge of the energy deck
COMPARATORS = 31
WORKERS = 2
DATA = Path(__file__).parent / "data"


class StudyError(ValueError):
    pass


# KITS AND CANDIDATES

@dataclass(frozen=True)
class Setting:
    vcm: float
    short: float            # um, kit minimum length
    narrow: float           # um, kit minimum width
    split_side: float       # um, square input device of the offset split
    split_pair_mv: float    # offset of one pair at that area
    a_vt: float             # mV um, square devices, from the architecture note
    other_mv: float         # the split's shares besides the pairs, loads and latch together
    budget_mw: float        # every preamp stage of the 31 comparators and the dummies
    static_mw: float        # the averaged static stage at 15 uA, 31 comparators
    dummies: int            # averaging at R_avg / R_load 0.5, both ends together


SETTINGS = {
    "sky130A": Setting(1.10, 0.15, 0.42, 5.0, 1.5, 5.3, math.hypot(0.8, 1.0), 0.85, 0.70, 10),
    "ihp-sg13g2": Setting(0.72, 0.13, 0.30, 4.25, 1.4, 4.3, math.hypot(0.8, 1.1), 0.70, 0.50, 10),
}


def setting(kit):
    try:
        return SETTINGS[kit.name]
    except KeyError:
        raise StudyError(f"no clocked study setting for kit {kit.name!r}") from None


def small(kit, width):
    return Device(width, setting(kit).short)


def latch(kit):
    return StrongArm(Device(2.0, 0.5), small(kit, 2.0), small(kit, 1.0), small(kit, 1.0), small(kit, 0.5))


def hold(kit):
    return NandLatch(small(kit, 0.5), small(kit, 0.5))


def clocked_stage(kit, side, tail=1.0, precharge=2.0):
    """Tail and precharge at the width that meets about 1 ns at tt; the precharge refills the pair sources."""
    narrow = setting(kit).narrow
    return ClockedStage(Device(side, side), small(kit, tail), small(kit, precharge), small(kit, narrow),
                        small(kit, 2 * narrow))


def integrating(kit, side=None):
    """Candidate 3: the clocked stage first, at the square input area of the offset split unless told."""
    side = side or setting(kit).split_side
    return Design("cmp_clocked", (clocked_stage(kit, side),), latch(kit), hold(kit))


STATIC_LOAD = {"sky130A": Resistor(0.35, 20.0, 3), "ihp-sg13g2": Resistor(0.5, 16.0, 3)}
SECOND_SIDE = {"sky130A": 1.75, "ihp-sg13g2": 3.0}


def averaged_then_clocked(kit):
    """Candidate 2b: a representative averaged static stage at 15 uA, then a small clocked stage."""
    load = STATIC_LOAD[kit.name]
    average = replace(load, l=load.l * load.segments / 2, segments=1)
    first = StaticStage(Device(7.5, 1.0, 2), Device(2.0, 2.0), load, average)
    second = clocked_stage(kit, SECOND_SIDE[kit.name], tail=0.5)
    return Design("cmp_static_clocked", (first, second), latch(kit), hold(kit))


CANDIDATES = {"integrating": integrating, "static_clocked": averaged_then_clocked}


def clocked_index(design):
    found = [index for index, stage in enumerate(design.stages, 1) if isinstance(stage, ClockedStage)]
    if not found:
        raise StudyError(f"{design.name} has no clocked stage")
    return found[0]


# REFERENCES

def threshold(k):
    return (k - 16) * LSB


def references(vcm, k):
    if not 1 <= k <= COMPARATORS:
        raise StudyError(f"comparator {k} is outside 1 to {COMPARATORS}")
    return vcm - 0.2 + k * TAP_STEP, vcm + 0.2 - k * TAP_STEP


# PROBED CIRCUIT

def probed(kit, design):
    """The comparator with the clocked stage on its own supply and clock pins, and its pair drains split
    from the integrating nodes so that a bench ammeter reads the charge through the pairs."""
    circuit = comparator(kit, design)
    index = clocked_index(design)
    tag = f"K{index}"
    drains = {node: f"{node}_pair" for node in integrating_nodes(index)}
    for device in circuit.devices:
        if not device.name.startswith(tag):
            continue
        pair = device.name[len(tag)] in "AB"
        if pair:
            device.nets["d"] = drains.get(device.nets["d"], device.nets["d"])
        if device.nets["g"] == "clk":
            device.nets["g"] = "clks"
        if device.nets["s"] == "vdda":
            device.nets["s"] = "vddi" if device.name[len(tag)] == "I" else "vddp"
    circuit.ports += ["clks", "vddp", "vddi"] + [port for pair in drains.items() for port in pair]
    return circuit.check()


def probe_pins(design):
    index = clocked_index(design)
    nodes = integrating_nodes(index)
    return ["clks", "vddp", "vddi"] + [name for node in nodes for name in (f"n_{node}", f"n_{node}_pair")]


# DECK PARTS

def sources(kit, name, k, vcm=None, vd=0.0):
    """Supplies, clock, the references of comparator k and the inputs through 50 ohm."""
    vdd = supply(kit, corner(name))
    vcm = setting(kit).vcm if vcm is None else vcm
    rp, rn = references(vcm, k)
    edge = f"pulse(0 {vdd} {EDGE} 50p 50p {PERIOD / 2 - 50e-12} {PERIOD})"
    return f"""
.param vd={vd} vt={threshold(k)} vcm={vcm}
vdd vdda 0 {vdd}
vpre vddp 0 {vdd}
vinv vddi 0 {vdd}
vclk clk 0 {edge}
vclks clks 0 {edge}
vrp rp 0 {rp}
vrn rn 0 {rn}
vsp sp 0 {{vcm + (vt + vd) / 2}}
vsn sn 0 {{vcm - (vt + vd) / 2}}
rsp sp vinp 50
rsn sn vinn 50
"""


def bias_reference(kit, design):
    if all(isinstance(stage, ClockedStage) for stage in design.stages):
        return ""
    size = f"w=2{kit.size_unit} l=2{kit.size_unit}"
    return f"ib vdda bias 7.5u\nxbias bias bias 0 0 {kit.device('nmos').model} {size}\n"


def instance(design, probe=True):
    biased = any(not isinstance(stage, ClockedStage) for stage in design.stages)
    pins = "vinp vinn rp rn clk" + (" bias" if biased else "") + " q qb vdda 0"
    averaged = [index for index, stage in enumerate(design.stages, 1) if getattr(stage, "average", None)]

    # the averaging resistors of a comparator alone end on its own outputs
    for index in averaged:
        pins += f" xc_p{index}p xc_p{index}n xc_p{index}p xc_p{index}n"
    if probe:
        pins += " " + " ".join(probe_pins(design))
        index = clocked_index(design)
        ammeters = "".join(f"vm_{node} n_{node} n_{node}_pair 0\n" for node in integrating_nodes(index))
        return f"xc {pins} {design.name}\n{ammeters}"
    return f"xc {pins} {design.name}\n"


# ENERGY, GAIN AND DELAY

OVERDRIVE = 0.02            # V about the nominal threshold, both signs
HAND_OVER = 0.5             # of vdd, the common mode of the integrating nodes at the hand-over
CHARGES = ("q_pre", "q_inv", "q_clk", "q_refill_p", "q_refill_n")


def stage_input(design):
    index = clocked_index(design)
    if index == 1:
        return None
    return f"xc_p{index - 1}p", f"xc_p{index - 1}n"


def energy_control(kit, name, design, overdrive=OVERDRIVE):
    """Two runs at +-overdrive; the third edge is read, after two cycles that settle the precharge.

    The clock pin's charge is read over the rising edge alone, since a driver spends it there and takes
    none of it back at the falling edge.
    """
    vdd = supply(kit, corner(name))
    index = clocked_index(design)
    fall_p, fall_n = integrating_nodes(index)
    start, edge, end = EDGE + PERIOD, EDGE + 2 * PERIOD, EDGE + 2.5 * PERIOD
    low = start + PERIOD / 2 + 50e-12
    lines = [".control"]
    for suffix, vd in (("up", overdrive), ("down", -overdrive)):
        lines += [f"alterparam vd={vd}", "reset", f"tran 5p {end} 0 20p",
                  f"meas tran q_pre_{suffix} integ i(vpre) from={start} to={edge}",
                  f"meas tran q_inv_{suffix} integ i(vinv) from={start} to={edge}",
                  f"meas tran q_clk_{suffix} integ i(vclks) from={edge - 0.1e-9} to={edge + 0.4e-9}",
                  f"meas tran q_refill_p_{suffix} integ i(vm_{fall_p}) from={low} to={edge}",
                  f"meas tran q_refill_n_{suffix} integ i(vm_{fall_n}) from={low} to={edge}",
                  "let split = abs(v(xc.lp) - v(xc.ln))",
                  f"meas tran t_decision_{suffix} when split={vdd / 2} rise=1 from={edge}",
                  f"let mean = (v(n_{fall_p}) + v(n_{fall_n})) / 2",
                  f"let spread = v(n_{fall_n}) - v(n_{fall_p})",
                  f"meas tran t_hand_{suffix} when mean={HAND_OVER * vdd} fall=1 from={edge}",
                  f"meas tran spread_{suffix} find spread at=$&t_hand_{suffix}",
                  f"meas tran source_high_{suffix} max v(xc.ka{index}) from={low} to={edge}",
                  f"meas tran source_low_{suffix} min v(xc.ka{index}) from={edge} to={end}",
                  f"meas tran q_out_{suffix} find v(q) at={end - 0.1e-9}"]
        inputs = stage_input(design)
        if inputs:
            lines += [f"let drive = v({inputs[0]}) - v({inputs[1]})",
                      f"meas tran drive_{suffix} find drive at={edge}"]
    return "\n".join(lines + [".endc"])


def energy_deck(kit, name, design, k=COMPARATORS):
    body = subcircuit(probed(kit, design)) + sources(kit, name, k) + bias_reference(kit, design)
    return body + instance(design) + energy_control(kit, name, design)


def measures(log):
    """The measures of a log, including those whose lines carry a time or window after the value."""
    found = {}
    for line in log.split("\n"):
        words = line.replace("=", " = ").split()
        if len(words) >= 3 and words[1] == "=" and words[0][0].isalpha():
            try:
                found[words[0]] = float(words[2])
            except ValueError:
                continue
    return found


def required(figures, names, where):
    missing = [name for name in names if name not in figures or not math.isfinite(figures[name])]
    if missing:
        raise StudyError(f"{where}: no figure {', '.join(missing)}")
    return [figures[name] for name in names]


def worst(first, second):
    """The greater of two figures, refusing a figure that is not a finite number."""
    for value in (first, second):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise StudyError(f"{value!r} is not a finite figure")
    return max(first, second)


def energy_figures(kit, name, design, log):
    """Energy per decision by part, gain and delay of the clocked stage from the log of its energy deck."""
    vdd = supply(kit, corner(name))
    found = measures(log)
    where = f"{design.name} at {name}"
    high, low = required(found, ["q_out_up", "q_out_down"], where)
    if not (high > vdd / 2 > low):
        raise StudyError(f"{where}: q does not follow the input ({high:.3f} V above, {low:.3f} V below)")
    pre, inverter, clock, refill_p, refill_n = required(found, [f"{name_}_up" for name_ in CHARGES], where)
    up, down = required(found, ["spread_up", "spread_down"], where)
    drive = OVERDRIVE * 2
    if stage_input(design):
        drive = float.__sub__(*required(found, ["drive_up", "drive_down"], where))
    edge = EDGE + 2 * PERIOD + 25e-12
    delays = [(value - edge) * 1e12 for value in required(found, ["t_decision_up", "t_decision_down"], where)]
    hand = required(found, ["t_hand_up"], where)[0]
    source = required(found, ["source_high_up", "source_low_up"], where)
    refill = refill_p + refill_n
    parts = {"pairs_and_sources": refill, "integrating_nodes": -pre - refill, "inverters": -inverter,
             "clock_gates": -clock}
    energy = vdd * sum(parts.values())
    return {
        "energy_fj": energy * 1e15,
        "power_31_mw": energy * COMPARATORS / PERIOD * 1e3,
        "charge_fc": {part: charge * 1e15 for part, charge in parts.items()},
        "switched_ff": {part: charge / vdd * 1e15 for part, charge in parts.items()},
        "gain": (up - down) / drive,
        "drive_mv": drive * 1e3,
        "delay_ps": worst(*delays),
        "hand_over_ps": (hand - edge) * 1e12,
        "source_swing_v": source[0] - source[1],
    }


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


def pair_offset_mv(a_vt, area):
    """Offset of one pair of square devices of the given area each, from the kit's A_VT."""
    if not area > 0:
        raise StudyError(f"area {area!r} um2 gives no pair offset")
    return math.sqrt(2) * a_vt / math.sqrt(area)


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
    split = setting(kit).split_side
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
        split = results[(f"integrating_{local.split_side:g}", name)]
        pair = pair_offset_mv(local.a_vt, area) if area > 0 else None
        table[name] = split | {
            "input_area_um2": local.split_side ** 2,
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
        "command": f"python -m nyatile.comparator.study_clocked --kit {kit.name}",
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nyatile.comparator.study_clocked",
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
