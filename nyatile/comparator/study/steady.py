from ...cells.circuit import Circuit
from ...cells.spice import subcircuit
from ..circuit import Builder, bled
from .string import NYQUIST, netlist, tag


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


def latch_states(string, vdd):
    """The StrongARM outputs hinted as latch_nodesets does, and the SR latches held in the same states while
    the operating point of a transient is found.

    On ihp-sg13g2 that operating point falls back to gmin stepping, which left several SR latches of a string
    at their balanced point in spite of the nodesets. Such a latch regenerates by itself during the decision,
    faster than the step that the truncation error allows it, and stopped decks with a collapsed time step
    (comparator notes, Closure study, Time-step stops). An .ic without uic is released at the first time point.
    """
    hints, held = [], []
    for k in string.indices:
        high = k <= string.read
        hints += [f"v(xc{tag(k)}.lp)={0 if high else vdd}", f"v(xc{tag(k)}.ln)={vdd if high else 0}"]
        held += [f"v(q{tag(k)})={vdd if high else 0}", f"v(qb{tag(k)})={0 if high else vdd}"]
    return ".nodeset " + " ".join(hints) + "\n.ic " + " ".join(held) + "\n"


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
    names = string.kit.operating_point
    wanted = ("vds", "vgs", names["id"], names["vdsat"], "gm", "cgd") + names["junction"] + names["cgd"]
    wanted += tuple(key for key in names["gate"] if key not in names["cgd"])
    lines = []
    for short, device in probed(string).items():
        keys = names["gate"] if short == "li" else wanted
        lines += [f"let {short}_{key} = {string.device(device)}[{key}]" for key in keys]
    for short, device in bleeds(string).items():
        lines += [f"let {short}_{key} = {string.device(device, kind='pmos')}[{key}]" for key in wanted]
    if bled(string.design):
        lines.append(f"let ref_mirror_id = {string.reference('XM1')}[{names['id']}]")
    return lines


def bleeds(string):
    """The bleed devices of the read comparator, by short name, where its stages have them."""
    return {f"s{index}p": f"S{index}P1" for index, stage in enumerate(string.design.stages, 1)
            if getattr(stage, "bleed", None)}


def resistor_probes(string, vdd):
    """Each stage's load and averaging resistor alone, driven at one end, to read the capacitance there."""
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

