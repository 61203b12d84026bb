from dataclasses import dataclass, field

from ..cells.spice import subcircuit
from ..kits import get_kit
from .candidates import bias_reference
from .circuit import comparator

LSB = 0.025
TAP = 0.0125
NYQUIST = 47.66e6
CLOCK = "pulse(0 {vdd} 0.5n 50p 50p 4.95n 10n)"
EDGE = 0.5e-9               # s, the operating point is already the reset state

# operating-point names of the two device models
MODEL = {
    "sky130A": {"prefix": "m", "inner": "msky130_fd_pr__nfet_01v8", "id": "id", "vdsat": "vdsat",
                "junction": ("capbd",), "cgd": ("cgdo",), "gate": ("cgg", "cgso", "cgdo", "cgbo")},
    "ihp-sg13g2": {"prefix": "n", "inner": "nsg13_lv_nmos", "id": "ids", "vdsat": "vdss",
                   "junction": ("cjd",), "cgd": ("cgdol",), "gate": ("cgg", "cgsol", "cgdol")},
}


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
    fault: str = ""                    # a device of the read comparator at half width, e.g. "S1A"
    shifts: dict = field(default_factory=dict)   # comparator -> extra volts on its rp tap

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
        node = f"p{stage}{side}"
        return f"{node}_{tag(k)}" if self.averaged(stage) else f"xc{tag(k)}.{node}"

    def averaged(self, stage):
        return getattr(self.design.stages[stage - 1], "average", None) is not None

    def device(self, name, k=None):
        """The model instance of a comparator device, as ngspice names it."""
        names = MODEL[self.kit.name]
        return f"@{names['prefix']}.xc{tag(self.read if k is None else k)}.x{name.lower()}.{names['inner']}"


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

def faulty(kit, design, device):
    """The comparator with every finger of one input device at half width, its junctions with it."""
    circuit = comparator(kit, design)
    circuit.name = f"{design.name}_fault"
    fingers = [item for item in circuit.devices if item.name.rstrip("0123456789") == device]
    if not fingers:
        raise ValueError(f"{design.name} has no device {device}")
    for item in fingers:
        item.params = half_width(item.params, kit.grid)
    return circuit


def half_width(params, grid):
    width = round(params["w"] / 2 / grid) * grid
    changed = dict(params, w=width)
    if "ad" in params:
        length = params["ad"] / params["w"]
        changed.update(ad=width * length, pd=2 * (width + length))
        changed.update({"as": changed["ad"], "ps": changed["pd"]})
    return changed


def instance(string, k):
    design = string.design
    name = design.name + ("_fault" if string.fault and k == string.read else "")
    words = ["vinp", "vinn", f"rp{tag(k)}", f"rn{tag(k)}", "clk", "bias", f"q{tag(k)}", f"qb{tag(k)}", "vdda", "0"]
    for index, stage in enumerate(design.stages, 1):
        if getattr(stage, "average", None) is None:
            continue
        after = k + 1 if k < string.last else k
        words += [f"p{index}p_{tag(k)}", f"p{index}n_{tag(k)}", f"p{index}p_{tag(after)}", f"p{index}n_{tag(after)}"]
    return f"xc{tag(k)} {' '.join(words)} {name}"


def taps(string, k):
    shift = string.shifts.get(k, 0.0)
    return [f"vrp{tag(k)} rp{tag(k)} 0 {{vcm - 0.2 + {k * TAP:.6g} + {shift:.6g}}}",
            f"vrn{tag(k)} rn{tag(k)} 0 {{vcm + 0.2 - {k * TAP:.6g}}}"]


def netlist(string, clock="0", ibias_scale=1.0, vin=None, ac=False):
    """Subcircuits, sources and instances of a string; vin and vcm are parameters of the deck."""
    kit, candidate = string.kit, string.candidate
    cells = [comparator(kit, candidate.design)]
    if string.fault:
        cells.append(faulty(kit, candidate.design, string.fault))
    reference = bias_reference(kit, candidate.design)
    vin = threshold(string.read) if vin is None else vin
    drive = (" ac 0.5", " ac 0.5 180") if ac else ("", "")
    lines = [subcircuit(cell) for cell in cells] + [subcircuit(reference)]
    lines += [f".param vcm={candidate.vcm} vin={vin:.9g} ibias={candidate.ibias * ibias_scale:.6g}",
              "vdd vdda 0 {vdd}", "ib vdda bias {ibias}", f"xbias bias 0 {reference.name}",
              f"vip sp 0 dc {{vcm + vin/2}}{drive[0]}", "rip sp vinp 50",
              f"vim sn 0 dc {{vcm - vin/2}}{drive[1]}", "rim sn vinn 50",
              f"vclk clk 0 {clock.format(vdd='{vdd}')}"]
    for k in string.indices:
        lines += taps(string, k) + [instance(string, k)]
    return "\n".join(lines) + "\n"


