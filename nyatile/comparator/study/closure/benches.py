"""Decks of the closure study: searches read by the StrongARM's sign, forced last decisions, delays, supply
current by part and the switched capacitance of the latch."""
from dataclasses import replace

from ....cells.spice import subcircuit
from ...circuit import bled, comparator
from ...decks import CHANGE, FORCE, delay_trial
from ...designs import bias_reference, reference_instance
from ...reading import EDGE_START as EDGE
from ...reading import PERIOD, READ, search
from ...string import CLOCK, LSB, latch_nodesets, latch_states, netlist, tag, threshold

SMALL = LSB / 32            # V beyond the threshold found, delay_small_ps
LARGE = LSB / 4             # V beyond it, delay_ps
NODES = ("lp", "ln", "lxp", "lxn", "lt")   # the StrongARM's switched nodes


# INPUT DRIVE

def drive(vcm):
    """The input: v(fc) through the first cycle, v(tr) after it, each the differential input in V."""
    mix = "(v(tr) * (1 - v(w)) + v(fc) * v(w))"
    return ["vtr tr 0 dc 0", "vfc fc 0 dc 0",
            f"vw w 0 pulse(1 0 {EDGE + CHANGE:.4g} 20p 20p 1 2)",
            f"bip sp 0 v = {vcm} + {mix} / 2", f"bim sn 0 v = {vcm} - {mix} / 2"]


def string_body(string, vdd, clock=CLOCK, ibias_scale=1.0):
    lines = netlist(string, clock=clock, ibias_scale=ibias_scale, drive=drive(string.candidate.vcm))
    return string.kit.transient_options + ".options klu\n" + lines + latch_states(string, vdd)


# SEARCHES

def memory_deck(string, vdd, window, steps):
    """Thresholds of the read comparator after forced decisions of each sign, then its delays."""
    k = string.read
    lines = [f"set vdd = {vdd}", "set keep = $curplot", f"let half = {vdd / 2:.6g}"]
    lines += search("up", k, window, steps, forced=-FORCE) + search("down", k, window, steps, forced=FORCE)
    lines += ["let mid_up = (lo_up + hi_up) / 2", "let mid_down = (lo_down + hi_down) / 2"]
    for size, beyond in (("small", SMALL), ("large", LARGE)):
        lines += delay_trial(f"delay_up_{size}", k, "mid_up", beyond, "up")
        lines += delay_trial(f"delay_down_{size}", k, "mid_down", beyond, "down")
    return string_body(string, vdd) + ".control\n" + "\n".join(lines) + "\n.endc\n"


STEP = 1e-4                 # V a cycle in the stepping comparison


def staircase(low, high, step=STEP):
    """Inputs one a cycle from low up to high and back down, in V."""
    count = round((high - low) / step)
    up = [low + index * step for index in range(count + 1)]
    return up + up[-2::-1]


def stepping_deck(string, vdd, low, high):
    """The read comparator stepped by STEP a cycle from low up to high and back, one decision a cycle, each
    trial printed as 'step index input lp ln' with the input in V from the nominal threshold."""
    k, vcm, centre = string.read, string.candidate.vcm, threshold(string.read)
    inputs = staircase(low, high)
    plus, minus = [f"0 {vcm + (centre + inputs[0]) / 2:.9g}"], [f"0 {vcm - (centre + inputs[0]) / 2:.9g}"]
    for index, value in enumerate(inputs[1:]):
        at = EDGE + index * PERIOD + CHANGE
        before = vcm + (centre + inputs[index]) / 2
        after = vcm + (centre + value) / 2
        plus += [f"{at:.6g} {before:.9g}", f"{at + 20e-12:.6g} {after:.9g}"]
        minus += [f"{at:.6g} {2 * vcm - before:.9g}", f"{at + 20e-12:.6g} {2 * vcm - after:.9g}"]
    drive = [f"vip sp 0 pwl({' '.join(plus)})", f"vim sn 0 pwl({' '.join(minus)})"]
    body = string.kit.transient_options + ".options klu\n" + netlist(string, clock=CLOCK, drive=drive)
    body += latch_states(string, vdd)
    stop = EDGE + (len(inputs) - 1) * PERIOD + READ
    lines = [f"tran 10p {stop + 0.1e-9:.6g} 0 100p"]
    for index, value in enumerate(inputs):
        at = EDGE + index * PERIOD + READ
        lines += [f"meas tran vp{index} find v(xc{tag(k)}.lp) at={at:.6g}",
                  f"meas tran vn{index} find v(xc{tag(k)}.ln) at={at:.6g}",
                  f"echo \"step {index} {value:.6g} $&vp{index} $&vn{index}\""]
    return body + ".control\n" + "\n".join(lines) + "\n.endc\n"


