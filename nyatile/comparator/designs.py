from dataclasses import dataclass, replace

from ..cells.circuit import Circuit
from ..kits import get_kit
from .circuit import Bleed, Buffers, Builder, Design, Device, NandLatch, Resistor, StaticStage, StrongArm, bled


@dataclass(frozen=True)
class Candidate:
    number: int
    kit: str
    design: Design
    ibias: float           # A, into the reference diode, which has the size of the first tail
    vcm: float             # V
    dummies: int           # active dummy preamps per array end
    below: int             # neighbours under comparator 31 in the end string of the benches
    wiring: float = 5e-15  # F on each preamp output, an allowance for the drawn comparator
    termination: Resistor = None   # from each array end's outer output to vdda, in place of further dummies


def latch(kit, pair, nmos, pmos, tail_w=2.0):
    short = kit.min_device["nmos"][1]
    return StrongArm(pair, Device(tail_w, short), nmos, pmos, Device(0.5, short))


def hold(kit):
    short = kit.min_device["nmos"][1]
    return NandLatch(Device(0.5, short), Device(0.5, short))


# ONE AVERAGED STATIC STAGE, CHOSEN ON BOTH KITS

def sky130_single():
    kit = get_kit("sky130A")
    load = Resistor(0.35, 45.0)
    stage = StaticStage(Device(6.0, 1.0), Device(8.0, 2.0, 2), load, average=load)
    design = Design("cmp_static1", (stage,), latch(kit, Device(4.0, 0.5), Device(8.0, 0.5), Device(4.0, 0.5)), hold(kit))
    return Candidate(1, kit.name, design, ibias=7.5e-6, vcm=1.17, dummies=3, below=5)


def ihp_single():
    kit = get_kit("ihp-sg13g2")
    load = Resistor(0.5, 43.0)
    stage = StaticStage(Device(12.0, 0.5), Device(16.0, 4.0, 2), load, average=load)
    # small latch pair, strong cross pair: the pair's gate charge at the edge sets the kick
    design = Design("cmp_static1", (stage,), latch(kit, Device(4.0, 0.5), Device(12.0, 0.5), Device(6.0, 0.5)), hold(kit))
    return Candidate(1, kit.name, design, ibias=7.5e-6, vcm=0.67, dummies=3, below=5)


# THE SKY130A STAGE WITH A STRONGARM RESIZED FOR ENERGY AND BUFFERED OUTPUTS

def sky130_buffered():
    """Input pair W 4 L 0.5, cross pairs W 1 L 0.3, a small tail, reset on the outputs only, two inverters of the
    narrowest width a side, and a resistive termination at each array end."""
    base = sky130_single()
    short = get_kit("sky130A").min_device["nmos"][1]
    # cross pairs at twice the shortest length: at the shortest they left the code-width bound at 0.127 LSB
    cross = Device(1.0, 0.3)
    latch = StrongArm(Device(4.0, 0.5), Device(0.5, short), cross, cross, Device(0.5, short), reset_internal=False)
    narrow = get_kit("sky130A").min_device["nmos"][0]
    buffers = Buffers(Device(narrow, short), Device(narrow, short))
    design = replace(base.design, name="cmp_buffered", latch=latch, buffers=buffers)

    # one dummy an end and four load resistors in series to vdda in place of two more dummies an end
    end = Resistor(base.design.stages[0].load.w, base.design.stages[0].load.l, 4)
    return replace(base, number=3, design=design, dummies=1, termination=end)


# THE IHP-SG13G2 ATTEMPTS OF THE COMPARATOR CLOSURE: A STRONGARM SIZED FOR ENERGY PER UNIT OF OFFSET, THEN A BLEED

def ihp_latch(kit):
    """Input pair W 8 L 0.5, a tail of W 0.5 L 1 that limits the current, cross-coupled NMOS of W 3 L 0.3 and
    PMOS of W 1 L 0.3, reset on the outputs only."""
    short = kit.min_device["nmos"][1]
    return StrongArm(Device(8.0, 0.5), Device(0.5, 1.0), Device(3.0, 0.3), Device(1.0, 0.3), Device(0.5, short),
                     reset_internal=False)


def ihp_buffered():
    """The preamp study's stage with the StrongARM of ihp_latch, two inverters of the narrowest width a side, one
    dummy an end and a termination of four load resistors in series at each end."""
    base = ihp_single()
    kit = get_kit("ihp-sg13g2")
    narrow, short = kit.min_device["nmos"]
    design = replace(base.design, name="cmp_buffered", latch=ihp_latch(kit),
                     buffers=Buffers(Device(narrow, short), Device(narrow, short)))
    end = Resistor(base.design.stages[0].load.w, base.design.stages[0].load.l, 4)
    return replace(base, number=2, design=design, dummies=1, termination=end)


