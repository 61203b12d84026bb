import klayout.db as db
import pytest

from nyatile.cells.build import library
from nyatile.cells.layout import Canvas, LayoutError
from nyatile.cells.primitives import cc_pair, mirror_order, mos_array, res_strip
from nyatile.kits import get_kit

LIBRARY = library(get_kit("sky130A")) + library(get_kit("ihp-sg13g2"))


def cell_id(primitive):
    return f"{primitive.circuit.kit.name}-{primitive.name}"


def centroid(boxes):
    xs = [(box[0] + box[2]) / 2 for box in boxes]
    ys = [(box[1] + box[3]) / 2 for box in boxes]
    return sum(xs) / len(xs), sum(ys) / len(ys)


@pytest.mark.parametrize("units, rows", [(2, 1), (4, 1), (2, 2), (4, 2), (6, 2)])
def test_cc_pair_centroids_coincide_on_the_grid(kit, units, rows):
    canvas = cc_pair(kit, "nmos", 1.0, 0.5, units=units, rows=rows).layout()
    a = [box for name, box in canvas.gates.items() if name.startswith("MA")]
    b = [box for name, box in canvas.gates.items() if name.startswith("MB")]
    assert len(a) == len(b) == 2 * units
    assert centroid(a) == centroid(b)
    assert all(value % 5 == 0 for value in centroid(a))


@pytest.mark.parametrize("reference, output", [(1, 2), (2, 4), (1, 4), (2, 8), (3, 4), (2, 2), (4, 6)])
def test_mirror_order_is_symmetric(reference, output):
    order = mirror_order(reference, output)
    assert order.count("R") == reference and order.count("O") == output
    assert order == order[::-1]


@pytest.mark.parametrize("reference, output", [(1, 1), (3, 3), (1, 3), (3, 5)])
def test_mirror_order_without_symmetry_stays_within_half_a_unit(reference, output):
    order = mirror_order(reference, output)
    assert order.count("R") == reference and order.count("O") == output
    middle = (len(order) - 1) / 2
    offset = sum(index for index, side in enumerate(order) if side == "R") / reference - middle
    assert abs(offset) <= 0.5


def shapes(canvas):
    layout = canvas.layout
    for index in layout.layer_indexes():
        for shape in canvas.cell.begin_shapes_rec(index).each():
            yield layout.get_info(index), shape.shape(), shape.trans()


@pytest.mark.parametrize("primitive", LIBRARY, ids=cell_id)
def test_every_shape_and_pin_is_on_the_grid(primitive):
    canvas = primitive.layout()
    grid = 5
    count = 0
    for info, shape, trans in shapes(canvas):
        count += 1
        if shape.is_text():
            point = trans * shape.text.trans.disp
            assert point.x % grid == 0 and point.y % grid == 0, f"label {shape.text.string} on {info}"
            continue
        polygon = shape.polygon.transformed(trans)
        for point in polygon.each_point_hull():
            assert point.x % grid == 0 and point.y % grid == 0, f"{info} point {point}"
    assert count > 0


@pytest.mark.parametrize("primitive", LIBRARY, ids=cell_id)
def test_every_port_has_a_pin(primitive):
    canvas = primitive.layout()
    assert set(canvas.ports) == set(primitive.circuit.ports)


def test_off_grid_coordinate_is_refused(sky130):
    canvas = Canvas(sky130, "probe")
    with pytest.raises(LayoutError, match="off the"):
        canvas.box("met1", 0, 0, 1002, 500)


def test_two_dimensional_pair_is_ringed_by_dummies(kit):
    primitive = cc_pair(kit, "nmos", 1.0, 0.5, units=2, rows=2)
    canvas = primitive.layout()
    real = [box for name, box in canvas.gates.items() if name.startswith("M")]
    dummies = [box for name, box in canvas.gates.items() if name.startswith("D")]
    left = min(box[0] for box in real)
    right = max(box[2] for box in real)
    bottom = min(box[1] for box in real)
    top = max(box[3] for box in real)
    assert any(box[2] < left for box in dummies) and any(box[0] > right for box in dummies)
    assert any(box[3] < bottom for box in dummies) and any(box[1] > top for box in dummies)
    rows = primitive.circuit.rows
    assert len(rows) == 4 and len({len(row) for row in rows}) == 1


def test_default_resistor_is_the_unit_segment(kit):
    device = res_strip(kit, segments=1).circuit.device("R1")
    assert (device.params["w"], device.params["l"]) == kit.res_unit


def strip_reach(kit, w):
    """Distance from the far edge of a strip-tied array's fingers to the top of its tap strip, in nm."""
    canvas = mos_array(kit, "nmos", w, 1.0, 2).layout()
    diff = db.Region()
    for layer in {canvas.index("diff"), canvas.index("tap")}:
        diff += db.Region(canvas.cell.begin_shapes_rec(layer))
    taps = [polygon.bbox() for polygon in diff.each_merged()]
    fingers = max(taps, key=lambda box: box.top)
    strip = min(taps, key=lambda box: box.top)
    return fingers.top - strip.top


def test_strip_tie_reach_either_side_of_the_limit(kit):
    limit = int(round(kit.rule("tap_distance") * 1000))
    w = 10.0
    widest = w + (limit - strip_reach(kit, w)) / 1000
    assert strip_reach(kit, widest) == limit
    with pytest.raises(LayoutError, match="from the tap strip, beyond the kit's"):
        mos_array(kit, "nmos", round(widest + 0.005, 3), 1.0, 2).layout()
    mos_array(kit, "nmos", round(widest + 0.005, 3), 1.0, 2, tie="ring").layout()


def test_narrow_resistor_plates_meet_the_metal_area(kit):
    w, l = kit.min_device["res"]
    canvas = res_strip(kit, w, l, segments=3).layout()
    met1 = db.Region(canvas.cell.begin_shapes_rec(canvas.index("met1")))
    least = min(polygon.area() for polygon in met1.each_merged())
    assert least >= kit.rule("m1_area") * 1e6
