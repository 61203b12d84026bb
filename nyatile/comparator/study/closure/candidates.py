"""The designs that the closure study runs, by kit and name."""
from ...designs import ihp_bleed, ihp_buffered, ihp_ends, ihp_single, ihp_trimmed, sky130_buffered, sky130_single

CANDIDATES = {("sky130A", "baseline"): sky130_single, ("ihp-sg13g2", "baseline"): ihp_single,
              ("sky130A", "buffered"): sky130_buffered, ("ihp-sg13g2", "buffered"): ihp_buffered,
              ("ihp-sg13g2", "bleed"): ihp_bleed, ("ihp-sg13g2", "trimmed"): ihp_trimmed,
              ("ihp-sg13g2", "ends"): ihp_ends}


def candidate(kit_name, name):
    """baseline is the design that the preamp study chose; the others are the closure's attempts."""
    try:
        return CANDIDATES[kit_name, name]()
    except KeyError:
        raise KeyError(f"no design {name!r} on kit {kit_name!r}") from None
