import os
from dataclasses import dataclass, field
from pathlib import Path


class KitError(LookupError):
    pass


@dataclass(frozen=True)
class Rule:
    value: float           # um, or um2 for areas
    source: str            # file below the kit folder in $PDK_ROOT
    rule: str              # the rule name as that file writes it


@dataclass(frozen=True)
class DeviceModel:
    model: str             # name in the kit's SPICE libraries
    prefix: str            # X for subcircuit models, M or R for primitives
    terminals: tuple       # order on the instance line
    params: tuple = ("w", "l")


@dataclass
class Kit:
    name: str
    signoff_kit: str
    grid: float
    layers: dict
    pin_purpose: dict
    rules: dict
    devices: dict
    row_height: float
    row_site: tuple = ()        # technology LEF below the kit folder, and the site whose height is row_height
    layer_file: str = ""
    layer_names: dict = field(default_factory=dict)
    layer_map: str = ""         # the kit's stream layer map, where it has one
    pin_names: dict = field(default_factory=dict)   # label and pin purposes as the layer properties name them
    ring_layers: dict = field(default_factory=dict)
    derived: dict = field(default_factory=dict)
    resistor_widths: dict = field(default_factory=dict)
    min_device: dict = field(default_factory=dict)
    local: str = ""             # local interconnect between the contact and met1, with its own cut
    local_cut: str = ""
    implants: dict = field(default_factory=dict)    # nmos, pmos, substrate and well: layer or None
    res_marks: tuple = ()       # (layer, enclosure in um, "strip" or "body") around the resistor strip
    size_unit: str = ""         # suffix of w and l on a device line
    res_unit: tuple = ()        # w and l of the ladder's unit segment of about 100 ohm
    res_wide: tuple = ()        # w and l of a long, narrower segment
    junction_length: float = 0  # contacted source or drain of one finger, um; 0 where the model sizes its own junctions
    operating_point: dict = field(default_factory=dict)   # ngspice's names for the nmos model's operating point
    transient_options: str = ""  # ngspice options of the studies' transient decks

    def has(self, name):
        return name in self.layers

    def rule(self, name):
        try:
            return self.rules[name].value
        except KeyError:
            raise KitError(f"kit {self.name} has no rule {name!r}") from None

    def layer(self, name):
        try:
            return self.layers[name]
        except KeyError:
            raise KitError(f"kit {self.name} has no layer {name!r}") from None

    def device(self, kind):
        try:
            return self.devices[kind]
        except KeyError:
            raise KitError(f"kit {self.name} has no device {kind!r}") from None

    def root(self):
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise KitError("PDK_ROOT is not set")
        return Path(pdk_root) / self.name
