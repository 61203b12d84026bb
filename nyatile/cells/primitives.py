from dataclasses import dataclass

from .circuit import Circuit, CircuitError
from .layout import Canvas, LayoutError, nm

RES_SPACE = 480        # between resistor segments, over twice the poly space of either kit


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


# CIRCUITS

def finger_row(circuit, kind, w, l, regions, gates, dummies, bulk, prefix, tag="", counter=None):
    """Adds one finger a gate between consecutive regions, with dummies shorted to the outer region."""
    names = []
    counter = {} if counter is None else counter
    for index in range(dummies):
        name = f"DL{tag}{index}"
        net = regions[0]
        circuit.add(name, kind, {"d": net, "g": net, "s": net, "b": bulk}, w=w, l=l, dummy=True)
        names.append(name)
    for index, gate in enumerate(gates):
        first, second = regions[index], regions[index + 1]
        source, drain = (first, second) if index % 2 == 0 else (second, first)
        stem = prefix(gate, drain)
        counter[stem] = counter.get(stem, 0) + 1
        name = f"{stem}{counter[stem]}"
        circuit.add(name, kind, {"d": drain, "g": gate, "s": source, "b": bulk}, w=w, l=l)
        names.append(name)
    for index in range(dummies):
        name = f"DR{tag}{index}"
        net = regions[-1]
        circuit.add(name, kind, {"d": net, "g": net, "s": net, "b": bulk}, w=w, l=l, dummy=True)
        names.append(name)
    circuit.rows.append(names)


def dummy_row(circuit, kind, w, l, fingers, net, bulk, tag):
    names = []
    for index in range(fingers):
        name = f"D{tag}{index}"
        circuit.add(name, kind, {"d": net, "g": net, "s": net, "b": bulk}, w=w, l=l, dummy=True)
        names.append(name)
    circuit.rows.append(names)


def mos_array(kit, kind="nmos", w=1.0, l=0.15, fingers=2, dummies=1, tie="strip", name=None):
    check_size(kit, kind, w, l)
    check_count("fingers", fingers, 2, even=True)
    check_count("dummies", dummies, 0)
    name = name or f"mos_{kind}_w{nm(w)}_l{nm(l)}_f{fingers}"
    circuit = Circuit(name, kit, ["d", "g", "s", "b"])
    regions = ["s" if index % 2 == 0 else "d" for index in range(fingers + 1)]
    finger_row(circuit, kind, w, l, regions, ["g"] * fingers, dummies, "b", lambda gate, drain: "M")
    plan = {"top": ["d"], "bottom": ["s"], "top_gate": "g", "bottom_gate": None, "end_dummies": dummies}
    return Primitive(circuit.check(), lambda canvas, circ: draw_row_cell(canvas, circ, kind, plan, tie))


def cc_pair(kit, kind="nmos", w=1.0, l=0.5, units=2, dummies=1, rows=1, tie="ring", name=None):
    """Two devices of `units` units each (a unit is two fingers about a shared drain).

    One row is drawn ABBA. Two rows are drawn as a two-dimensional common centroid, the second row
    the complement of the first, with a dummy row above and below, so the dummies ring the array.
    """
    check_size(kit, kind, w, l)
    check_count("units per side", units, 2, even=True)
    check_count("dummies", dummies, 0)
    if rows not in (1, 2):
        raise CircuitError(f"cc_pair is drawn in one or two rows, not {rows}")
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
                     lambda canvas, circ: draw_grid_cell(canvas, circ, kind, plans, tie))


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
    check_size(kit, kind, w, l)
    check_count("units", units, 1)
    check_count("dummies", dummies, 0)
    reference, output = ratio[0] * units, ratio[1] * units
    check_count("reference units", reference, 1)
    check_count("output units", output, 1)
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


def res_strip(kit, w=None, l=None, segments=4, dummies=1, name=None):
    """Series segments of the kit resistor, by default the ladder's unit segment."""
    w = kit.res_unit[0] if w is None else w
    l = kit.res_unit[1] if l is None else l
    check_size(kit, "res", w, l)
    check_count("segments", segments, 1)
    check_count("dummies", dummies, 0)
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


