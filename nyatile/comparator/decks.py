"""Sign-off decks of the comparator cell: signoff supplies the models, corner, seed and cells, and a post script
in benches/ reads what each deck echoed."""
import argparse
import sys
from pathlib import Path

from ..cells.spice import subcircuit
from .cell import COMPARATOR, REFERENCE, termination_cell
from .designs import chosen, reference_ports
from .readout import LSB, MEMORY_STEPS, MEMORY_WINDOW, OFFSET_STEPS, OFFSET_WINDOW, PERIOD
from .reading import EDGE_START, search
from .string import CLOCK, NYQUIST, end_string, instance, latch_states, tag, taps, threshold

FORCE = 0.025               # V beyond the nominal threshold, the forced last decision
CHANGE = 1.0e-9             # s after an edge, where the input takes its trial value
OVERDRIVE = {"small": LSB / 32, "large": LSB / 4}   # V beyond the threshold found, delay_small_ps and delay_ps
READ_GROUND = "vss_read"    # the read comparator's own ground, whose current is its two tails


# NETLIST

def clock_source():
    """Low in an operating point and ac, so the latch sits in reset there; the pulse in a transient."""
    return f"vclk clk 0 dc 0 {CLOCK.format(vdd='{vdd}')}"


def forced_drive(vcm):
    """The input: v(fc) through the first cycle and in an operating point, v(tr) after it; vfc carries the ac
    input of the gain runs."""
    mix = "(v(tr) * (1 - v(w)) + v(fc) * v(w))"
    return ["vtr tr 0 dc 0", "vfc fc 0 dc 0 ac 1",
            f"vw w 0 pulse(1 0 {EDGE_START + CHANGE:.4g} 20p 20p 1 2)",
            f"bip sp 0 v = {vcm} + {mix} / 2", f"bim sn 0 v = {vcm} - {mix} / 2"]


def plain_drive(vcm, vin):
    return [f"vip sp 0 dc {vcm + vin / 2:.9g}", f"vim sn 0 dc {vcm - vin / 2:.9g}"]


def reference_line(design):
    pins = {"bias": "bias", "pbias": "pbias", "vdda": "vdda", "vss": "0"}
    return f"xbias {' '.join(pins[port] for port in reference_ports(design))} {REFERENCE}"


def bench_netlist(string, drive):
    """The string of comparator cells on their taps, the ends terminated, the inputs through 50 ohm, ibias from
    a source as a stimulus, and the read comparator on its own ground."""
    kit, candidate = string.kit, string.candidate
    lines = [f".param vcm={candidate.vcm} ibias={candidate.ibias:.6g}",
             "vdd vdda 0 {vdd}", "ib vdda bias {ibias}", reference_line(candidate.design),
             *drive, "rip sp vinp 50", "rim sn vinn 50", clock_source(), f"v{READ_GROUND} {READ_GROUND} 0 0"]
    lines += terminations(string, kit)
    for k in string.indices:
        line = instance(string, k, cell=COMPARATOR)
        if k == string.read:
            line = read_ground(line)
        lines += taps(string, k) + [line]
    return "\n".join(lines) + "\n"


def read_ground(line):
    """The instance line with its vss pin, the tenth, on the read comparator's own ground."""
    words = line.split()
    if words[10] != "0":
        raise ValueError(f"the comparator's vss pin is not where the bench expects it: {line}")
    words[10] = READ_GROUND
    return " ".join(words)


def terminations(string, kit):
    top, bottom = 31 + string.candidate.dummies, 1 - string.candidate.dummies
    ends = [(name, net) for name, net, reached in (("top", string.joint(top, "n"), string.last == top),
                                                   ("bottom", string.joint(bottom - 1, "p"), string.first == bottom))
            if reached]
    if not ends or string.candidate.termination is None:
        return []
    cell = termination_cell(kit)
    return [subcircuit(cell)] + [f"xend_{name} vdda {net} 0 {cell.name}" for name, net in ends]


def header(string, title):
    kit = string.kit
    return f"* {title} on {kit.name}, written by nyatile.comparator.decks\n.options klu\n"


# OFFSET

def offset_deck(kit_name):
    """The end string read at comparator 31: its threshold by bisection, one run from the operating point a
    trial, each trial echoed as 'search index offset lp ln'."""
    string = end_string(chosen(kit_name))
    vcm = string.candidate.vcm
    body = bench_netlist(string, plain_drive(vcm, threshold(string.read)))
    lines = ["set keep = $curplot"] + search("search", string.read, OFFSET_WINDOW, OFFSET_STEPS, vcm=vcm)
    return (header(string, "comparator offset") + body + latch_states(string, "{vdd}")
            + ".control\n" + "\n".join(lines) + "\n.endc\n.end\n")


