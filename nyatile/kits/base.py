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
    layer_file: str = ""
    layer_names: dict = field(default_factory=dict)
    ring_layers: dict = field(default_factory=dict)
    derived: dict = field(default_factory=dict)
    resistor_widths: dict = field(default_factory=dict)
    min_device: dict = field(default_factory=dict)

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
