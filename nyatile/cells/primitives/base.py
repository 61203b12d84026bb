import math
import re
from dataclasses import dataclass
from numbers import Integral, Real

from ...kits import Kit
from ..circuit import Circuit, CircuitError
from ..layout import Canvas, nm

TRANSISTORS = ("nmos", "pmos")
TIES = ("strip", "ring")
CELL_NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*\Z")

# UPPER BOUNDS
LARGEST_SIZE = {                # w and l in um
    "nmos": (100.0, 20.0),      # comparator devices reach 16 um a finger and 4 um long
    "pmos": (100.0, 20.0),
    "res": (20.0, 100.0),       # preamp loads reach 45 um long and the sky130A ladder unit 5.73 um wide
}
MOST_FINGERS = 256              # a row, dummies aside, above the 238 fingers of 0.42 um in 100 um of gate
MOST_PAIR_UNITS = 32            # 64 fingers a device, twice a 16 um input device in fingers of 0.5 um
MOST_RATIO_STEP = 64            # either side of a mirror ratio, twice the 1:32 that the converter may need
MOST_SEGMENTS = 128             # both ladder strings, 32 segments and five dummy taps an end each, need 84
MOST_DUMMIES = 8                # a side, where the library draws at most two


@dataclass
class Primitive:
    circuit: Circuit
    draw: object

    @property
    def name(self):
        return self.circuit.name

    def layout(self):
        canvas = Canvas(self.circuit.kit, self.circuit.name)
        self.draw(canvas, self.circuit)
        return canvas


def refuse(parameter, value, allowed):
    raise CircuitError(f"{parameter} = {value!r} is refused: {allowed}")


# PARAMETER CHECKS

def check_kit(kit):
    if not isinstance(kit, Kit):
        refuse("kit", kit, "pass a kit description from nyatile.kits.get_kit")


def check_kind(kit, kind):
    kinds = [name for name in TRANSISTORS if name in kit.devices]
    if kind not in kinds:
        refuse("kind", kind, f"the transistor kinds of {kit.name} are {', '.join(kinds)}")


def whole(value):
    """Any integer type counts, numpy's among them, but neither bool nor a float such as 2.0."""
    return isinstance(value, Integral) and not isinstance(value, bool)


def check_finite(parameter, value):
    """The size as a float, taken once here, so a Fraction or numpy number is written like any other."""
    allowed = "a size is a finite number of um above zero"
    if isinstance(value, bool) or not isinstance(value, Real):
        refuse(parameter, value, allowed)
    try:
        size = float(value)
    except OverflowError:
        refuse(parameter, value, allowed)
    if not math.isfinite(size) or size <= 0:
        refuse(parameter, value, allowed)
    return size


def check_size(kit, kind, w, l):
    """w and l as floats, each within its range and on the kit grid."""
    w = check_finite("w", w)
    l = check_finite("l", l)
    least_w, least_l = kit.min_device[kind]
    most_w, most_l = LARGEST_SIZE[kind]
    for parameter, value, least, most, what in (("w", w, least_w, most_w, "width"),
                                                ("l", l, least_l, most_l, "length")):
        # The upper bound goes before the grid, whose nanometre arithmetic overflows on a huge size.
        if value > most + 1e-9:
            refuse(parameter, value, f"the {kind} {what} on {kit.name} runs from {least} to {most:g} um")
        if value < least - 1e-9:
            refuse(parameter, value, f"the least {kind} {what} on {kit.name} is {least} um")
        if nm(value) % nm(kit.grid):
            refuse(parameter, value, f"sizes on {kit.name} lie on its {kit.grid} um grid")
    return w, l


def check_res_width(kit, w):
    """Where the kit has a resistor model for each width, only those widths are drawn."""
    widths = sorted(kit.resistor_widths)
    if widths and nm(w) not in {nm(width) for width in widths}:
        refuse("w", w, f"the resistor widths of {kit.name} are {', '.join(f'{width:g}' for width in widths)} um")


def check_count(parameter, value, least, most, even=False):
    """The count as an int, refused unless it is a whole number from least to most."""
    if not whole(value) or not least <= value <= most or (even and value % 2):
        number = "an even" if even else "a whole"
        refuse(parameter, value, f"{parameter} is {number} number of at least {least} and at most {most}")
    return int(value)


def check_tie(tie, allowed=TIES):
    if tie not in allowed:
        refuse("tie", tie, "the array is tied by " + " or ".join(repr(name) for name in allowed))


def check_name(name):
    if name is not None and not (isinstance(name, str) and CELL_NAME.match(name)):
        refuse("name", name, "a cell name begins with a letter and holds only letters, digits and underscores")


def check_transistor(kit, kind, w, l, tie, name):
    """The checks that every transistor primitive makes before its counts; returns w and l as floats."""
    check_kit(kit)
    check_kind(kit, kind)
    w, l = check_size(kit, kind, w, l)
    check_tie(tie)
    check_name(name)
    return w, l
