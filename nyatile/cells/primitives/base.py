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


def check_finite(parameter, value):
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value) or value <= 0:
        refuse(parameter, value, "a size is a finite number of um above zero")


def check_size(kit, kind, w, l):
    check_finite("w", w)
    check_finite("l", l)
    w_min, l_min = kit.min_device[kind]
    for parameter, value, least, what in (("w", w, w_min, "width"), ("l", l, l_min, "length")):
        if value < least - 1e-9:
            refuse(parameter, value, f"the least {kind} {what} on {kit.name} is {least} um")
        if nm(value) % nm(kit.grid):
            refuse(parameter, value, f"sizes on {kit.name} lie on its {kit.grid} um grid")


def check_res_width(kit, w):
    """Where the kit has a resistor model for each width, only those widths are drawn."""
    widths = sorted(kit.resistor_widths)
    if widths and nm(w) not in {nm(width) for width in widths}:
        refuse("w", w, f"the resistor widths of {kit.name} are {', '.join(f'{width:g}' for width in widths)} um")


def check_count(parameter, value, least, even=False):
    if isinstance(value, bool) or not isinstance(value, Integral) or value < least or (even and value % 2):
        refuse(parameter, value, f"{parameter} is {'an even' if even else 'a whole'} number of at least {least}")


def check_tie(tie, allowed=TIES):
    if tie not in allowed:
        refuse("tie", tie, "the array is tied by " + " or ".join(repr(name) for name in allowed))


def check_name(name):
    if name is not None and not (isinstance(name, str) and CELL_NAME.match(name)):
        refuse("name", name, "a cell name begins with a letter and holds only letters, digits and underscores")


def check_transistor(kit, kind, w, l, tie, name):
    """The checks that every transistor primitive makes before its counts."""
    check_kit(kit)
    check_kind(kit, kind)
    check_size(kit, kind, w, l)
    check_tie(tie)
    check_name(name)
