from dataclasses import replace

from ...circuit import Device, Resistor, StaticStage
from ...designs import ihp_single, sky130_single


# CANDIDATE 2, AVERAGED STAGE AND A SECOND STATIC STAGE

def sky130_two_stage():
    first = sky130_single()
    second = StaticStage(Device(3.0, 0.5), Device(8.0, 2.0, 2), Resistor(0.35, 45.0))
    design = replace(first.design, name="cmp_static2", stages=first.design.stages + (second,))
    return replace(first, number=2, design=design)


def ihp_two_stage():
    first = ihp_single()
    second = StaticStage(Device(4.0, 0.5), Device(8.0, 2.0, 2), Resistor(0.5, 43.0))
    design = replace(first.design, name="cmp_static2", stages=first.design.stages + (second,))
    return replace(first, number=2, design=design)


CANDIDATES = {("sky130A", 1): sky130_single, ("ihp-sg13g2", 1): ihp_single,
              ("sky130A", 2): sky130_two_stage, ("ihp-sg13g2", 2): ihp_two_stage}


def candidate(kit_name, number):
    """Candidate 1 is the preamp study's choice: the chosen design on ihp-sg13g2, the closure study's base on sky130A."""
    try:
        return CANDIDATES[kit_name, number]()
    except KeyError:
        raise KeyError(f"no candidate {number} on kit {kit_name!r}") from None
