from dataclasses import dataclass, field

from ..cells.circuit import Circuit
from ..cells.spice import subcircuit
from ..kits import get_kit
from .circuit import RAILS, Builder, bled, comparator
from .designs import bias_reference, reference_instance

LSB = 0.025
TAP = 0.0125
NYQUIST = 47.66e6
CLOCK = "pulse(0 {vdd} 0.5n 50p 50p 4.95n 10n)"
EDGE = 0.5e-9               # s, the operating point is already the reset state


def threshold(k):
    return (k - 16) * LSB


def tag(k):
    return f"{k}" if k >= 0 else f"m{-k}"


@dataclass(frozen=True)
class String:
    """Comparators first to last of the array, each on its own taps, the averaged outputs joined."""
    candidate: object
    first: int
    last: int
    read: int = 31                     # the comparator whose figures are read
    shifts: dict = field(default_factory=dict)   # comparator -> extra volts on its rp tap
    split: bool = False                # the read comparator's parts and clock on their own sources

    @property
    def kit(self):
        return get_kit(self.candidate.kit)

    @property
    def indices(self):
        return range(self.first, self.last + 1)

    @property
    def design(self):
        return self.candidate.design

    def output(self, k, side, stage=None):
        stage = stage or len(self.design.stages)
        return f"xc{tag(k)}.p{stage}{side}"

    def joint(self, k, side, stage=1):
        """The net where comparator k's half averaging resistor meets comparator k + 1's."""
        return f"a{stage}{side}_{tag(k)}"

    def averaged(self, stage):
        return getattr(self.design.stages[stage - 1], "average", None) is not None

    def device(self, name, k=None, kind="nmos"):
        """The model instance of a comparator device, as ngspice names it."""
        names = self.kit.operating_point
        inner = names["inner_pmos" if kind == "pmos" else "inner"]
        return f"@{names['prefix']}.xc{tag(self.read if k is None else k)}.x{name.lower()}.{inner}"

    def reference(self, name):
        """The model instance of an NMOS of the bias reference."""
        names = self.kit.operating_point
        return f"@{names['prefix']}.xbias.x{name.lower()}.{names['inner']}"


def end_string(candidate, read=31, dummies=None, below=None):
    """Comparator 31 with its dummies above, or comparator 1 with its dummies below."""
    dummies = candidate.dummies if dummies is None else dummies
    below = candidate.below if below is None else below
    if read >= 16:
        return String(candidate, read - below, 31 + dummies, read)
    return String(candidate, 1 - dummies, read + below, read)


def middle_string(candidate, read=16, span=None):
    span = candidate.below if span is None else span
    return String(candidate, read - span, read + span, read)


# NETLIST

def instance(string, k, cell=None):
    """Comparator k on its taps and joints, as the subcircuit of its design or as the named cell."""
    design = string.design
    words = ["vinp", "vinn", f"rp{tag(k)}", f"rn{tag(k)}", "clk", "bias", f"q{tag(k)}", f"qb{tag(k)}", "vdda", "0"]
    for index, stage in enumerate(design.stages, 1):
        if getattr(stage, "average", None) is None:
            continue
        words += [string.joint(k, "p", index), string.joint(k, "n", index),
                  string.joint(k - 1, "p", index), string.joint(k - 1, "n", index)]
    if bled(design):
        words.append("pbias")
    if string.split:
        words[4] = f"clk{tag(k)}" if k == string.read else "clk"
        words.remove("vdda")
        words += [f"vdda_{part}{tag(k)}" if k == string.read else "vdda" for part in rails(design)]
    return f"xc{tag(k)} {' '.join(words)} {cell or design.name}"


def rails(design):
    return [part for part in RAILS if part != "buffers" or design.buffers]


def split_sources(string, clock):
    """The read comparator's own clock and part supplies, each a source whose current a bench reads."""
    k = tag(string.read)
    lines = [f"vclk{k} clk{k} 0 {clock.format(vdd='{vdd}')}"]
    return lines + [f"v{part}{k} vdda_{part}{k} 0 {{vdd}}" for part in rails(string.design)]


