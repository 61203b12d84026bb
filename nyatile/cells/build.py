import argparse
import os
import sys
from pathlib import Path

from ..comparator.cell import comparator_cell, reference_cell
from ..comparator.decks import DECKS
from ..kits import KitError, get_kit
from .circuit import CircuitError
from .layout import LayoutError
from .primitives import cc_pair, mirror, mos_array, res_strip
from .spice import subcircuit

VIEWS = (".spice", ".gds", ".rings.json")


def library(kit):
    """The primitive cells that the sign-off configurations list, the same on every kit."""
    w_min = kit.min_device["nmos"][0]
    return [
        mos_array(kit, "nmos", w=1.0, l=0.15, fingers=4, name="mos_array_nmos"),
        mos_array(kit, "pmos", w=1.0, l=0.15, fingers=4, name="mos_array_pmos"),
        cc_pair(kit, "nmos", w=1.0, l=0.5, units=2, name="cc_pair_nmos"),
        cc_pair(kit, "nmos", w=1.0, l=0.5, units=2, rows=2, name="cc_pair_2d_nmos"),
        mirror(kit, "nmos", w=1.0, l=1.0, ratio=(1, 2), units=1, name="mirror_nmos"),
        res_strip(kit, *kit.res_unit, segments=4, name="res_strip_unit"),
        mos_array(kit, "nmos", w=1.0, l=0.15, fingers=4, tie="ring", name="ring_sub_nmos"),
        mos_array(kit, "pmos", w=1.0, l=0.15, fingers=4, tie="ring", name="ring_well_pmos"),

        # corners of the parameter ranges
        mos_array(kit, "nmos", w=w_min, l=0.15, fingers=2, name="mos_array_nmos_min"),
        mos_array(kit, "nmos", w=5.0, l=2.0, fingers=6, dummies=2, name="mos_array_nmos_long"),
        cc_pair(kit, "pmos", w=1.5, l=0.5, units=4, rows=2, name="cc_pair_2d_pmos"),
        mirror(kit, "pmos", w=2.0, l=0.5, ratio=(1, 1), units=1, name="mirror_pmos"),
        mirror(kit, "nmos", w=1.0, l=1.0, ratio=(1, 4), units=2, name="mirror_nmos_1to4"),
        res_strip(kit, *kit.res_wide, segments=8, dummies=2, name="res_strip_wide"),
    ]


def schematics(kit):
    """Cells that have a circuit and no drawing yet, written as netlists alone."""
    return [comparator_cell(kit), reference_cell(kit)]


class BuildError(ValueError):
    pass


def refuse_out(out, allowed):
    raise BuildError(f"out = {str(out)!r} is refused: {allowed}")


def check_out(out, names):
    """Refuses, before any cell is drawn, a folder that the views could not be written into."""
    if not str(out):
        refuse_out(out, "name the folder for the cells, such as build/sky130A")
    out = Path(out)
    if out.exists() and not out.is_dir():
        refuse_out(out, "a file of that name is there, and the cells need a folder")

    existing = next(folder for folder in (out, *out.parents) if folder.exists())
    if not existing.is_dir() or not os.access(existing, os.W_OK | os.X_OK):
        refuse_out(out, f"{str(existing)!r} cannot be written")

    # every view and every stale manifest must be a file if it is there at all
    targets = [out / f"{name}{suffix}" for name in names for suffix in VIEWS]
    targets += sorted(out.glob("*.rings.json")) if out.is_dir() else []
    for target in targets:
        if (target.exists() or target.is_symlink()) and not target.is_file():
            what = "a folder" if target.is_dir() else "not a file"
            refuse_out(out, f"{str(target)!r} is {what}, where a view is written")


def write(views, out):
    """The views of each cell, the stale ring manifests gone first; a failure is a BuildError. A cell without a
    drawing has its netlist alone."""
    out = Path(out)
    try:
        out.mkdir(parents=True, exist_ok=True)
        for stale in out.glob("*.rings.json"):
            stale.unlink()
        for name, netlist, canvas in views:
            (out / f"{name}.spice").write_text(netlist)
            if canvas is not None:
                canvas.write(out / f"{name}.gds")
    except OSError as failure:
        refuse_out(out, f"{str(failure.filename)!r} cannot be written ({failure.strerror})")


def views(primitives):
    """Netlist and drawing of each cell, in memory."""
    return [(primitive.name, subcircuit(primitive.circuit), primitive.layout()) for primitive in primitives]


def build(kit_name, out):
    """Every cell of the library drawn in memory first, so a refused cell leaves no file behind."""
    kit = get_kit(kit_name)
    primitives = library(kit)
    circuits = schematics(kit)
    check_out(out, [primitive.name for primitive in primitives] + [circuit.name for circuit in circuits])
    drawn = views(primitives) + [(circuit.name, subcircuit(circuit), None) for circuit in circuits]
    decks = {f"{bench}.sp": deck(kit.name) for bench, deck in DECKS.items()}
    write(drawn, out)
    write_decks(decks, out)
    return [name for name, _, _ in drawn] + list(decks)


def write_decks(decks, out):
    """The sign-off decks of the cells, which the configurations read from the build."""
    for name, text in decks.items():
        target = Path(out) / name
        if target.exists() and not target.is_file():
            refuse_out(out, f"{str(target)!r} is not a file, where a deck is written")
        try:
            target.write_text(text)
        except OSError as failure:
            refuse_out(out, f"{str(failure.filename)!r} cannot be written ({failure.strerror})")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nyatile.cells.build")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        names = build(args.kit, args.out)
    except (BuildError, CircuitError, KitError, LayoutError) as refusal:
        print(f"build: {refusal}", file=sys.stderr)
        return 2
    for name in names:
        print(f"built {args.out}/{name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
