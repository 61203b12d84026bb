import math

from ....cells.spice import subcircuit
from ....kits.models import corner, supply
from ...circuit import comparator
from .designs import COMPARATORS, EDGE, PERIOD, StudyError, clocked_index, references, setting, threshold
from .form import ClockedStage, integrating_nodes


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

    # the half averaging resistors of a comparator alone end on its own open joints
    for index in averaged:
        pins += f" xc_a{index}p xc_a{index}n xc_a{index}p xc_a{index}n"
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
    return f"xc.p{index - 1}p", f"xc.p{index - 1}n"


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