def ihp_bleed():
    """A stage with 20% more tail current, a load sized for the bandwidth rule with a PMOS bleed that keeps the
    drop within the headroom rule, averaging resistors of half the load, and a StrongARM whose input pair is
    about as large as the rest of the output capacitance."""
    base = ihp_buffered()
    kit = get_kit("ihp-sg13g2")
    stage = base.design.stages[0]
    load = Resistor(0.5, 51.0)
    # the reference's NMOS mirror draws about half a bleed's current into a PMOS diode of half its width
    bleed = Bleed(Device(12.0, 0.5), Device(6.5, 4.0), Device(6.0, 0.5))
    stage = replace(stage, load=load, average=Resistor(0.5, 24.0), bleed=bleed)
    short = kit.min_device["nmos"][1]
    latch = StrongArm(Device(6.0, 0.5), Device(0.5, 1.0), Device(4.0, 0.3), Device(1.0, 0.3), Device(0.5, short),
                      reset_internal=False)
    design = replace(base.design, name="cmp_bleed", stages=(stage,), latch=latch)
    return replace(base, number=3, design=design, ibias=9e-6, termination=Resistor(load.w, load.l, 4))


def ihp_trimmed():
    """ihp_bleed at 8.5 uA a tail, which leaves room under the power row at 120% ibias, and at an input common
    mode of 0.68 V, which gives the tails at ss_cold the margin that the pairs at ff_hot can spare."""
    return replace(ihp_bleed(), number=4, ibias=8.5e-6, vcm=0.68)


def ihp_ends():
    """ihp_trimmed with two dummies an end and a termination of one resistor of W 0.5 L 47, for the end pull of
    an averaging network of R_avg / R_load about 0.47."""
    return replace(ihp_trimmed(), number=5, dummies=2, termination=Resistor(0.5, 47.0))


DESIGNS = {"sky130A": sky130_buffered, "ihp-sg13g2": ihp_trimmed}


def chosen(kit_name):
    """The comparator design chosen on a kit by the closure study."""
    try:
        return DESIGNS[kit_name]()
    except KeyError:
        raise KeyError(f"no comparator design on kit {kit_name!r}") from None


def bias_reference(kit, design, name=None):
    """The diode-connected NMOS that sets the tail gate line, of the first tail's size, and where the first stage
    has a bleed, the NMOS mirror and PMOS diode that set the pbias line from it."""
    tail = design.stages[0].tail
    bleed = next((stage.bleed for stage in design.stages if getattr(stage, "bleed", None)), None)
    circuit = Circuit(name or f"{design.name}_bias", kit, reference_ports(design))
    for finger in range(1, tail.fingers + 1):
        circuit.add(f"XB{finger}", "nmos", {"d": "bias", "g": "bias", "s": "vss", "b": "vss"}, w=tail.w, l=tail.l)
    if bleed:
        Builder(circuit).mos("XM", "nmos", bleed.mirror, "pbias", "bias", "vss")
        Builder(circuit).mos("XP", "pmos", bleed.diode, "pbias", "pbias", "vdda")
    return circuit.check()


def reference_ports(design):
    """The bias reference's ports: the pbias line and a supply only where a stage has a bleed."""
    return ["bias", "pbias", "vdda", "vss"] if bled(design) else ["bias", "vss"]


def reference_instance(design, supply="vdda_ref"):
    """The bias reference in a bench, its pbias branch drawn from its own supply node so that a bench can read
    that current."""
    pins = {"bias": "bias", "pbias": "pbias", "vdda": supply, "vss": "0"}
    return f"xbias {' '.join(pins[port] for port in reference_ports(design))} {design.name}_bias"


RECORDED = {cls.__name__: cls for cls in (Bleed, Buffers, Design, Device, NandLatch, Resistor, StaticStage, StrongArm)}


def read_design(text):
    """The design that a record's design string names; a string written before a field with a default was
    added reads as the same design. Anything but these classes and plain values is refused."""
    try:
        design = eval(text, {"__builtins__": {}}, dict(RECORDED))   # names of the circuit classes only
    except Exception as error:
        raise ValueError(f"the design string {text[:60]!r} does not read as a design: {error}") from None
    if not isinstance(design, Design):
        raise ValueError(f"the design string {text[:60]!r} does not name a Design")
    return design
