from ..circuit import Circuit
from ..layout import nm
from .base import Primitive, check_count, check_transistor, refuse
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
    check_transistor(kit, kind, w, l, tie, name)
    check_count("units", units, 1)
    check_count("dummies", dummies, 0)
    check_ratio(ratio)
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
    allowed = "the ratio is two whole numbers of at least 1, reference to output, such as (1, 2)"
    if not isinstance(ratio, (tuple, list)) or len(ratio) != 2:
        refuse("ratio", ratio, allowed)
    for part in ratio:
        if isinstance(part, bool) or not isinstance(part, int) or part < 1:
            refuse("ratio", ratio, allowed)