def latch_nodesets(string, vdd):
    """Every latch resolved the way the input at the read threshold sends it, so the operating point is not
    the metastable one of a balanced latch."""
    lines = []
    for k in string.indices:
        high = k <= string.read
        levels = {"lp": 0 if high else vdd, "ln": vdd if high else 0}
        lines += [f"v(xc{tag(k)}.{node})={level}" for node, level in levels.items()]
        lines += [f"v(q{tag(k)})={vdd if high else 0}", f"v(qb{tag(k)})={0 if high else vdd}"]
    return ".nodeset " + " ".join(lines) + "\n"


# OPERATING POINT AND GAIN

def probed(string):
    """Devices of the read comparator whose operating point is printed, by short name."""
    devices = {}
    for index, stage in enumerate(string.design.stages, 1):
        fingers = stage.tail.fingers
        for side in "ABCD":
            devices[f"s{index}{side.lower()}"] = f"S{index}{side}1"
        devices[f"s{index}ta"] = f"S{index}T1"
        devices[f"s{index}tb"] = f"S{index}T{fingers + 1}"
    devices["li"] = "LI1"
    return devices


def probe_lines(string):
    names = MODEL[string.kit.name]
    wanted = ("vds", "vgs", names["id"], names["vdsat"], "gm", "cgd") + names["junction"] + names["cgd"]
    wanted += tuple(key for key in names["gate"] if key not in names["cgd"])
    lines = []
    for short, device in probed(string).items():
        keys = names["gate"] if short == "li" else wanted
        lines += [f"let {short}_{key} = {string.device(device)}[{key}]" for key in keys]
    return lines


def resistor_probes(string, vdd):
    """Each stage's load and averaging resistor alone, driven at one end, to read the capacitance there."""
    from ..cells.circuit import Circuit
    from .circuit import Builder

    kit, lines, names = string.kit, [], []
    for index, stage in enumerate(string.design.stages, 1):
        for part, resistor in (("load", stage.load), ("average", getattr(stage, "average", None))):
            if resistor is None:
                continue
            circuit = Circuit(f"probe_{part}{index}", kit, ["p", "n", "vss"])
            Builder(circuit).resistor("R", resistor, "p", "n")
            lines += [subcircuit(circuit.check()), f"xr{part}{index} vdda r{part}{index} 0 {circuit.name}",
                      f"vr{part}{index} r{part}{index} 0 dc {vdd - 0.4:.4g} ac 1"]
            names.append(f"{part}{index}")
    return lines, names


def characterise(string, vdd, ibias_scale=1.0):
    """Operating point with the clock held high, then the gain at DC and at 47.66 MHz."""
    stages = len(string.design.stages)
    out = f"v({string.output(string.read, 'p')}) - v({string.output(string.read, 'n')})"
    probes, resistors = resistor_probes(string, vdd)
    body = netlist(string, clock="{vdd}", ibias_scale=ibias_scale, ac=True) + "\n".join(probes) + "\n"
    body += latch_nodesets(string, vdd)
    outputs = [f"let out{index}{side} = v({string.output(string.read, side, index)})"
               for index in range(1, stages + 1) for side in "pn"]
    control = ["op", "let supply = -i(vdd)", *outputs, *probe_lines(string)]
    control += [f"print {line.split()[1]}" for line in control if line.startswith("let ")]
    control += ["ac lin 1 1k 1k", f"let gain_dc = mag({out})", "print gain_dc",
                f"ac lin 1 {NYQUIST:.6g} {NYQUIST:.6g}", f"let gain_nyquist = mag({out})", "print gain_nyquist"]
    control += [f"let c_{name} = abs(imag(i(vr{name}))) / (2 * pi * {NYQUIST:.6g})" for name in resistors]
    control += [f"print c_{name}" for name in resistors]
    return body + ".control\n" + "\n".join(control) + "\n.endc\n"

