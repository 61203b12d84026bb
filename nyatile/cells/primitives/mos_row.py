from dataclasses import dataclass

from ..layout import LayoutError, nm
from .drawing import gate_bar, metal_over_column, top_cut, cuts, widened
from .rings import ring_around, tap_bar, well

M1_HALF = 130          # half the width of a met1 column over a diffusion region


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


# ONE-ROW CELL

def draw_row_cell(canvas, circuit, kind, plan, tie):
    draw_mos_row(canvas, circuit, circuit.rows[0], kind, plan)
    inner = canvas.bbox(["diff", "poly", "li1", "met1", "met2"])
    if tie == "ring":
        ring_around(canvas, kind, inner)
    else:
        strip_tie(canvas, circuit, kind, inner)


def strip_tie(canvas, circuit, kind, inner):
    body = "well" if kind == "pmos" else "substrate"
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


# MOS ROW

@dataclass
class Row:
    devices: list
    width: int             # finger width, nm
    length: int            # gate length, nm
    region: int            # diffusion between two gates, nm
    regions: list          # net of each diffusion region, left to right
    ends: int              # end dummies a side, tied through pads rather than a gate bar

    @property
    def pitch(self):
        return self.region + self.length

    @property
    def total(self):
        return len(self.devices) * self.pitch + self.region

    @property
    def centres(self):
        return [index * self.pitch + self.region // 2 for index in range(len(self.regions))]

    @property
    def gate_x(self):
        return [index * self.pitch + self.region for index in range(len(self.devices))]

    def end_dummy(self, index):
        return index < self.ends or index >= len(self.devices) - self.ends


def draw_mos_row(canvas, circuit, names, kind, plan):
    row = row_plan(canvas, circuit, names, plan)
    draw_diffusion(canvas, row, kind)
    columns = draw_contacts(canvas, row)
    check_gates(circuit, row, plan)
    strap_y, bar_y, bottom_bar_y = row_heights(canvas, row, plan, kind)
    bars = draw_gates(canvas, row, plan, bar_y, bottom_bar_y)
    draw_dummy_pads(canvas, circuit, row, bar_y, columns)
    draw_columns(canvas, circuit, row, plan, columns, strap_y, bars)
    straps = draw_straps(canvas, circuit, row, strap_y)
    return {"straps": straps, "bars": {net: canvas.absolute(box) for net, box in bars.items()}}


def row_plan(canvas, circuit, names, plan):
    devices = [circuit.device(name) for name in names]
    width, length = nm(devices[0].params["w"]), nm(devices[0].params["l"])
    licon = canvas.rule("licon_size")
    region = licon + 2 * max(canvas.rule("licon_gate_space"), canvas.rule("diff_licon_end"))
    region += (-region) % 10
    if region + length - 2 * M1_HALF < canvas.rule("m1_space"):
        raise LayoutError(f"{circuit.name}: met1 columns too close at L = {length / 1000} um")
    return Row(devices, width, length, region, region_nets(circuit, devices), plan.get("end_dummies", 0))


def region_nets(circuit, devices):
    """The net of each diffusion region, from the chained fingers.

    The first finger of a row always has its source on the left. Guessing the side from the next
    finger fails when both fingers join the same two nets, as in a pair drawn without dummies.
    """
    regions = [devices[0].nets["s"]] + [None] * len(devices)
    for index, device in enumerate(devices):
        nets = (device.nets["s"], device.nets["d"])
        left = regions[index]
        if left not in nets:
            raise LayoutError(f"{circuit.name}: {device.name} shares no diffusion with its left neighbour")
        regions[index + 1] = nets[1] if nets[0] == left and nets[1] != left else nets[0] if nets[1] == left else left
    return regions


def draw_diffusion(canvas, row, kind):
    canvas.box("diff", 0, 0, row.total, row.width)
    implant = canvas.kit.implants[kind]
    if implant:
        grow = canvas.derived("implant_enclosure")
        canvas.box(implant, -grow, -grow, row.total + grow, row.width + grow)


def draw_contacts(canvas, row):
    """Contacts, li and met1 over each region; returns the met1 span of each column."""
    licon = canvas.rule("licon_size")
    columns = {}
    for index, centre in enumerate(row.centres):
        ys = cuts(canvas, "licon", licon, canvas.rule("licon_space"), 0, row.width, centre - licon // 2,
                  canvas.rule("diff_licon_end"), along_x=False)
        columns[index] = metal_over_column(canvas, centre, ys)
    return columns


def check_gates(circuit, row, plan):
    for index, device in enumerate(row.devices):
        if row.end_dummy(index):
            continue
        gate = device.nets["g"]
        if gate not in (plan["top_gate"], plan["bottom_gate"]):
            raise LayoutError(f"{circuit.name}: gate net {gate} of {device.name} has no bar")


def row_heights(canvas, row, plan, kind):
    """The met2 straps above and below the row and the gate bars beyond them.

    Each bar's met1 sits one metal space from the columns and straps nearer the row.
    """
    licon = canvas.rule("licon_size")
    endcap = canvas.rule("poly_endcap")
    polycon_space = canvas.rule("polycon_diff_space" if kind == "nmos" else "polycon_pdiff_space")
    strap = canvas.derived("strap_height")
    enclosure = canvas.rule("poly_licon_enclosure")
    bar_height = licon + 2 * enclosure
    metal_space = max(canvas.rule("m1_space"), canvas.rule("m2_space"))
    clearance = metal_space - enclosure + canvas.rule(f"m1_{top_cut(canvas)}_end")
    top_nets, bottom_nets = plan["top"], plan["bottom"]

    strap_y = {}
    y = row.width + 200
    for net in top_nets:
        strap_y[net] = (y, y + strap)
        y += strap + canvas.rule("m2_space")
    straps_top = y - canvas.rule("m2_space") if top_nets else row.width
    bar_y = max(straps_top + clearance, row.width + endcap + canvas.rule("poly_space"),
                row.width + polycon_space - enclosure)
    bar_y += (-bar_y) % 5

    y = -200
    for net in bottom_nets:
        strap_y[(net, "bottom")] = (y - strap, y)
        y -= strap + canvas.rule("m2_space")
    straps_bottom = y + canvas.rule("m2_space") if bottom_nets else 0
    bottom_bar_y = min(straps_bottom - clearance, -endcap - canvas.rule("poly_space"),
                       -polycon_space + enclosure) - bar_height
    bottom_bar_y -= bottom_bar_y % 5
    return strap_y, bar_y, bottom_bar_y


def draw_gates(canvas, row, plan, bar_y, bottom_bar_y):
    """Gate bars and the poly of every finger, each running to its bar; returns the met1 of each bar."""
    top_gate, bottom_gate = plan["top_gate"], plan["bottom_gate"]
    bar_height = canvas.rule("licon_size") + 2 * canvas.rule("poly_licon_enclosure")
    endcap = canvas.rule("poly_endcap")
    bars = {}
    for gate, y_bar in ((top_gate, bar_y), (bottom_gate, bottom_bar_y)):
        if gate is None:
            continue
        xs = [row.gate_x[index] for index, device in enumerate(row.devices)
              if not row.end_dummy(index) and device.nets["g"] == gate]
        bars[gate] = gate_bar(canvas, min(xs), max(xs) + row.length, y_bar)
        canvas.pin("met1", gate, bars[gate])

    for index, device in enumerate(row.devices):
        x = row.gate_x[index]
        canvas.gates[device.name] = canvas.absolute((x, 0, x + row.length, row.width))
        y1, y2 = -endcap, row.width + endcap
        if not row.end_dummy(index):
            if device.nets["g"] == top_gate:
                y2 = bar_y
            else:
                y1 = bottom_bar_y + bar_height
        canvas.box("poly", x, y1, x + row.length, y2)
    return bars


def draw_dummy_pads(canvas, circuit, row, bar_y, columns):
    """A pad above the top bar on each side, joining the end dummies to the outer region's column."""
    pad_y = bar_y + canvas.derived("pad_pitch")
    endcap = canvas.rule("poly_endcap")
    count = len(row.devices)
    for side in ("left", "right"):
        indexes = [index for index in range(count) if row.end_dummy(index)
                   and (index < count // 2) == (side == "left")]
        if not indexes:
            continue
        for index in indexes:
            x = row.gate_x[index]
            canvas.box("poly", x, row.width + endcap - 10, x + row.length, pad_y)
            if row.regions[0 if side == "left" else count] != row.devices[index].nets["g"]:
                raise LayoutError(f"{circuit.name}: dummy {row.devices[index].name} is not tied to its outer region")

        # the pad reaches over the outer region, where its met1 joins that region's column
        x1 = 0 if side == "left" else row.gate_x[min(indexes)]
        x2 = row.gate_x[max(indexes)] + row.length if side == "left" else row.total
        pad = gate_bar(canvas, x1, x2, pad_y)
        outer = 0 if side == "left" else count
        columns[outer][1] = max(columns[outer][1], pad[3])


def draw_columns(canvas, circuit, row, plan, columns, strap_y, bars):
    """The met1 column of each region, run to its straps and gate bar, with a via at each strap."""
    top_nets, bottom_nets, top_gate = plan["top"], plan["bottom"], plan["top_gate"]
    via = canvas.rule("via1_size")
    for index, centre in enumerate(row.centres):
        net = row.regions[index]
        y1, y2 = columns[index]
        if net in top_nets:
            y2 = max(y2, strap_y[net][1])
        if net in bottom_nets:
            y1 = min(y1, strap_y[(net, "bottom")][0])
        if net == top_gate:
            y2 = max(y2, bars[net][3])
            bar = bars[net]
            if centre - M1_HALF < bar[0] or centre + M1_HALF > bar[2]:
                canvas.box("met1", min(centre - M1_HALF, bar[0]), bar[1], max(centre + M1_HALF, bar[2]), bar[3])
        if net not in top_nets and net not in bottom_nets and net != top_gate:
            raise LayoutError(f"{circuit.name}: diffusion net {net} has no strap")
        canvas.box("met1", centre - M1_HALF, y1, centre + M1_HALF, y2)
        for key in (net, (net, "bottom")):
            if key in strap_y:
                s1, s2 = strap_y[key]
                middle = (s1 + s2) // 2
                canvas.box("via1", centre - via // 2, middle - via // 2, centre + via // 2, middle + via // 2)


def draw_straps(canvas, circuit, row, strap_y):
    straps = {}
    for key, (s1, s2) in strap_y.items():
        net = key if isinstance(key, str) else key[0]
        xs = [centre for index, centre in enumerate(row.centres) if row.regions[index] == net]
        x1, x2 = widened(canvas, "m2_area", min(xs) - 160, max(xs) + 160, s2 - s1)
        strap = canvas.box("met2", x1, s1, x2, s2)
        straps.setdefault(net, []).append(canvas.absolute(strap))
        if net in circuit.ports and net not in canvas.ports:
            canvas.pin("met2", net, strap)
    return straps
