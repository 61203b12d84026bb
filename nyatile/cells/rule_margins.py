import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from ..kits import KitError, get_kit

from .layout import read_gds

REACH = 2.0                 # um searched beyond a rule's space for a facing neighbour

# The bisection ends at the smallest radius R whose grown tie covers the N+ area. The grown
# polygon lies between the circles of radius R and R + 2.2 grid steps, and the boolean rounds
# by half a step, so the true distance is above R - 1.5 and below R + 3. We report R + 3,
# which never understates the distance and errs high by less than 5 nm at dbu 0.001.
TIE_SLACK = 3


class MarginError(Exception):
    pass


@dataclass(frozen=True)
class WideRule:
    name: str               # kit's rule name in dotted form, M1.e
    layer: str              # kit's layer name, Metal1
    gds: tuple
    space: float
    width: float
    run: float


@dataclass(frozen=True)
class Figure:
    text: str
    violation: str = ""


# KIT

def dotted(kit, key):
    kit.rule(key)
    return kit.rules[key].rule.replace("_", ".")


def layer_name(kit, key):
    try:
        return kit.layer_names[key].split(".")[0]
    except KeyError:
        raise KitError(f"kit {kit.name} has no layer name for {key!r}") from None


def wide_rules(kit):
    families = [("met1", "m1_wide"), ("met1", "m1_huge")]
    families += [(f"met{n}", f"mn_{size}") for n in range(2, 6) for size in ("wide", "huge")]
    families += [("topmet2", "tm2_wide")]
    return [
        WideRule(dotted(kit, f"{family}_space"), layer_name(kit, layer), kit.layer(layer),
                 kit.rule(f"{family}_space"), kit.rule(f"{family}_width"), kit.rule(f"{family}_run"))
        for layer, family in families
    ]


# LAYOUT

def read_top(path):
    layout = read_gds(path, MarginError)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise MarginError(f"{path}: {len(tops)} top cells, expected exactly one")
    return layout, tops[0]


def drawn(layout, top, gds):
    index = layout.find_layer(*gds)
    return db.Region() if index is None else db.Region(top.begin_shapes_rec(index))


def steps(value, dbu):
    return round(value / dbu)


def decimals(dbu):
    return max(0, math.ceil(-math.log10(dbu) - 1e-9))


def um(value, dbu):
    return f"{value * dbu:.{decimals(dbu)}f}"


def place(point, dbu):
    return f"{um(point.x, dbu)} {um(point.y, dbu)}"


# LU.b

def circumscribed_disc(radius):
    # enough sides that the polygon strays at most half a grid step outside the circle;
    # corners are pushed out one step so rounding them to the grid cannot cut into it
    sides = max(8, math.ceil(math.pi * math.sqrt(radius)))
    corner = radius / math.cos(math.pi / sides) + 1
    angles = (2 * math.pi * k / sides for k in range(sides))
    return db.Polygon([db.Point(round(corner * math.cos(a)), round(corner * math.sin(a))) for a in angles])


def grown(tie, radius):
    # Sweeping the disc along each tie edge gives the same area as Region.minkowski_sum
    # and runs about a hundred times faster on a guard ring with its hole.
    disc = circumscribed_disc(radius)
    return db.Region([disc.minkowski_sum(edge, False) for edge in tie.edges().each()]) + tie


def farthest_from_tie(nplus, tie):
    box = nplus.bbox() + tie.bbox()
    near = 0
    far = math.ceil(math.hypot(box.width(), box.height())) + 1
    left = nplus
    while far - near > 1:
        middle = (near + far) // 2
        rest = nplus - grown(tie, middle)
        if rest.is_empty():
            far = middle
        else:
            near, left = middle, rest
    return far + TIE_SLACK, next(left.each()).bbox().center()


def tap_figure(layout, top, kit):
    dbu = layout.dbu
    diff, psdm, nwell = (drawn(layout, top, kit.layer(key)) for key in ("diff", "psdm", "nwell"))
    nplus = diff - psdm - nwell
    tie = (diff & psdm) - nwell
    name = dotted(kit, "tap_distance")

    if nplus.is_empty():
        return Figure(f"{name} no N+ outside a well")
    if tie.is_empty():
        where = place(nplus.bbox().center(), dbu)
        return Figure(f"{name} no substrate tie within reach of the N+ area",
                      f"{name} N+ around {where} um has no substrate tie")

    distance, point = farthest_from_tie(nplus, tie)
    margin = steps(kit.rule("tap_distance"), dbu) - distance
    where = place(point, dbu)
    text = f"{name} worst N+ to tie {um(distance, dbu)} um at {where}, margin {um(margin, dbu)} um"
    if margin >= 0:
        return Figure(text)
    return Figure(text, f"{name} margin {um(margin, dbu)} um, N+ at {where} is {um(distance, dbu)} um from a tie")


