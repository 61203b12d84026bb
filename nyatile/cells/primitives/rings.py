from ..layout import LayoutError
from .drawing import cuts


def well(canvas, box):
    enclosure = max(canvas.rule("nwell_pdiff_enclosure"), canvas.rule("nwell_ntap_enclosure"))
    x1, y1, x2, y2 = box
    canvas.box("nwell", x1 - enclosure, y1 - enclosure, x2 + enclosure, y2 + enclosure)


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


def ring_around(canvas, kind, inner):
    """A guard ring one ring margin outside the box `inner`, in its well for a pmos."""
    body = "well" if kind == "pmos" else "substrate"
    margin = canvas.derived("ring_margin")
    outer = guard_ring(canvas, body, inner.left - margin, inner.bottom - margin,
                       inner.right + margin, inner.top + margin)
    if kind == "pmos":
        well(canvas, outer)
    return outer
