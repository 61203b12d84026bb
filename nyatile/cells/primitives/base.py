from dataclasses import dataclass

from ..circuit import Circuit, CircuitError
from ..layout import Canvas, nm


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


# SIZE CHECKS

def check_size(kit, kind, w, l):
    w_min, l_min = kit.min_device[kind]
    if w < w_min - 1e-9:
        raise CircuitError(f"{kind} width {w} um is below the kit minimum of {w_min} um on {kit.name}")
    if l < l_min - 1e-9:
        raise CircuitError(f"{kind} length {l} um is below the kit minimum of {l_min} um on {kit.name}")
    for value in (w, l):
        if nm(value) % nm(kit.grid):
            raise CircuitError(f"{kind} size {value} um is off the {kit.grid} um grid of {kit.name}")


def check_count(what, value, least, even=False):
    if value < least or int(value) != value:
        raise CircuitError(f"{what} must be a whole number of at least {least}, not {value}")
    if even and value % 2:
        raise CircuitError(f"{what} must be even, not {value}")
