import argparse
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .layout import read_gds

MANIFEST_SUFFIX = ".rings.json"


class RingCheckError(Exception):
    pass


@dataclass(frozen=True)
class RingLayer:
    name: str
    gds: tuple
    outer: tuple
    inner: tuple


@dataclass(frozen=True)
class Ring:
    index: int
    kind: str
    layers: tuple


@dataclass(frozen=True)
class RingResult:
    cell: str
    ring: int
    kind: str
    layer: str
    ok: bool
    message: str

    def line(self):
        return f"{self.cell} ring {self.ring} {self.kind} {self.layer}: {self.message}"


# MANIFEST

def require(mapping, key, where):
    if not isinstance(mapping, dict):
        raise RingCheckError(f"{where} is not an object")
    if key not in mapping:
        raise RingCheckError(f"{where} lacks {key!r}")
    return mapping[key]


def require_name(value, where):
    if not isinstance(value, str) or not value:
        raise RingCheckError(f"{where} is not a name: {value!r}")
    return value


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def parse_gds(value, where):
    if (not isinstance(value, list) or len(value) != 2
            or not all(isinstance(n, int) and not isinstance(n, bool) and 0 <= n <= 65535 for n in value)):
        raise RingCheckError(f"{where} gds is not a layer and datatype: {value!r}")
    return tuple(value)


def parse_box(value, where):
    if not isinstance(value, list) or len(value) != 4 or not all(is_number(n) for n in value):
        raise RingCheckError(f"{where} is not four numbers: {value!r}")
    x1, y1, x2, y2 = value
    if not (x1 < x2 and y1 < y2):
        raise RingCheckError(f"{where} is not a box with x1 < x2 and y1 < y2: {value!r}")
    return tuple(float(n) for n in value)


def parse_layer(name, entry, where):
    gds = parse_gds(require(entry, "gds", where), where)
    outer = parse_box(require(entry, "outer", where), f"{where} outer")
    inner = parse_box(require(entry, "inner", where), f"{where} inner")
    if not (outer[0] < inner[0] and outer[1] < inner[1] and inner[2] < outer[2] and inner[3] < outer[3]):
        raise RingCheckError(f"{where} inner box {list(inner)} is not strictly inside outer box {list(outer)}")
    return RingLayer(name, gds, outer, inner)


def parse_ring(index, entry):
    where = f"ring {index}"
    kind = require_name(require(entry, "kind", where), f"{where} kind")
    layers = require(entry, "layers", where)
    if not isinstance(layers, dict) or not layers:
        raise RingCheckError(f"{where} layers is not a non-empty object")
    return Ring(index, kind, tuple(parse_layer(name, layers[name], f"{where} layer {name}") for name in layers))


def read_manifest(manifest_path):
    path = Path(manifest_path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise RingCheckError(f"{path}: no such manifest") from None
    except (OSError, UnicodeDecodeError) as error:
        raise RingCheckError(f"{path}: cannot read manifest: {error}") from None

    try:
        manifest = json.loads(text)
    except json.JSONDecodeError as error:
        raise RingCheckError(f"{path}: manifest is not JSON: {error}") from None

    try:
        cell = require_name(require(manifest, "cell", "manifest"), "manifest cell")
        require_name(require(manifest, "kit", "manifest"), "manifest kit")
        rings = require(manifest, "rings", "manifest")
        if not isinstance(rings, list) or not rings:
            raise RingCheckError("manifest rings is not a non-empty list")
        return cell, tuple(parse_ring(index, entry) for index, entry in enumerate(rings))
    except RingCheckError as error:
        raise RingCheckError(f"{path}: {error}") from None


def gds_beside(manifest_path):
    path = Path(manifest_path)
    if not path.name.endswith(MANIFEST_SUFFIX) or path.name == MANIFEST_SUFFIX:
        raise RingCheckError(f"{path}: manifest name does not end in CELL{MANIFEST_SUFFIX}")
    return path.with_name(path.name[: -len(MANIFEST_SUFFIX)] + ".gds")


# LAYOUT

def decimals(dbu):
    return max(0, math.ceil(-math.log10(dbu) - 1e-9))


def format_box(box, dbu):
    digits = decimals(dbu)
    values = (box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu)
    return " ".join(f"{value:.{digits}f}" for value in values)


# CHECK

def check_layer(layout, drawn, cell, ring, layer):
    def result(ok, message):
        return RingResult(cell, ring.index, ring.kind, layer.name, ok, message)

    gds = "/".join(str(n) for n in layer.gds)
    if drawn.is_empty():
        return result(False, f"no shapes on {gds} in {cell}")

    outer = db.DBox(*layer.outer).to_itype(layout.dbu)
    inner = db.DBox(*layer.inner).to_itype(layout.dbu)
    annulus = db.Region(outer) - db.Region(inner)

    uncovered = annulus - drawn
    if not uncovered.is_empty():
        gaps = sorted((p.bbox() for p in uncovered.each_merged()), key=lambda b: (b.bottom, b.left, b.top, b.right))
        return result(False, "; ".join(f"gap at {format_box(box, layout.dbu)} um" for box in gaps))

    loop = list((drawn & annulus).each_merged())
    holes = sum(polygon.holes() for polygon in loop)
    if len(loop) != 1 or holes != 1:
        return result(False, f"loop on {gds} is {len(loop)} polygons with {holes} holes")

    return result(True, "closed")


def check_manifest(manifest_path):
    cell, rings = read_manifest(manifest_path)
    gds_path = gds_beside(manifest_path)
    layout = read_gds(gds_path, RingCheckError)

    top = layout.cell(cell)
    if top is None:
        raise RingCheckError(f"{gds_path}: no cell {cell!r}")

    # flattened shapes, once per layer
    drawn = {}
    results = []
    for ring in rings:
        for layer in ring.layers:
            if layer.gds not in drawn:
                index = layout.find_layer(*layer.gds)
                drawn[layer.gds] = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
            results.append(check_layer(layout, drawn[layer.gds], cell, ring, layer))
    return results


# COMMAND LINE

def manifests_in(path):
    path = Path(path)
    if not path.is_dir():
        return [path]
    found = sorted(path.glob("*" + MANIFEST_SUFFIX))
    if not found:
        raise RingCheckError(f"{path}: no *{MANIFEST_SUFFIX} manifest in folder")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m nyatile.cells.ring_check",
        description="Check that each guard ring in the manifests is a closed loop on every one of its layers.",
    )
    parser.add_argument("paths", nargs="+", metavar="PATH", help=f"a CELL{MANIFEST_SUFFIX} manifest or a folder of them")

    # argparse exits 2 on a usage error; return 1 instead so that every failure looks the same to the flow
    try:
        arguments = parser.parse_args(argv)
    except SystemExit as stop:
        return 0 if stop.code == 0 else 1

    closed = 0
    opened = 0
    errors = 0
    for path in arguments.paths:
        try:
            manifests = manifests_in(path)
        except RingCheckError as error:
            print(f"error: {error}")
            errors += 1
            continue

        for manifest in manifests:
            try:
                results = check_manifest(manifest)
            except RingCheckError as error:
                print(f"error: {error}")
                errors += 1
                continue

            for result in results:
                print(result.line())

            # a ring is closed only when every one of its layers is
            for index in sorted({result.ring for result in results}):
                if all(result.ok for result in results if result.ring == index):
                    closed += 1
                else:
                    opened += 1

    print(f"guard rings: {closed} closed, {opened} open")
    return 0 if closed and not opened and not errors else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
