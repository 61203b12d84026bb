from .base import DeviceModel, Kit, KitError, Rule

KITS = ("sky130A", "ihp-sg13g2")


def get_kit(name):
    if name == "sky130A":
        from .sky130A import KIT
        return KIT
    if name == "ihp-sg13g2":
        from .ihp_sg13g2 import KIT
        return KIT
    raise KitError(f"unknown kit {name!r}: known kits are {', '.join(KITS)}")


__all__ = ["DeviceModel", "Kit", "KitError", "KITS", "Rule", "get_kit"]