def taps(string, k):
    shift = string.shifts.get(k, 0.0)
    return [f"vrp{tag(k)} rp{tag(k)} 0 {{vcm - 0.2 + {k * TAP:.6g} + {shift:.6g}}}",
            f"vrn{tag(k)} rn{tag(k)} 0 {{vcm + 0.2 - {k * TAP:.6g}}}"]


def terminations(string):
    """The array ends' termination: a resistor to vdda from the outer half averaging resistor of the top dummy's n
    output and of the bottom dummy's p output, standing for the saturated neighbour beyond each end. Only a string
    that reaches an end has one; the outer halves of a string that stops short of an end are left open."""
    candidate = string.candidate
    if candidate.termination is None:
        return []
    circuit = Circuit(f"{string.design.name}_end", string.kit, ["p", "n", "vss"])
    Builder(circuit).resistor("R", candidate.termination, "p", "n")
    lines = [subcircuit(circuit.check())]
    top, bottom = 31 + candidate.dummies, 1 - candidate.dummies
    if string.last == top:
        lines.append(f"xend_top vdda {string.joint(top, 'n')} 0 {circuit.name}")
    if string.first == bottom:
        lines.append(f"xend_bottom vdda {string.joint(bottom - 1, 'p')} 0 {circuit.name}")
    return lines


def netlist(string, clock="0", ibias_scale=1.0, vin=None, ac=False, drive=None):
    """Subcircuits, sources and instances of a string; vin and vcm are parameters of the deck.

    drive, where given, replaces the two input sources vip (node sp) and vim (node sn) ahead of the 50 ohm.
    """
    kit, candidate = string.kit, string.candidate
    reference = bias_reference(kit, candidate.design)
    vin = threshold(string.read) if vin is None else vin
    small = (" ac 0.5", " ac 0.5 180") if ac else ("", "")
    drive = drive or [f"vip sp 0 dc {{vcm + vin/2}}{small[0]}", f"vim sn 0 dc {{vcm - vin/2}}{small[1]}"]
    lines = [subcircuit(comparator(kit, candidate.design, rails=string.split)), subcircuit(reference)]
    lines += [f".param vcm={candidate.vcm} vin={vin:.9g} ibias={candidate.ibias * ibias_scale:.6g}",
              "vdd vdda 0 {vdd}", "ib vdda bias {ibias}", reference_instance(candidate.design),
              *drive, "rip sp vinp 50", "rim sn vinn 50",
              f"vclk clk 0 {clock.format(vdd='{vdd}')}"]
    lines += ["vref vdda_ref 0 {vdd}"] if bled(candidate.design) else []
    lines += split_sources(string, clock) if string.split else []
    lines += terminations(string)
    for k in string.indices:
        lines += taps(string, k) + [instance(string, k)]
    return "\n".join(lines) + "\n"


def latch_levels(string, vdd):
    """Every latch resolved the way the input at the read threshold sends it: the StrongARM outputs, then the
    SR latch outputs."""
    strong, held = [], []
    for k in string.indices:
        high = k <= string.read
        strong += [f"v(xc{tag(k)}.lp)={0 if high else vdd}", f"v(xc{tag(k)}.ln)={vdd if high else 0}"]
        held += [f"v(q{tag(k)})={vdd if high else 0}", f"v(qb{tag(k)})={0 if high else vdd}"]
    return strong, held


def latch_nodesets(string, vdd):
    """Every latch hinted resolved, so the operating point is not the metastable one of a balanced latch."""
    strong, held = latch_levels(string, vdd)
    return ".nodeset " + " ".join(strong + held) + "\n"


def latch_states(string, vdd):
    """The StrongARM outputs hinted, and the SR latches held in their states while the operating point of a
    transient is found.

    On ihp-sg13g2 that operating point falls back to gmin stepping, which leaves SR latches of a string at their
    balanced point in spite of the nodesets. Such a latch then regenerates by itself during a decision, faster
    than the step that the truncation error allows, and stops the deck with a collapsed time step (comparator
    notes, Closure study, Time-step stops). An .ic without uic is released at the first time point.
    """
    strong, held = latch_levels(string, vdd)
    return ".nodeset " + " ".join(strong) + "\n.ic " + " ".join(held) + "\n"
