from dataclasses import dataclass, field

from ..cells.circuit import Circuit, CircuitError

SUPPLY = {"nmos": "vss", "pmos": "vdda", "res": "vss"}


@dataclass(frozen=True)
class Device:
    w: float               # um per finger
    l: float               # um
    fingers: int = 1       # repeated instances, never m=


@dataclass(frozen=True)
class Resistor:
    w: float
    l: float               # um per segment
    segments: int = 1      # in series


@dataclass(frozen=True)
class Bleed:
    """PMOS current sources from vdda to both outputs of a stage, which carry part of the pair current past the
    load, so that a longer load gives more gain at the same drop. Their gates hang on the pbias line, which a
    PMOS diode in the bias reference sets from an NMOS mirror of the tail reference."""
    source: Device         # on each output
    mirror: Device         # NMOS on the bias line, its drain on pbias
    diode: Device          # PMOS, gate and drain on pbias


@dataclass(frozen=True)
class StaticStage:
    """A cross-paired stage whose two pairs share resistive loads, its tails mirrored from the bias line."""
    pair: Device
    tail: Device
    load: object           # Resistor, or Device for a PMOS held in triode
    average: Resistor = None   # to the neighbour's outputs
    bleed: Bleed = None        # PMOS current sources beside the loads
    biased = True              # its tails hang on the bias line

    def draw(self, builder, index, inputs, outputs):
        static_stage(builder, self, index, inputs, outputs)


@dataclass(frozen=True)
class StrongArm:
    pair: Device
    tail: Device
    nmos: Device           # cross-coupled
    pmos: Device
    reset: Device
    reset_internal: bool = True    # reset devices on the internal nodes as well as on the outputs


@dataclass(frozen=True)
class Buffers:
    """Inverters on each StrongARM output ahead of the NAND latch, so that both outputs carry the same load
    whichever state the NAND latch holds."""
    nmos: Device
    pmos: Device
    count: int = 2             # a side, even, so that the polarity is kept


@dataclass(frozen=True)
class NandLatch:
    nmos: Device
    pmos: Device


@dataclass(frozen=True)
class Design:
    name: str
    stages: tuple          # preamp stages, first at the inputs
    latch: StrongArm
    hold: NandLatch
    extra_ports: tuple = field(default=())
    buffers: Buffers = None


# DEVICE HELPERS

class Builder:
    def __init__(self, circuit):
        self.circuit = circuit
        self.count = {}
        self.rail = "vdda"     # the supply net of the part being drawn

    def name(self, stem):
        self.count[stem] = self.count.get(stem, 0) + 1
        return f"{stem}{self.count[stem]}"

    def mos(self, stem, kind, device, d, g, s):
        junctions = {}
        length = self.circuit.kit.junction_length
        if length:
            area, perimeter = device.w * length, 2 * (device.w + length)
            junctions = {"ad": area, "as": area, "pd": perimeter, "ps": perimeter}
        d, s = (self.rail if net == "vdda" else net for net in (d, s))
        body = self.rail if kind == "pmos" else SUPPLY[kind]
        for _ in range(device.fingers):
            nets = {"d": d, "g": g, "s": s, "b": body}
            self.circuit.add(self.name(stem), kind, nets, w=device.w, l=device.l, **junctions)

    def resistor(self, stem, resistor, p, n):
        p, n = (self.rail if net == "vdda" else net for net in (p, n))
        nodes = [p] + [f"{stem.lower()}_{p}_{n}_{index}" for index in range(1, resistor.segments)] + [n]
        for first, second in zip(nodes, nodes[1:]):
            self.circuit.add(self.name(stem), "res", {"p": first, "n": second, "b": "vss"}, w=resistor.w, l=resistor.l)

    def load(self, stem, load, node):
        if isinstance(load, Resistor):
            self.resistor(stem, load, "vdda", node)
        else:
            self.mos(stem, "pmos", load, node, "vss", "vdda")


# STAGES

def static_stage(builder, stage, index, inputs, outputs):
    """Pair A compares inp with refp and pair B inn with refn; on collects vinp and refn, op collects refp and vinn."""
    inp, inn, refp, refn = inputs
    op, on = outputs
    tag = f"S{index}"
    builder.mos(f"{tag}A", "nmos", stage.pair, on, inp, f"ta{index}")
    builder.mos(f"{tag}B", "nmos", stage.pair, op, refp, f"ta{index}")
    builder.mos(f"{tag}C", "nmos", stage.pair, op, inn, f"tb{index}")
    builder.mos(f"{tag}D", "nmos", stage.pair, on, refn, f"tb{index}")
    builder.mos(f"{tag}T", "nmos", stage.tail, f"ta{index}", "bias", "vss")
    builder.mos(f"{tag}T", "nmos", stage.tail, f"tb{index}", "bias", "vss")
    builder.load(f"{tag}L", stage.load, op)
    builder.load(f"{tag}L", stage.load, on)
    if stage.bleed:
        builder.mos(f"{tag}P", "pmos", stage.bleed.source, op, "pbias", "vdda")
        builder.mos(f"{tag}P", "pmos", stage.bleed.source, on, "pbias", "vdda")
    if stage.average:
        # half toward each neighbour, so that upright and mirrored cells join the same way
        half = halved(stage.average, builder.circuit.kit.grid)
        for node in (op, on):
            builder.resistor(f"{tag}R", half, node, f"{node}_above")
            builder.resistor(f"{tag}R", half, node, f"{node}_below")