# DRAWING: MOS ROWS

def draw_row_cell(canvas, circuit, kind, plan, tie):
    draw_mos_row(canvas, circuit, circuit.rows[0], kind, plan)
    body = "well" if kind == "pmos" else "substrate"
    inner = canvas.bbox(["diff", "poly", "li1", "met1", "met2"])
    if tie == "ring":
        margin = canvas.derived("ring_margin")
        outer = guard_ring(canvas, body, inner.left - margin, inner.bottom - margin,
                           inner.right + margin, inner.top + margin)
        if kind == "pmos":
            well(canvas, outer)
    elif tie == "strip":
        top = inner.bottom - canvas.derived("ring_margin")
        reach = canvas.bbox(["diff"]).top - top
        if reach > canvas.rule("tap_distance"):
            raise LayoutError(f"{circuit.name}: the far edge of the fingers lies {reach / 1000} um from the tap strip, "
                              f"beyond the kit's {canvas.kit.rule('tap_distance')} um; tie it with a ring")
        bar = tap_bar(canvas, body, inner.left, top - canvas.derived("tap_bar"), inner.right, top, horizontal=True)
        canvas.pin("met1", "b", bar["met1"])
        if kind == "pmos":
            diff = canvas.bbox(["diff", "tap"])
            well(canvas, (diff.left, diff.bottom, diff.right, diff.top))
    else:
        raise LayoutError(f"{circuit.name}: unknown tie {tie!r}")


ROW_LAYERS = ["diff", "poly", "li1", "met1", "met2", "npc", "nsdm", "psdm"]
ROW_GAP = 300


def draw_grid_cell(canvas, circuit, kind, plans, tie):
    """Rows stacked bottom to top, their shared nets joined on met1 tracks at the right."""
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

    # connections of each net, met2 straps as they are and met1 bars through a via
    joins = {}
    for row in placed:
        for net, boxes in row["straps"].items():
            joins.setdefault(net, []).extend(("met2", box) for box in boxes)
        for net, box in row["bars"].items():
            joins.setdefault(net, []).append(("met1", box))
    nets = [net for net in circuit.ports if net in joins]

    # one met1 track a net beyond the rows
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

    body = "well" if kind == "pmos" else "substrate"
    inner = canvas.bbox(ROW_LAYERS)
    if tie != "ring":
        raise LayoutError(f"{circuit.name}: a two-row array is tied by its ring, not {tie!r}")
    margin = canvas.derived("ring_margin")
    outer = guard_ring(canvas, body, inner.left - margin, inner.bottom - margin,
                       inner.right + margin, inner.top + margin)
    if kind == "pmos":
        well(canvas, outer)


def widened(canvas, rule, x1, x2, height):
    """x1 and x2 moved apart on the grid until a box of this height meets the kit's area rule."""
    short = canvas.rule_area(rule) // height + 1 - (x2 - x1)
    if short > 0:
        grow = (short + 9) // 10 * 5
        x1, x2 = x1 - grow, x2 + grow
    return x1, x2


def well(canvas, box):
    enclosure = max(canvas.rule("nwell_pdiff_enclosure"), canvas.rule("nwell_ntap_enclosure"))
    x1, y1, x2, y2 = box
    canvas.box("nwell", x1 - enclosure, y1 - enclosure, x2 + enclosure, y2 + enclosure)