# WIDE-LINE SPACING

def span(edge, points):
    length = math.hypot(edge.dx(), edge.dy())
    ux, uy = edge.dx() / length, edge.dy() / length
    values = [(p.x - edge.p1.x) * ux + (p.y - edge.p1.y) * uy for p in points]
    return min(values), max(values)


def free_run(pair, blocked):
    first, second = pair.first, pair.second
    low, high = span(first, (second.p1, second.p2))
    start = max(0.0, low)
    end = min(math.hypot(first.dx(), first.dy()), high)

    # metal lying between the two edges shields that part of the run
    between = blocked & db.Region(pair.polygon(0))
    cuts = sorted(span(first, polygon.each_point_hull()) for polygon in between.each())
    longest = 0.0
    for begin, finish in cuts:
        longest = max(longest, min(begin, end) - start)
        start = max(start, finish)
    return max(longest, end - start)


def facing_pairs(metal, rule, dbu):
    width = steps(rule.width, dbu)
    if width % 2:
        raise MarginError(f"{rule.name} width {rule.width} um is not an even number of grid steps at dbu {dbu}")

    wide = metal.sized(-width // 2).sized(width // 2)
    if wide.is_empty():
        return None

    run = steps(rule.run, dbu)
    reach = steps(rule.space + REACH, dbu)
    edges = metal.edges() & wide.edges()
    pairs = edges.separation_check(metal.edges(), reach, False, db.Edges.Projection, None, run + 1, None)
    blocked = metal & pairs.polygons()
    return [pair for pair in pairs.each() if free_run(pair, blocked) > run]


def wide_figure(layout, top, rules):
    dbu = layout.dbu
    metals = {}
    wide_layers = []
    worst = None
    for rule in rules:
        if rule.gds not in metals:
            metals[rule.gds] = drawn(layout, top, rule.gds)
        pairs = facing_pairs(metals[rule.gds], rule, dbu)
        if pairs is None:
            continue
        if rule.layer not in wide_layers:
            wide_layers.append(rule.layer)
        space = steps(rule.space, dbu)
        for pair in pairs:
            if worst is None or pair.distance() - space < worst[0]:
                worst = (pair.distance() - space, rule, pair)

    if not wide_layers:
        return Figure("no wide line")
    if worst is None:
        layers = ", ".join(wide_layers)
        return Figure(f"wide lines on {layers} with no facing neighbour within {REACH:.3f} um beyond the rule space")

    margin, rule, pair = worst
    where = place(pair.bbox().center(), dbu)
    text = f"wide-line worst margin {um(margin, dbu)} um ({rule.name} on {rule.layer} at {where})"
    if margin >= 0:
        return Figure(text)
    space = um(pair.distance(), dbu)
    return Figure(text, f"{rule.name} margin {um(margin, dbu)} um, space {space} um on {rule.layer} at {where}")


def measure(path, kit, rules):
    layout, top = read_top(path)
    return top.name, (tap_figure(layout, top, kit), wide_figure(layout, top, rules))


# COMMAND LINE

def gds_files(path):
    path = Path(path)
    if not path.is_dir():
        return [path]
    found = sorted(path.glob("*.gds"))
    if not found:
        raise MarginError(f"{path}: no *.gds file in folder")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m nyatile.cells.rule_margins",
        description="Measure the LU.b and wide-line spacing margins of layouts on a kit that states those rules.",
    )
    parser.add_argument("--kit", required=True, help="kit whose description holds the rules, such as ihp-sg13g2")
    parser.add_argument("paths", nargs="+", metavar="PATH", help="a GDS file or a folder of them")
    arguments = parser.parse_args(argv)

    try:
        kit = get_kit(arguments.kit)
        dotted(kit, "tap_distance")
        rules = wide_rules(kit)
    except KitError as error:
        print(f"error: {error}")
        return 2

    cells = violations = errors = 0
    for path in arguments.paths:
        try:
            files = gds_files(path)
        except MarginError as error:
            print(f"error: {error}")
            errors += 1
            continue

        for gds in files:
            try:
                cell, figures = measure(gds, kit, rules)
            except (MarginError, KitError, RuntimeError) as error:
                print(f"error: {error}")
                errors += 1
                continue

            cells += 1
            print(f"{cell}: {'; '.join(figure.text for figure in figures)}")
            for figure in figures:
                if figure.violation:
                    print(f"violation: {cell} {figure.violation}")
                    violations += 1

    print(f"rule margins: {cells} cells measured, {violations} violations, {errors} unreadable inputs")
    if errors:
        return 2
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
