from ..circuit import Circuit
from ..layout import Canvas, nm
from .base import (MOST_DUMMIES, MOST_PAIR_UNITS, Primitive, check_count, check_tie, check_transistor, refuse,
                   whole)
from .mos_row import draw_mos_row, draw_row_cell, dummy_row, finger_row
from .rings import ring_around

ROW_LAYERS = ["diff", "poly", "li1", "met1", "met2", "npc", "nsdm", "psdm"]
ROW_GAP = 300


def cc_pair(kit, kind="nmos", w=1.0, l=0.5, units=2, dummies=1, rows=1, tie="ring", name=None):
    """Two devices of `units` units each (a unit is two fingers about a shared drain).

    One row is drawn ABBA. Two rows are drawn as a two-dimensional common centroid, the second row
    the complement of the first, with a dummy row above and below, so the dummies ring the array.
    """
    w, l = check_transistor(kit, kind, w, l, tie, name)
    units = check_count("units", units, 2, MOST_PAIR_UNITS, even=True)
    dummies = check_count("dummies", dummies, 0, MOST_DUMMIES)
    if not whole(rows) or rows not in (1, 2):
        refuse("rows", rows, "a pair is drawn in one or two rows, given as the whole number 1 or 2")
    rows = int(rows)
    if rows == 2:
        check_tie(tie, ("ring",))
    name = name or f"cc_{kind}_w{nm(w)}_l{nm(l)}_u{units}" + ("_2d" if rows == 2 else "")
    circuit = Circuit(name, kit, ["da", "db", "ga", "gb", "s", "b"])
    plan = {"top": ["da", "db"], "bottom": ["s"], "top_gate": "ga", "bottom_gate": "gb", "end_dummies": dummies}

    def unit_row(order, tag, counter):
        regions, gates = ["s"], []
        for side in order:
            net = side.lower()
            regions += [f"d{net}", "s"]
            gates += [f"g{net}", f"g{net}"]
        finger_row(circuit, kind, w, l, regions, gates, dummies, "b",
                   lambda gate, drain: "M" + gate[1:].upper(), tag, counter)

    if rows == 1:
        unit_row("ABBA" * (units // 2), "", {})
        return Primitive(circuit.check(), lambda canvas, circ: draw_row_cell(canvas, circ, kind, plan, tie))

    first = ("ABBA" * units)[:units]
    second = first.translate(str.maketrans("AB", "BA"))
    fingers = 2 * units + 2 * dummies
    counter = {}
    dummy_row(circuit, kind, w, l, fingers, "s", "b", "B")
    unit_row(first, "0", counter)
    unit_row(second, "1", counter)
    dummy_row(circuit, kind, w, l, fingers, "s", "b", "T")
    quiet = {"top": [], "bottom": ["s"], "top_gate": "s", "bottom_gate": None, "end_dummies": 0}
    plans = [quiet, plan, plan, quiet]
    return Primitive(circuit.check(),
                     lambda canvas, circ: draw_grid_cell(canvas, circ, kind, plans))


def draw_grid_cell(canvas, circuit, kind, plans):
    """Rows stacked bottom to top, their shared nets joined on met1 tracks at the right, in a ring."""
    placed = stack_rows(canvas, circuit, kind, plans)
    join_rows(canvas, circuit, placed)
    ring_around(canvas, kind, canvas.bbox(ROW_LAYERS))


def stack_rows(canvas, circuit, kind, plans):
    placed = []
    y = 0
    canvas.labels = False
    for names, plan in zip(circuit.rows, plans):
        scratch = Canvas(canvas.kit, "scratch")
        draw_mos_row(scratch, circuit, names, kind, plan)
        box = scratch.bbox(ROW_LAYERS)
        canvas.offset = (0, y - box.bottom)
        placed.append(draw_mos_row(canvas, circuit, names, kind, plan))
        y += box.height() + ROW_GAP
    canvas.offset = (0, 0)
    canvas.labels = True
    return placed


def join_rows(canvas, circuit, placed):
    """One met1 track a net beyond the rows, reached by met2 from each strap and bar of that net."""
    joins = {}
    for row in placed:
        for net, boxes in row["straps"].items():
            joins.setdefault(net, []).extend(("met2", box) for box in boxes)
        for net, box in row["bars"].items():
            joins.setdefault(net, []).append(("met1", box))
    nets = [net for net in circuit.ports if net in joins]

    via = canvas.rule("via1_size")
    track = 260
    left = canvas.bbox(ROW_LAYERS).right + canvas.rule("m1_space")
    left += (-left) % 5
    for number, net in enumerate(nets):
        x1 = left + number * (track + canvas.rule("m1_space"))
        x2 = x1 + track
        centre = (x1 + x2) // 2
        y1 = min(box[1] for _, box in joins[net]) - 30
        y2 = max(box[3] for _, box in joins[net]) + 30
        pin = canvas.box("met1", x1, y1, x2, y2)
        canvas.pin("met1", net, pin)
        for layer, box in joins[net]:
            middle = (box[1] + box[3]) // 2
            middle -= middle % 5
            canvas.box("via1", centre - via // 2, middle - via // 2, centre + via // 2, middle + via // 2)
            if layer == "met2":
                canvas.box("met2", box[2] - 10, box[1], x2 + 30, box[3])
            else:
                start = box[2] - canvas.rule("m1_via1_end") - via
                canvas.box("via1", start, middle - via // 2, start + via, middle + via // 2)
                canvas.box("met2", start - canvas.rule("m2_via1_end"), box[1], x2 + 30, box[3])
