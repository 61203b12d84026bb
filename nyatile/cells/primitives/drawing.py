from ..layout import LayoutError


def widened(canvas, rule, x1, x2, height):
    """x1 and x2 moved apart on the grid until a box of this height meets the kit's area rule."""
    short = canvas.rule_area(rule) // height + 1 - (x2 - x1)
    if short > 0:
        grow = (short + 9) // 10 * 5
        x1, x2 = x1 - grow, x2 + grow
    return x1, x2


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
