from ..circuit import Circuit
from ..layout import nm
from .base import MOST_DUMMIES, MOST_FINGERS, Primitive, check_count, check_transistor
from .mos_row import draw_row_cell, finger_row


def mos_array(kit, kind="nmos", w=1.0, l=0.15, fingers=2, dummies=1, tie="strip", name=None):
    w, l = check_transistor(kit, kind, w, l, tie, name)
    fingers = check_count("fingers", fingers, 2, MOST_FINGERS, even=True)
    dummies = check_count("dummies", dummies, 0, MOST_DUMMIES)
    name = name or f"mos_{kind}_w{nm(w)}_l{nm(l)}_f{fingers}"
    circuit = Circuit(name, kit, ["d", "g", "s", "b"])
    regions = ["s" if index % 2 == 0 else "d" for index in range(fingers + 1)]
    finger_row(circuit, kind, w, l, regions, ["g"] * fingers, dummies, "b", lambda gate, drain: "M")
    plan = {"top": ["d"], "bottom": ["s"], "top_gate": "g", "bottom_gate": None, "end_dummies": dummies}
    return Primitive(circuit.check(), lambda canvas, circ: draw_row_cell(canvas, circ, kind, plan, tie))