def widths_deck(string, vdd, window, steps, reads):
    """Thresholds of each comparator in reads, one plain bisection each, on one string and sample."""
    lines = [f"set vdd = {vdd}", "set keep = $curplot"]
    for k in reads:
        lines += search(f"c{tag(k)}", k, window, steps)
    return string_body(string, vdd) + ".control\n" + "\n".join(lines) + "\n.endc\n"


# SUPPLY CURRENT BY PART

def toggling(vcm, k, amplitude=LSB / 2):
    """An input that crosses comparator k's threshold by amplitude every cycle, changing after each edge."""
    low, high = threshold(k) - amplitude, threshold(k) + amplitude
    wave = f"{EDGE + CHANGE:.4g} 20p 20p {PERIOD - 40e-12:.4g} {2 * PERIOD:.4g}"
    return [f"vip sp 0 pulse({vcm + high / 2:.9g} {vcm + low / 2:.9g} {wave})",
            f"vim sn 0 pulse({vcm - high / 2:.9g} {vcm - low / 2:.9g} {wave})"]


CYCLES = (1, 5)             # the cycles measured, from the edge of the first to the edge after the last


def power_deck(string, vdd, ibias_scale=1.0):
    """Charge from each part's source of the read comparator over four cycles, the clock's over its rising
    edges only, and the swing of each StrongARM node in the last evaluate phase."""
    string = replace(string, split=True)
    k = tag(string.read)
    body = netlist(string, clock=CLOCK, ibias_scale=ibias_scale, drive=toggling(string.candidate.vcm, string.read))
    body = string.kit.transient_options + ".options klu\n" + body + latch_states(string, vdd)
    start, stop = EDGE + CYCLES[0] * PERIOD, EDGE + CYCLES[1] * PERIOD
    lines = [f"tran 10p {stop + 0.1e-9:.4g} 0 50p"]
    parts = ["preamp", "latch", "hold"] + (["buffers"] if string.design.buffers else [])
    lines += [f"meas tran q_{part} integ i(v{part}{k}) from={start:.4g} to={stop:.4g}" for part in parts]
    if bled(string.design):
        lines.append(f"meas tran q_reference integ i(vref) from={start:.4g} to={stop:.4g}")
    for cycle in range(*CYCLES):
        edge = EDGE + cycle * PERIOD
        lines.append(f"meas tran q_clk{cycle} integ i(vclk{k}) from={edge - 0.1e-9:.4g} to={edge + 0.4e-9:.4g}")
    last = stop - PERIOD
    for node in NODES:
        lines += [f"meas tran low_{node} min v(xc{k}.{node}) from={last:.4g} to={last + PERIOD / 2:.4g}",
                  f"meas tran top_{node} find v(xc{k}.{node}) at={stop - 0.05e-9:.4g}"]
    return body + ".control\n" + "\n".join(lines) + "\n.endc\n"


# SWITCHED CAPACITANCE AT THE OPERATING POINT

def probed(kit, design):
    """The comparator with its StrongARM nodes brought out as ports, and its averaging ends on itself."""
    circuit = comparator(kit, design)
    circuit.ports += list(NODES)
    return circuit.check()


