import json

import klayout.db as db


GDS_HEADER = b"\x00\x06\x00\x02"


class LayoutError(ValueError):
    pass


def nm(value):
    return int(round(value * 1000))


class Canvas:
    """One cell in nanometre integers, refusing anything off the kit's grid."""

    def __init__(self, kit, name):
        self.kit = kit
        self.name = name
        self.grid = nm(kit.grid)
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.rings = []
        self.ports = {}
        self.gates = {}
        self.offset = (0, 0)
        self.labels = True
        self._layers = {}

    def rule(self, name):
        return nm(self.kit.rule(name))

    def rule_area(self, name):
        """An area rule in square nanometres."""
        return int(round(self.kit.rule(name) * 1e6))

    def derived(self, name):
        return nm(self.kit.derived[name])

    def index(self, name, purpose=None):
        key = (name, purpose)
        if key not in self._layers:
            if purpose is None:
                number, datatype = self.kit.layer(name)
            else:
                label, pin = self.kit.pin_purpose[name]
                number, datatype = label if purpose == "label" else pin
            self._layers[key] = self.layout.layer(number, datatype)
        return self._layers[key]

    def _on_grid(self, *values):
        for value in values:
            if value % self.grid:
                raise LayoutError(f"{self.name}: coordinate {value / 1000} um is off the {self.grid / 1000} um grid")

    def box(self, layer, x1, y1, x2, y2):
        dx, dy = self.offset
        x1, x2 = sorted((int(x1) + dx, int(x2) + dx))
        y1, y2 = sorted((int(y1) + dy, int(y2) + dy))
        if x1 == x2 or y1 == y2:
            raise LayoutError(f"{self.name}: empty box on {layer}")
        self._on_grid(x1, y1, x2, y2)
        self.cell.shapes(self.index(layer)).insert(db.Box(x1, y1, x2, y2))
        return (x1 - dx, y1 - dy, x2 - dx, y2 - dy)

    def absolute(self, box):
        dx, dy = self.offset
        return (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy)

    def pin(self, layer, net, box):
        if not self.labels:
            return
        x1, y1, x2, y2 = self.absolute(box)
        self.cell.shapes(self.index(layer, "pin")).insert(db.Box(x1, y1, x2, y2))
        x = (x1 + x2) // 2 // self.grid * self.grid
        y = (y1 + y2) // 2 // self.grid * self.grid
        self.cell.shapes(self.index(layer, "label")).insert(db.Text(net, db.Trans(x, y)))
        self.ports.setdefault(net, []).append((layer, box))

    def bbox(self, layers):
        """The extent of the named layers, of those that the kit has."""
        box = db.Box()
        for name in layers:
            if self.kit.has(name):
                box += self.cell.bbox(self.index(name))
        return box

    def ring(self, kind, loops):
        self.rings.append({"kind": kind, "layers": loops})

    def write(self, path):
        self.layout.write(str(path))
        if self.rings:
            manifest = {
                "cell": self.name,
                "kit": self.kit.name,
                "rings": [
                    {"kind": ring["kind"], "layers": {
                        name: {"gds": list(self.kit.layer(name)),
                               "outer": [v / 1000 for v in outer],
                               "inner": [v / 1000 for v in inner]}
                        for name, (outer, inner) in ring["layers"].items()}}
                    for ring in self.rings],
            }
            ring_path = str(path).removesuffix(".gds") + ".rings.json"
            with open(ring_path, "w") as handle:
                json.dump(manifest, handle, indent=1)


def read_gds(path, error):
    """The layout in a GDS file, or `error` raised with the reason it cannot be read."""
    try:
        with open(path, "rb") as stream:
            header = stream.read(len(GDS_HEADER))
    except FileNotFoundError:
        raise error(f"{path}: no such GDS file") from None
    except OSError as failure:
        raise error(f"{path}: cannot read GDS: {failure}") from None

    # The reader picks the format from the content and would take some garbage as DXF or CIF,
    # so anything that does not open with a GDS header record is refused before it gets there.
    if header != GDS_HEADER:
        raise error(f"{path}: not a GDS file")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as failure:
        raise error(f"{path}: cannot read GDS: {failure}") from None
    return layout
