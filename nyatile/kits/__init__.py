from .base import DeviceModel, Kit, KitError, Rule


def get_kit(name):
    if name == "sky130A":
        from .sky130A import KIT
        return KIT
    raise KitError(f"unknown kit {name!r}: known kits are sky130A")


__all__ = ["DeviceModel", "Kit", "KitError", "Rule", "get_kit"]
