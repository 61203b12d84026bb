import math
from dataclasses import dataclass, replace

from ...circuit import Design, Device, NandLatch, Resistor, StaticStage, StrongArm
from ..mismatch.fit import load_fit, sigma_mv
from ..provenance import DATA
from .form import ClockedStage

LSB = 0.025
TAP_STEP = 0.0125
PERIOD = 10e-9
EDGE = 2e-9                 # first rising clock edge of the energy deck
COMPARATORS = 31
WORKERS = 2


class StudyError(ValueError):
    pass


# KITS AND CANDIDATES

@dataclass(frozen=True)
class Setting:
    vcm: float
    short: float            # um, kit minimum length
    narrow: float           # um, kit minimum width
    split_pair_mv: float    # the offset split's share of one pair
    other_mv: float         # the split's shares besides the pairs, loads and latch together
    budget_mw: float        # every preamp stage of the 31 comparators and the dummies
    static_mw: float        # the averaged static stage at 15 uA, 31 comparators
    dummies: int            # averaging at R_avg / R_load 0.5, both ends together


SETTINGS = {
    "sky130A": Setting(1.10, 0.15, 0.42, 1.5, math.hypot(0.8, 1.0), 0.85, 0.70, 10),
    "ihp-sg13g2": Setting(0.72, 0.13, 0.30, 1.4, math.hypot(0.8, 1.1), 0.70, 0.50, 10),
}


def setting(kit):
    try:
        return SETTINGS[kit.name]
    except KeyError:
        raise StudyError(f"no clocked study setting for kit {kit.name!r}") from None


def pair_offset_mv(kit, area, fit=None):
    """Offset of one pair of square devices of the given area each, from the kit's mismatch fit."""
    if not area > 0:
        raise StudyError(f"area {area!r} um2 gives no pair offset")
    side = math.sqrt(area)
    return sigma_mv(fit or load_fit(kit.name), side, side)


def split_side(kit):
    """The side of the square input device, on the grid, whose pair meets the offset split's share."""
    fit = load_fit(kit.name)
    side = 0.5
    while pair_offset_mv(kit, side * side, fit) > setting(kit).split_pair_mv:
        side = round(side + 0.005, 3)
    return side


def small(kit, width):
    return Device(width, setting(kit).short)


def latch(kit):
    return StrongArm(Device(2.0, 0.5), small(kit, 2.0), small(kit, 1.0), small(kit, 1.0), small(kit, 0.5))


def hold(kit):
    return NandLatch(small(kit, 0.5), small(kit, 0.5))


def clocked_stage(kit, side, tail=1.0, precharge=2.0):
    """Tail and precharge at the width that meets about 1 ns at tt; the precharge refills the pair sources."""
    narrow = setting(kit).narrow
    return ClockedStage(Device(side, side), small(kit, tail), small(kit, precharge), small(kit, narrow),
                        small(kit, 2 * narrow))


def integrating(kit, side=None):
    """Candidate 3: the clocked stage first, at the square input area of the offset split unless told."""
    side = side or split_side(kit)
    return Design("cmp_clocked", (clocked_stage(kit, side),), latch(kit), hold(kit))


STATIC_LOAD = {"sky130A": Resistor(0.35, 20.0, 3), "ihp-sg13g2": Resistor(0.5, 16.0, 3)}
SECOND_SIDE = {"sky130A": 1.75, "ihp-sg13g2": 3.0}


def averaged_then_clocked(kit):
    """Candidate 2b: a representative averaged static stage at 15 uA, then a small clocked stage."""
    load = STATIC_LOAD[kit.name]
    average = replace(load, l=load.l * load.segments / 2, segments=1)
    first = StaticStage(Device(7.5, 1.0, 2), Device(2.0, 2.0), load, average)
    second = clocked_stage(kit, SECOND_SIDE[kit.name], tail=0.5)
    return Design("cmp_static_clocked", (first, second), latch(kit), hold(kit))


CANDIDATES = {"integrating": integrating, "static_clocked": averaged_then_clocked}


def clocked_index(design):
    found = [index for index, stage in enumerate(design.stages, 1) if isinstance(stage, ClockedStage)]
    if not found:
        raise StudyError(f"{design.name} has no clocked stage")
    return found[0]


# REFERENCES

def threshold(k):
    return (k - 16) * LSB


def references(vcm, k):
    if not 1 <= k <= COMPARATORS:
        raise StudyError(f"comparator {k} is outside 1 to {COMPARATORS}")
    return vcm - 0.2 + k * TAP_STEP, vcm + 0.2 - k * TAP_STEP
