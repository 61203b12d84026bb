from ..circuit import Circuit
from ..layout import nm
from .base import MOST_DUMMIES, MOST_FINGERS, MOST_RATIO_STEP, Primitive, check_count, check_transistor, refuse, whole
from .mos_row import draw_row_cell, finger_row


def mirror_order(reference, output):
    """Reference units spread through the output units, mirror-symmetric wherever the counts allow."""
    total = reference + output
    evenly = [int((index + 0.5) * total / reference) for index in range(reference)]

    # an odd reference count has no middle unit to take when the total is even
    if reference % 2 and total % 2 == 0:
        places = set(evenly)
    else:
        places = {place for index in range((reference + 1) // 2)
                  for place in (evenly[index], total - 1 - evenly[index])}
    return "".join("R" if index in places else "O" for index in range(total))


def mirror(kit, kind="nmos", w=1.0, l=1.0, ratio=(1, 2), units=1, dummies=1, tie="ring", name=None):
    """A diode-connected reference and an output at ratio, interdigitated; units are two fingers each."""
    w, l = check_transistor(kit, kind, w, l, tie, name)
    units = check_count("units", units, 1, MOST_FINGERS // 4)
    dummies = check_count("dummies", dummies, 0, MOST_DUMMIES)
    ratio = check_ratio(ratio)
    check_row(ratio, units)
    reference, output = ratio[0] * units, ratio[1] * units
    name = name or f"mirror_{kind}_w{nm(w)}_l{nm(l)}_r{ratio[0]}to{ratio[1]}"
    circuit = Circuit(name, kit, ["ref", "out", "s", "b"])
    regions, gates = ["s"], []
    for side in mirror_order(reference, output):
        regions += ["ref" if side == "R" else "out", "s"]
        gates += ["ref", "ref"]
    finger_row(circuit, kind, w, l, regions, gates, dummies, "b",
               lambda gate, drain: "MR" if drain == "ref" else "MO")
    plan = {"top": ["ref", "out"], "bottom": ["s"], "top_gate": "ref", "bottom_gate": None, "end_dummies": dummies}
    return Primitive(circuit.check(), lambda canvas, circ: draw_row_cell(canvas, circ, kind, plan, tie))


def check_ratio(ratio):
    """The ratio as a tuple of two ints."""
    allowed = (f"the ratio is two whole numbers of at least 1 and at most {MOST_RATIO_STEP}, "
               "reference to output, such as (1, 2)")
    if not isinstance(ratio, (tuple, list)) or len(ratio) != 2:
        refuse("ratio", ratio, allowed)
    if not all(whole(part) and 1 <= part <= MOST_RATIO_STEP for part in ratio):
        refuse("ratio", ratio, allowed)
    return int(ratio[0]), int(ratio[1])


def check_row(ratio, units):
    """A unit is two fingers, and the reference and output units share one row."""
    most = MOST_FINGERS // (2 * sum(ratio))
    if units > most:
        refuse("units", units, f"a mirror row holds at most {MOST_FINGERS} fingers, "
                               f"so with ratio {ratio} units is at most {most}")