def capacitance_deck(candidate, kit, vdd, levels, frequency=10e6):
    """Each StrongARM node's capacitance to the nodes that do not switch, at the levels of each phase.

    Every switched node is held by a source at its level; a small signal on one node drives charge through
    its capacitance to the others as well, which their sources return, so the sum of the currents into all
    the held nodes is the charge through that node's capacitance to the fixed nodes alone. levels maps a
    phase, "reset" (clock low) or "evaluate" (clock high), to a level for each node.
    """
    design = candidate.design
    circuit = probed(kit, design)
    reference = bias_reference(kit, design)
    k = 16
    pins = ["vinp", "vinn", "rp", "rn", "clk", "bias", "q", "qb", "vdda", "0"]
    for index, stage in enumerate(design.stages, 1):
        if getattr(stage, "average", None) is not None:
            pins += [f"p{index}p", f"p{index}n", f"p{index}p", f"p{index}n"]
    pins += ["pbias"] if bled(design) else []
    pins += [f"n_{node}" for node in NODES]
    rp = candidate.vcm - 0.2 + k * 0.0125
    rn = candidate.vcm + 0.2 - k * 0.0125
    lines = [subcircuit(circuit), subcircuit(reference), f"vdd vdda 0 {vdd}", f"ib vdda bias {candidate.ibias:.6g}",
             reference_instance(design, "vdda"), f"vip vinp 0 {candidate.vcm}", f"vim vinn 0 {candidate.vcm}",
             f"vrp rp 0 {rp:.9g}", f"vrn rn 0 {rn:.9g}", "vclk clk 0 0", f"xc {' '.join(pins)} {circuit.name}"]
    lines += [f"vh_{node} n_{node} 0 dc 0 ac 0" for node in NODES]
    total = " + ".join(f"i(vh_{node})" for node in NODES)
    control = []
    for phase, clock in (("reset", 0), ("evaluate", vdd)):
        control.append(f"alter vclk dc = {clock}")
        control += [f"alter vh_{node} dc = {levels[phase][node]:.6g}" for node in NODES]
        for node in NODES:
            control += [f"alter @vh_{node}[acmag] = 1", f"ac lin 1 {frequency:.6g} {frequency:.6g}",
                        f"let c_{node}_{phase} = abs(imag({total})) / (2 * pi * {frequency:.6g})",
                        f"print c_{node}_{phase}", f"alter @vh_{node}[acmag] = 0"]
    return "\n".join(lines) + "\n.control\n" + "\n".join(control) + "\n.endc\n"


# SATURATION MARGINS

MARGIN_PARTS = {"a": "S1A1", "b": "S1B1", "c": "S1C1", "d": "S1D1", "ta": "S1T1"}


def margin_parts(design):
    """The devices whose margin is read, by short name: both pairs, both tails and, where the first stage has
    them, the bleeds of both outputs, with the kind of each."""
    stage = design.stages[0]
    parts = {short: (device, "nmos") for short, device in MARGIN_PARTS.items()}
    parts["tb"] = (f"S1T{stage.tail.fingers + 1}", "nmos")
    if getattr(stage, "bleed", None):
        parts |= {"pp": ("S1P1", "pmos"), "pn": (f"S1P{stage.bleed.source.fingers + 1}", "pmos")}
    return parts


def margins_deck(string, vdd, ks, ibias_scale=1.0):
    """VDS - VDSAT of both pairs, both tails and any bleeds of each comparator in ks, at the input of the read
    threshold; on the PMOS bleeds by magnitude, since their VDS is negative."""
    names = string.kit.operating_point
    lines = ["op"]
    for k in ks:
        for short, (device, kind) in margin_parts(string.design).items():
            path = string.device(device, k, kind)
            margin = (f"abs({path}[vds]) - abs({path}[{names['vdsat']}])" if kind == "pmos"
                      else f"{path}[vds] - {path}[{names['vdsat']}]")
            lines += [f"let m{tag(k)}_{short} = {margin}", f"print m{tag(k)}_{short}"]
    body = netlist(string, clock="0", ibias_scale=ibias_scale) + latch_nodesets(string, vdd)
    return body + ".control\n" + "\n".join(lines) + "\n.endc\n"
