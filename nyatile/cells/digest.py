import argparse
import hashlib
import sys
from pathlib import Path

from ..kits import KitError, get_kit
from .build import library
from .spice import subcircuit


def shape_key(shape, trans):
    if shape.is_text():
        text = shape.text.transformed(trans)
        return f"text {text.string} {text.trans.disp.x} {text.trans.disp.y}"
    polygon = shape.polygon.transformed(trans)
    return "polygon " + " ".join(f"{point.x},{point.y}" for point in polygon.each_point_hull())


def layer_digest(layout, cell):
    """One line a layer: its number and datatype, the count of shapes and a hash of the sorted shapes."""
    lines = []
    for index in layout.layer_indexes():
        keys = sorted(shape_key(item.shape(), item.trans()) for item in cell.begin_shapes_rec(index).each())
        if not keys:
            continue
        info = layout.get_info(index)
        digest = hashlib.sha256("\n".join(keys).encode()).hexdigest()[:20]
        lines.append(f"{info.layer}/{info.datatype} shapes={len(keys)} sha256={digest}")
    return "\n".join(sorted(lines, key=lambda line: tuple(int(part) for part in line.split()[0].split("/")))) + "\n"


def primitive_views(primitive):
    """The netlist and the per-layer shape digest of one primitive."""
    canvas = primitive.layout()
    return subcircuit(primitive.circuit), layer_digest(canvas.layout, canvas.cell)


def write(kit_name, out):
    kit = get_kit(kit_name)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for primitive in library(kit):
        netlist, digest = primitive_views(primitive)
        (out / f"{primitive.name}.spice").write_text(netlist)
        (out / f"{primitive.name}.digest").write_text(digest)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nyatile.cells.digest")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        write(args.kit, args.out)
    except KitError as failure:
        print(f"digest: {failure}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