def halved(resistor, grid):
    """Half of a resistor: half its segments where they are even, else every segment at half length."""
    if resistor.segments % 2 == 0:
        return Resistor(resistor.w, resistor.l, resistor.segments // 2)
    return Resistor(resistor.w, round(resistor.l / 2 / grid) * grid, resistor.segments)


def strong_arm(builder, latch, inp, inn, outp, outn):
    """NMOS inputs, evaluated while clk is high; outp falls when inp is the higher."""
    builder.mos("LT", "nmos", latch.tail, "lt", "clk", "vss")
    builder.mos("LI", "nmos", latch.pair, "lxp", inp, "lt")
    builder.mos("LI", "nmos", latch.pair, "lxn", inn, "lt")
    builder.mos("LN", "nmos", latch.nmos, outp, outn, "lxp")
    builder.mos("LN", "nmos", latch.nmos, outn, outp, "lxn")
    builder.mos("LP", "pmos", latch.pmos, outp, outn, "vdda")
    builder.mos("LP", "pmos", latch.pmos, outn, outp, "vdda")
    for node in (outp, outn) + (("lxp", "lxn") if latch.reset_internal else ()):
        builder.mos("LR", "pmos", latch.reset, node, "clk", "vdda")


def buffer_chain(builder, buffers, node):
    """Inverters in a row from a StrongARM output; returns the last output."""
    if buffers.count < 2 or buffers.count % 2:
        raise CircuitError(f"{buffers.count} inverters a side would not keep the polarity, or give no buffer")
    for index in range(1, buffers.count + 1):
        out = f"{node}_b{index}"
        builder.mos("BP", "pmos", buffers.pmos, out, node, "vdda")
        builder.mos("BN", "nmos", buffers.nmos, out, node, "vss")
        node = out
    return node


def nand(builder, hold, a, b, out):
    builder.mos("HP", "pmos", hold.pmos, out, a, "vdda")
    builder.mos("HP", "pmos", hold.pmos, out, b, "vdda")
    builder.mos("HN", "nmos", hold.nmos, out, a, f"{out}_mid")
    builder.mos("HN", "nmos", hold.nmos, f"{out}_mid", b, "vss")


# COMPARATOR

def ports(design):
    """The bias line is a port only where a stage draws from it."""
    names = ["vinp", "vinn", "rp", "rn", "clk", "bias", "q", "qb", "vdda", "vss"]
    if not any(getattr(stage, "biased", True) for stage in design.stages):
        names.remove("bias")
    averaged = [index for index, stage in enumerate(design.stages, 1) if getattr(stage, "average", None)]
    for index in averaged:
        names += [f"p{index}p_above", f"p{index}n_above", f"p{index}p_below", f"p{index}n_below"]
    if bled(design):
        names.append("pbias")
    return names + list(design.extra_ports)


def bled(design):
    """Whether a stage of the design has a bleed, and so the comparator a pbias port."""
    return any(getattr(stage, "bleed", None) for stage in getattr(design, "stages", ()))


RAILS = ("preamp", "latch", "buffers", "hold")


def comparator(kit, design, rails=False, name=None):
    """The comparator of a design as a circuit: preamp stages, StrongARM latch, buffers and NAND hold latch.

    q is high when vinp - vinn lies above rp - rn. Stage outputs are p1p and p1n, p2p and p2n, and so on; an
    averaged stage brings out the far ends of its half resistors toward comparator k + 1 (p1p_above, p1n_above)
    and toward comparator k - 1 (p1p_below, p1n_below).
    With rails, the preamp's loads, the latch, buffers and hold latch draw from ports vdda_preamp, vdda_latch,
    vdda_buffers and vdda_hold, so that a bench reads each part's supply current; the cell itself has one vdda.
    """
    if not design.stages:
        raise CircuitError(f"{design.name}: a comparator needs at least one preamp stage")
    names = ports(design)
    if rails:
        names = [name for name in names if name != "vdda"]
        names += [f"vdda_{part}" for part in RAILS if part != "buffers" or design.buffers]
    circuit = Circuit(name or design.name, kit, names)
    builder = Builder(circuit)
    rail = (lambda part: f"vdda_{part}") if rails else (lambda part: "vdda")
    builder.rail = rail("preamp")
    inputs = ("vinp", "vinn", "rp", "rn")
    for index, stage in enumerate(design.stages, 1):
        outputs = (f"p{index}p", f"p{index}n")
        if not hasattr(stage, "draw"):
            raise CircuitError(f"{design.name}: stage {index} is not a stage this generator draws")
        stage.draw(builder, index, inputs, outputs)

        # a later stage is a plain pair, its references the other output of the stage before
        inputs = (outputs[0], outputs[1], outputs[1], outputs[0])

    # the latch output that falls is the side whose input is higher
    last_p, last_n = inputs[0], inputs[1]
    builder.rail = rail("latch")
    strong_arm(builder, design.latch, last_p, last_n, "lp", "ln")
    held = ("lp", "ln")
    if design.buffers:
        builder.rail = rail("buffers")
        held = tuple(buffer_chain(builder, design.buffers, node) for node in held)
    builder.rail = rail("hold")
    nand(builder, design.hold, held[0], "qb", "q")
    nand(builder, design.hold, held[1], "q", "qb")
    return circuit.check()
