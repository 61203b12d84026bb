from ..circuit import Circuit
from ..layout import LayoutError, nm
from .base import (MOST_DUMMIES, MOST_SEGMENTS, Primitive, check_count, check_kit, check_name, check_res_width,
                   check_size)
from .drawing import columns_for, cuts, widened
from .rings import guard_ring

RES_SPACE = 480        # between resistor segments, over twice the poly space of either kit


def res_strip(kit, w=None, l=None, segments=4, dummies=1, name=None):
    """Series segments of the kit resistor, by default the ladder's unit segment."""
    check_kit(kit)
    w = kit.res_unit[0] if w is None else w
    l = kit.res_unit[1] if l is None else l
    w, l = check_size(kit, "res", w, l)
    check_res_width(kit, w)
    check_name(name)
    segments = check_count("segments", segments, 1, MOST_SEGMENTS)
    dummies = check_count("dummies", dummies, 0, MOST_DUMMIES)
    name = name or f"res_w{nm(w)}_l{nm(l)}_s{segments}"
    taps = [f"t{index}" for index in range(segments + 1)]
    circuit = Circuit(name, kit, taps + ["b"])
    row = []
    for index in range(dummies):
        circuit.add(f"DL{index}", "res", {"p": "b", "n": "b", "b": "b"}, w=w, l=l, dummy=True)
        row.append(f"DL{index}")
    for index in range(segments):
        circuit.add(f"R{index + 1}", "res", {"p": taps[index], "n": taps[index + 1], "b": "b"}, w=w, l=l)
        row.append(f"R{index + 1}")
    for index in range(dummies):
        circuit.add(f"DR{index}", "res", {"p": "b", "n": "b", "b": "b"}, w=w, l=l, dummy=True)
        row.append(f"DR{index}")
    circuit.rows.append(row)
    return Primitive(circuit.check(), draw_res_cell)


def res_plate(canvas, x1, x2, y1, y2):
    """The met1 plate over a resistor's contacts from x1 to x2 and y1 to y2, through li1 where the kit has it."""
    if not canvas.kit.local:
        m1_end = canvas.rule("m1_licon_end")
        return (x1 - m1_end, y1 - m1_end, x2 + m1_end, y2 + m1_end)
    mcon, mcon_space = canvas.rule("mcon_size"), canvas.rule("mcon_space")
    li = canvas.box(canvas.kit.local, x1 - canvas.rule("li_licon_end"), y1, x2 + canvas.rule("li_licon_end"), y2)
    for row in columns_for(y2 - y1, mcon, mcon_space, 0):
        cuts(canvas, "mcon", mcon, mcon_space, li[0], li[2], y1 + row - mcon // 2, 0)
    enclosure, m1_end = canvas.rule("m1_mcon_enclosure"), canvas.rule("m1_mcon_end")
    return (li[0] - enclosure, y1 - m1_end, li[2] + enclosure, y2 + m1_end)


def draw_res_cell(canvas, circuit):
    devices = [circuit.device(name) for name in circuit.rows[0]]
    width, length = nm(devices[0].params["w"]), nm(devices[0].params["l"])
    head = canvas.derived("res_licon_gap") + canvas.derived("res_licon_length") + canvas.rule("poly_licon_end")
    right = len(devices) * (width + RES_SPACE) - RES_SPACE
    plates = draw_segments(canvas, circuit, devices, width, length, head)
    grow = draw_marks(canvas, right, length, head)

    by_net = {}
    for (index, side), plate in plates.items():
        by_net.setdefault(devices[index].nets[side], []).append(plate)
    join_taps(canvas, circuit, by_net)

    # dummies tied to the ring
    inner = (-grow - 1000, -head - 1000, right + 1000, length + head + 1000)
    inner = tuple(value - value % 5 for value in inner)
    ring = guard_ring(canvas, "substrate", *inner)
    for x1, y1, x2, y2 in by_net.get("b", []):
        if x1 < right / 2:
            canvas.box("met1", inner[0] - 30, y1, x2, y2)
        else:
            canvas.box("met1", x1, y1, inner[2] + 30, y2)
    return ring


def draw_segments(canvas, circuit, devices, width, length, head):
    """Poly, body mark and contacts of each segment; returns the met1 plate at each end."""
    slot_w, slot_l = canvas.derived("res_licon_width"), canvas.derived("res_licon_length")
    gap = canvas.derived("res_licon_gap")
    end = canvas.rule("poly_licon_end")
    plates = {}
    for index, device in enumerate(devices):
        x = index * (width + RES_SPACE)
        canvas.box("poly", x, -head, x + width, length + head)
        canvas.box("polyres", x, 0, x + width, length)
        top, bottom = ("n", "p") if index % 2 == 0 else ("p", "n")
        for side, (y1, y2) in ((top, (length + gap, length + gap + slot_l)), (bottom, (-gap - slot_l, -gap))):
            xs = columns_for(width, slot_w, canvas.rule("licon_space"), end)
            if not xs:
                raise LayoutError(f"{circuit.name}: resistor of {width / 1000} um has no room for a contact")
            for centre in xs:
                canvas.box("licon", x + centre - slot_w // 2, y1, x + centre + slot_w // 2, y2)
            plates[(index, side)] = res_plate(canvas, x + xs[0] - slot_w // 2, x + xs[-1] + slot_w // 2, y1, y2)
    return plates


def draw_marks(canvas, right, length, head):
    """The kit's resistor marks over the whole strip or over the bodies alone; returns the widest enclosure."""
    for layer, enclosure, extent in canvas.kit.res_marks:
        grow = nm(enclosure)
        y1, y2 = (-head - grow, length + head + grow) if extent == "strip" else (0, length)
        canvas.box(layer, -grow, y1, right + grow, y2)
    return max(nm(enclosure) for _, enclosure, _ in canvas.kit.res_marks)


def join_taps(canvas, circuit, by_net):
    """One met1 plate a tap over the segment ends on its net, each a port."""
    for net, boxes in by_net.items():
        if net == "b":
            continue
        x1 = min(box[0] for box in boxes)
        x2 = max(box[2] for box in boxes)
        y1 = min(box[1] for box in boxes)
        y2 = max(box[3] for box in boxes)
        if len({box[1] for box in boxes}) > 1:
            raise LayoutError(f"{circuit.name}: tap {net} joins plates at both ends")
        x1, x2 = widened(canvas, "m1_area", x1, x2, y2 - y1)
        plate = canvas.box("met1", x1, y1, x2, y2)
        canvas.pin("met1", net, plate)