def columns_for(length, size, space, margin):
    """Centres of as many cuts of `size` as fit in `length` with `margin` at both ends, centred on the grid."""
    pitch = size + space
    number = (length - 2 * margin + space) // pitch
    if number < 1:
        return []
    span = number * pitch - space
    start = (length - span) // 2
    start -= start % 5
    return [start + index * pitch + size // 2 for index in range(number)]


def cuts(canvas, layer, size, space, low, high, edge, margin, along_x=True):
    """A row of square cuts between low and high, along x with its bottom at edge, or along y with its left."""
    centres = columns_for(high - low, size, space, margin)
    if not centres:
        raise LayoutError(f"{canvas.name}: no {layer} fits between {low} and {high}")
    for centre in centres:
        start = low + centre - size // 2
        if along_x:
            canvas.box(layer, start, edge, start + size, edge + size)
        else:
            canvas.box(layer, edge, start, edge + size, start + size)
    return [low + centre for centre in centres]


def gate_bar(canvas, x1, x2, y):
    """Poly bar from x1 to x2 with its bottom edge at y, contacted to li1 and met1; returns the met1 box."""
    licon = canvas.rule("licon_size")
    end = canvas.rule("poly_licon_end")
    enclosure = canvas.rule("poly_licon_enclosure")
    if x2 - x1 < licon + 2 * end:
        raise LayoutError(f"{canvas.name}: gate bar of {(x2 - x1) / 1000} um is too short for a contact")
    height = licon + 2 * enclosure
    canvas.box("poly", x1, y, x2, y + height)
    centres = cuts(canvas, "licon", licon, canvas.rule("licon_space"), x1, x2, y + enclosure, end)
    first, last = centres[0] - licon // 2, centres[-1] + licon // 2
    if canvas.kit.has("npc"):
        npc = canvas.derived("npc_enclosure")
        canvas.box("npc", first - npc, y + enclosure - npc, last + npc, y + enclosure + licon + npc)
    return metal_over_row(canvas, first, last, y + enclosure)


def top_cut(canvas):
    return canvas.kit.local_cut or "licon"


def metal_over_row(canvas, first, last, y):
    """met1 over a row of contacts from x = first to last with their bottom at y, through li1 where the kit has it."""
    licon = canvas.rule("licon_size")
    m1_end = canvas.rule(f"m1_{top_cut(canvas)}_end")
    if not canvas.kit.local:
        return canvas.box("met1", first - m1_end, y - m1_end, last + m1_end, y + licon + m1_end)
    li_end = canvas.rule("li_licon_end")
    li = canvas.box(canvas.kit.local, first - li_end, y, last + li_end, y + licon)
    mcon = canvas.rule("mcon_size")
    cuts(canvas, "mcon", mcon, canvas.rule("mcon_space"), li[0], li[2], y, 0)
    m1_enclosure = canvas.rule("m1_mcon_enclosure")
    return canvas.box("met1", li[0] - m1_enclosure, y - m1_end, li[2] + m1_enclosure, y + licon + m1_end)


def metal_over_column(canvas, centre, ys):
    """The met1 span over a column of contacts centred at ys, through li1 where the kit has it."""
    licon = canvas.rule("licon_size")
    y1, y2 = ys[0] - licon // 2, ys[-1] + licon // 2
    if not canvas.kit.local:
        m1_end = canvas.rule("m1_licon_end")
        return [y1 - m1_end, y2 + m1_end]

    # li1 long enough for its minimum area
    y1, y2 = y1 - canvas.rule("li_licon_end"), y2 + canvas.rule("li_licon_end")
    if y2 - y1 < 340:
        grow = (340 - (y2 - y1) + 9) // 10 * 5
        y1, y2 = y1 - grow, y2 + grow
    canvas.box(canvas.kit.local, centre - licon // 2, y1, centre + licon // 2, y2)
    mcon = canvas.rule("mcon_size")
    ms = cuts(canvas, "mcon", mcon, canvas.rule("mcon_space"), y1, y2, centre - mcon // 2, 0, along_x=False)
    m1_end = canvas.rule("m1_mcon_end")
    return [ms[0] - mcon // 2 - m1_end, ms[-1] + mcon // 2 + m1_end]


def draw_mos_row(canvas, circuit, names, kind, plan):
    devices = [circuit.device(name) for name in names]
    width, length = nm(devices[0].params["w"]), nm(devices[0].params["l"])
    licon = canvas.rule("licon_size")
    region = licon + 2 * max(canvas.rule("licon_gate_space"), canvas.rule("diff_licon_end"))
    region += (-region) % 10
    pitch = region + length
    m1_half = 130
    if pitch - 2 * m1_half < canvas.rule("m1_space"):
        raise LayoutError(f"{circuit.name}: met1 columns too close at L = {length / 1000} um")

    # region nets from the chained fingers
    regions = [None] * (len(devices) + 1)
    for index, device in enumerate(devices):
        nets = (device.nets["s"], device.nets["d"])
        if index == 0:
            nxt = devices[1].nets if len(devices) > 1 else device.nets
            shared = [net for net in nets if net in (nxt["s"], nxt["d"])]
            left = nets[0] if nets[1] in shared and nets[0] not in shared else nets[1] if nets[0] in shared else nets[0]
            regions[0] = left
        left = regions[index]
        if left not in nets:
            raise LayoutError(f"{circuit.name}: {device.name} shares no diffusion with its left neighbour")
        regions[index + 1] = nets[1] if nets[0] == left and nets[1] != left else nets[0] if nets[1] == left else left

    # diffusion and implant
    total = len(devices) * pitch + region
    canvas.box("diff", 0, 0, total, width)
    implant = canvas.kit.implants[kind]
    if implant:
        grow = canvas.derived("implant_enclosure")
        canvas.box(implant, -grow, -grow, total + grow, width + grow)

    # contacts, li and met1 over each region
    centres = [index * pitch + region // 2 for index in range(len(regions))]
    columns = {}
    for index, centre in enumerate(centres):
        ys = cuts(canvas, "licon", licon, canvas.rule("licon_space"), 0, width, centre - licon // 2,
                  canvas.rule("diff_licon_end"), along_x=False)
        columns[index] = metal_over_column(canvas, centre, ys)

    # gates
    gate_x = [index * pitch + region for index in range(len(devices))]
    endcap = canvas.rule("poly_endcap")
    top_nets, bottom_nets = plan["top"], plan["bottom"]
    top_gate, bottom_gate = plan["top_gate"], plan["bottom_gate"]
    ends = plan.get("end_dummies", 0)

    def end_dummy(index):
        return index < ends or index >= len(devices) - ends

    for index, device in enumerate(devices):
        if end_dummy(index):
            continue
        gate = device.nets["g"]
        if gate not in (top_gate, bottom_gate):
            raise LayoutError(f"{circuit.name}: gate net {gate} of {device.name} has no bar")
    polycon_space = canvas.rule("polycon_diff_space" if kind == "nmos" else "polycon_pdiff_space")

    # top straps and bars, each bar's met1 one metal space from the columns and straps below it
    strap = canvas.derived("strap_height")
    enclosure = canvas.rule("poly_licon_enclosure")
    bar_height = licon + 2 * enclosure
    metal_space = max(canvas.rule("m1_space"), canvas.rule("m2_space"))
    clearance = metal_space - enclosure + canvas.rule(f"m1_{top_cut(canvas)}_end")
    strap_y = {}
    y = width + 200
    for net in top_nets:
        strap_y[net] = (y, y + strap)
        y += strap + canvas.rule("m2_space")
    straps_top = y - canvas.rule("m2_space") if top_nets else width
    bar_y = max(straps_top + clearance, width + endcap + canvas.rule("poly_space"), width + polycon_space - enclosure)
    bar_y += (-bar_y) % 5
    y = -200
    for net in bottom_nets:
        strap_y[(net, "bottom")] = (y - strap, y)
        y -= strap + canvas.rule("m2_space")
    straps_bottom = y + canvas.rule("m2_space") if bottom_nets else 0
    bottom_bar_y = min(straps_bottom - clearance, -endcap - canvas.rule("poly_space"),
                       -polycon_space + enclosure) - bar_height
    bottom_bar_y -= bottom_bar_y % 5

    bars = {}
    for gate, y_bar, side in ((top_gate, bar_y, "top"), (bottom_gate, bottom_bar_y, "bottom")):
        if gate is None:
            continue
        xs = [gate_x[index] for index, device in enumerate(devices) if not end_dummy(index) and device.nets["g"] == gate]
        bars[gate] = gate_bar(canvas, min(xs), max(xs) + length, y_bar)
        canvas.pin("met1", gate, bars[gate])

    for index, device in enumerate(devices):
        x = gate_x[index]
        canvas.gates[device.name] = canvas.absolute((x, 0, x + length, width))
        y1, y2 = -endcap, width + endcap
        if not end_dummy(index):
            if device.nets["g"] == top_gate:
                y2 = bar_y
            else:
                y1 = bottom_bar_y + bar_height
        canvas.box("poly", x, y1, x + length, y2)

    # dummy pads above the top bar, one bar a side, tied to the outer region's column
    pad_y = bar_y + canvas.derived("pad_pitch")
    for side in ("left", "right"):
        indexes = [index for index in range(len(devices)) if end_dummy(index)
                   and (index < len(devices) // 2) == (side == "left")]
        if not indexes:
            continue
        for index in indexes:
            x = gate_x[index]
            canvas.box("poly", x, width + endcap - 10, x + length, pad_y)
            if regions[0 if side == "left" else len(devices)] != devices[index].nets["g"]:
                raise LayoutError(f"{circuit.name}: dummy {devices[index].name} is not tied to its outer region")
        # the pad reaches over the outer region, where its met1 joins that region's column
        x1 = 0 if side == "left" else gate_x[min(indexes)]
        x2 = gate_x[max(indexes)] + length if side == "left" else total
        pad = gate_bar(canvas, x1, x2, pad_y)
        outer = 0 if side == "left" else len(devices)
        columns[outer][1] = max(columns[outer][1], pad[3])

    # met1 columns to their straps, vias and straps
    via = canvas.rule("via1_size")
    for index, centre in enumerate(centres):
        net = regions[index]
        y1, y2 = columns[index]
        if net in top_nets:
            y2 = max(y2, strap_y[net][1])
        if net in bottom_nets:
            y1 = min(y1, strap_y[(net, "bottom")][0])
        if net == top_gate:
            y2 = max(y2, bars[net][3])
            bar = bars[net]
            if centre - m1_half < bar[0] or centre + m1_half > bar[2]:
                canvas.box("met1", min(centre - m1_half, bar[0]), bar[1], max(centre + m1_half, bar[2]), bar[3])
        if net not in top_nets and net not in bottom_nets and net != top_gate:
            raise LayoutError(f"{circuit.name}: diffusion net {net} has no strap")
        canvas.box("met1", centre - m1_half, y1, centre + m1_half, y2)
        for key in (net, (net, "bottom")):
            if key in strap_y:
                s1, s2 = strap_y[key]
                middle = (s1 + s2) // 2
                canvas.box("via1", centre - via // 2, middle - via // 2, centre + via // 2, middle + via // 2)

    straps = {}
    for key, (s1, s2) in strap_y.items():
        net = key if isinstance(key, str) else key[0]
        xs = [centre for index, centre in enumerate(centres) if regions[index] == net]
        x1, x2 = widened(canvas, "m2_area", min(xs) - 160, max(xs) + 160, s2 - s1)
        strap = canvas.box("met2", x1, s1, x2, s2)
        straps.setdefault(net, []).append(canvas.absolute(strap))
        if net in circuit.ports and net not in canvas.ports:
            canvas.pin("met2", net, strap)
    return {"straps": straps, "bars": {net: canvas.absolute(box) for net, box in bars.items()}}


# DRAWING: TIES AND RINGS

def tap_bar(canvas, body, x1, y1, x2, y2, horizontal, contacts=None):
    """Tap bar with implant, contacts, li1 and met1; body is substrate (p+ tap) or well (n+ tap)."""
    implant = canvas.kit.implants[body]
    shapes = {"tap": canvas.box("tap", x1, y1, x2, y2)}
    if implant:
        grow = canvas.derived("tap_implant_enclosure")
        shapes[implant] = canvas.box(implant, x1 - grow, y1 - grow, x2 + grow, y2 + grow)
    lo, hi = contacts or ((x1, x2) if horizontal else (y1, y2))
    layers = ["licon", canvas.kit.local_cut] if canvas.kit.local else ["licon"]
    licon = canvas.rule("licon_size")
    edge = ((y2 - y1) if horizontal else (x2 - x1)) // 2 - licon // 2
    for layer in layers:
        size = canvas.rule(f"{layer}_size")
        cuts(canvas, layer, size, canvas.rule(f"{layer}_space"), lo, hi, (y1 if horizontal else x1) + edge,
             canvas.rule("tap_licon_end"), along_x=horizontal)
    local = canvas.kit.local
    if horizontal:
        if local:
            shapes[local] = canvas.box(local, x1, y1 + edge, x2, y1 + edge + licon)
        shapes["met1"] = canvas.box("met1", x1, y1 + 30, x2, y2 - 30)
    else:
        if local:
            shapes[local] = canvas.box(local, x1 + edge, y1, x1 + edge + licon, y2)
        shapes["met1"] = canvas.box("met1", x1 + 30, y1, x2 - 30, y2)
    return shapes


def guard_ring(canvas, body, x1, y1, x2, y2, net="b"):
    """Ring whose tap encloses the box (x1, y1, x2, y2); returns its outer tap box."""
    for value in (x1, y1, x2, y2):
        if value % 5:
            raise LayoutError(f"{canvas.name}: ring box off grid")
    bar = canvas.derived("tap_bar")
    ox1, oy1, ox2, oy2 = x1 - bar, y1 - bar, x2 + bar, y2 + bar
    inset_li, inset_m1 = 60, 30
    tap_bar(canvas, body, ox1, oy1, ox2, y1, True)
    tap_bar(canvas, body, ox1, y2, ox2, oy2, True)
    tap_bar(canvas, body, ox1, oy1, x1, oy2, False, contacts=(y1 + 230, y2 - 230))
    tap_bar(canvas, body, x2, oy1, ox2, oy2, False, contacts=(y1 + 230, y2 - 230))

    # li1 and met1 loops as closed annuli, trimmed to their insets
    loops = {"tap": ((ox1, oy1, ox2, oy2), (x1, y1, x2, y2))}
    implant = canvas.kit.implants[body]
    if implant:
        grow = canvas.derived("tap_implant_enclosure")
        loops[implant] = ((ox1 - grow, oy1 - grow, ox2 + grow, oy2 + grow), (x1 + grow, y1 + grow, x2 - grow, y2 - grow))
    if canvas.kit.local:
        loops[canvas.kit.local] = ((ox1 + inset_li, oy1 + inset_li, ox2 - inset_li, oy2 - inset_li),
                                   (x1 - inset_li, y1 - inset_li, x2 + inset_li, y2 + inset_li))
    loops["met1"] = ((ox1 + inset_m1, oy1 + inset_m1, ox2 - inset_m1, oy2 - inset_m1),
                     (x1 - inset_m1, y1 - inset_m1, x2 + inset_m1, y2 + inset_m1))
    canvas.ring(body, loops)
    canvas.pin("met1", net, (ox1 + inset_m1, oy1 + inset_m1, ox2 - inset_m1, y1 - inset_m1))
    return (ox1, oy1, ox2, oy2)


# DRAWING: RESISTOR STRIP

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
    slot_w, slot_l = canvas.derived("res_licon_width"), canvas.derived("res_licon_length")
    gap = canvas.derived("res_licon_gap")
    end = canvas.rule("poly_licon_end")
    head = gap + slot_l + end
    space = RES_SPACE
    pitch = width + space

    plates = {}
    for index, device in enumerate(devices):
        x = index * pitch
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

    # marks over the whole strip, or over the bodies alone
    right = len(devices) * pitch - space
    for layer, enclosure, extent in canvas.kit.res_marks:
        grow = nm(enclosure)
        y1, y2 = (-head - grow, length + head + grow) if extent == "strip" else (0, length)
        canvas.box(layer, -grow, y1, right + grow, y2)
    grow = max(nm(enclosure) for _, enclosure, _ in canvas.kit.res_marks)

    # met1 plates joined by net, each tap a port
    by_net = {}
    for (index, side), plate in plates.items():
        net = devices[index].nets[side]
        by_net.setdefault(net, []).append(plate)
    inner = (-grow - 1000, -head - 1000, right + 1000, length + head + 1000)
    inner = tuple(value - value % 5 for value in inner)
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

    # dummies tied to the ring
    ring = guard_ring(canvas, "substrate", *inner)
    for net_plate in by_net.get("b", []):
        x1, y1, x2, y2 = net_plate
        if x1 < right / 2:
            canvas.box("met1", inner[0] - 30, y1, x2, y2)
        else:
            canvas.box("met1", x1, y1, inner[2] + 30, y2)
    return ring