# TIMING

def tail_and_gain(string):
    """The latch input's gain of the read comparator at DC and at 47.66 MHz with the clock high, then both of its
    tails from its ground current at the end of a reset phase, the input held at its nominal threshold.

    An operating point with the clock low would leave the SR latch free to sit at its metastable point and draw
    a crowbar current through the same ground, so the tails are read once a decision has set it.
    """
    k = tag(string.read)
    out = f"v(xc{k}.p1p) - v(xc{k}.p1n)"
    centre = f"{threshold(string.read):.9g}"
    at = EDGE_START + PERIOD
    return ["let supply = @vdd[dc]", "let half = supply / 2", f"alter vfc dc = {centre}", f"alter vtr dc = {centre}",
            "alter vclk dc = $&supply", "ac lin 1 1k 1k", f"let gain_dc = mag({out})", "print gain_dc",
            "destroy $curplot", "setplot $keep", f"ac lin 1 {NYQUIST:.6g} {NYQUIST:.6g}",
            f"let gain_nyquist = mag({out})", "print gain_nyquist", "destroy $curplot", "setplot $keep",
            "alter vclk dc = 0", f"tran 10p {at:.4g} 0 100p",
            f"meas tran ground_current avg i(v{READ_GROUND}) from={at - 0.6e-9:.4g} to={at - 0.1e-9:.4g}",
            "let tail_ua = ground_current / 2 * 1e6", "print tail_ua", "destroy $curplot", "setplot $keep"]


def delay_trial(stem, k, start, beyond, sense):
    """One decision from a forced opposite one, its q and clock written to stem.txt, and ngspice's own measure
    of the same delay printed as measured_stem."""
    centre = threshold(k)
    forced = -FORCE if sense == "up" else FORCE
    step = beyond if sense == "up" else -beyond
    edge = "rise" if sense == "up" else "fall"
    return [f"let input = {centre:.9g} + {start} + {step:.9g}", "alter vtr dc = $&input",
            f"alter vfc dc = {centre + forced:.9g}", f"tran 5p {EDGE_START + 2 * PERIOD:.4g} 0 20p",
            f"wrdata {stem}.txt v(q{tag(k)}) v(clk)",
            f"meas tran clock_{stem} when v(clk)=$&half rise=2",
            f"meas tran q_{stem} when v(q{tag(k)})=$&half {edge}=1 td={EDGE_START + PERIOD:.4g}",
            f"let measured_{stem} = q_{stem} - clock_{stem}", f"print measured_{stem}",
            "destroy $curplot", "setplot $keep"]


def timing_deck(kit_name):
    """The end string at a corner without mismatch: the tail current and gain of comparator 31, its thresholds
    after forced decisions of each sign, and its delays from them."""
    string = end_string(chosen(kit_name))
    k = string.read
    body = bench_netlist(string, forced_drive(string.candidate.vcm))
    lines = ["set keep = $curplot"] + tail_and_gain(string)
    lines += search("up", k, MEMORY_WINDOW, MEMORY_STEPS, forced=-FORCE)
    lines += search("down", k, MEMORY_WINDOW, MEMORY_STEPS, forced=FORCE)
    lines += ["let mid_up = (lo_up + hi_up) / 2", "let mid_down = (lo_down + hi_down) / 2"]
    for size, beyond in OVERDRIVE.items():
        lines += delay_trial(f"delay_up_{size}", k, "mid_up", beyond, "up")
        lines += delay_trial(f"delay_down_{size}", k, "mid_down", beyond, "down")
    return (header(string, "comparator timing") + body + latch_states(string, "{vdd}")
            + ".control\n" + "\n".join(lines) + "\n.endc\n.end\n")


# WRITING

DECKS = {"offset": offset_deck, "comparator_timing": timing_deck}


def deck_path(root, bench, kit_name):
    return Path(root) / "benches" / bench / f"{kit_name}.sp"


def write_all(root):
    written = []
    for bench, deck in DECKS.items():
        for kit_name in ("sky130A", "ihp-sg13g2"):
            path = deck_path(root, bench, kit_name)
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(deck(kit_name))
            written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nyatile.comparator.decks")
    parser.add_argument("--root", default=".")
    args = parser.parse_args(argv)
    for path in write_all(args.root):
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
