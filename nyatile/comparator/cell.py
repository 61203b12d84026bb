from ..cells.circuit import Circuit
from .circuit import Builder, comparator
from .designs import bias_reference, chosen

COMPARATOR = "comparator"
REFERENCE = "bias_reference"
TERMINATION = "end_termination"
PROBED = ("lp", "ln", "p1p", "p1n")     # inner nets that the benches read, to be labelled in the layout


def comparator_cell(kit):
    """The comparator chosen on the kit, as the cell that the benches and the array instance."""
    return comparator(kit, chosen(kit.name).design, name=COMPARATOR)


def reference_cell(kit):
    """The one diode on the bias line, and the pbias branch where the stage has a bleed, for the tail tile."""
    return bias_reference(kit, chosen(kit.name).design, name=REFERENCE)


def termination_cell(kit):
    """The resistor from an outer half averaging resistor of an end dummy to vdda."""
    candidate = chosen(kit.name)
    circuit = Circuit(TERMINATION, kit, ["p", "n", "vss"])
    Builder(circuit).resistor("R", candidate.termination, "p", "n")
    return circuit.check()


def cells(kit):
    """The comparator family's cells written from their circuits, not yet drawn."""
    return [comparator_cell(kit), reference_cell(kit), termination_cell(kit)]
