import os
import re
from dataclasses import dataclass
from pathlib import Path

from .base import KitError


@dataclass(frozen=True)
class Corner:
    name: str
    process: str           # tt ss ff sf fs
    temp: float            # Celsius
    res: str = "typ"       # typ, low or high
    cap: str = "typ"
    nominal_supply: bool = False


# the gated corners of the sign-off configurations, then the crossings
CORNERS = {corner.name: corner for corner in (
    Corner("tt", "tt", 27),
    Corner("ss_hot", "ss", 125, "high", "high"),
    Corner("ff_cold", "ff", -40, "low", "low"),
    Corner("ss_cold", "ss", -40),
    Corner("ff_hot", "ff", 125),
    Corner("sf_cold", "sf", -40),
    Corner("sf_hot", "sf", 125),
    Corner("fs_cold", "fs", -40),
    Corner("fs_hot", "fs", 125),
    Corner("ss_low_rc", "ss", 27, "low", "low"),
    Corner("ff_high_rc", "ff", 27, "high", "high"),
    Corner("tt_nominal_supply", "tt", 27, nominal_supply=True),
)}

REDUCED_SUPPLY = {"sky130A": 1.5, "ihp-sg13g2": 1.08}
NOMINAL_SUPPLY = {"sky130A": 1.8, "ihp-sg13g2": 1.2}


def corner(name):
    try:
        return CORNERS[name]
    except KeyError:
        raise KitError(f"unknown corner {name!r}: known corners are {', '.join(CORNERS)}") from None


def supply(kit, corner):
    table = NOMINAL_SUPPLY if corner.nominal_supply else REDUCED_SUPPLY
    return table[kit.name]


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    return Path(root)


# SKY130A

def sky130_section(path, name):
    """The cards of a section of the kit's combined library, with its sections and includes as whole paths."""
    match = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", path.read_text(), re.S | re.M)
    if not match:
        raise KitError(f"{path} has no section {name}")
    for line in match[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from sky130_section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {(path.parent / words[1]).resolve()}"
        elif line.startswith("."):
            yield line


def sky130_cards(corner, mismatch):
    folder = pdk_root() / "sky130A/libs.tech/combined"
    section = corner.process + ("_mm" if mismatch else "")
    text = "\n".join(sky130_section(folder / "sky130.lib.spice", section))

    # the kit pairs its passive corners with typical transistors only, so they are swapped in here
    if corner.res != "typ":
        text = text.replace("res_nom", f"res_{corner.res}").replace("cap_nom", f"cap_{corner.cap}")
        text = text.replace("res_typical__cap_typical", f"res_{corner.res}__cap_{corner.cap}")
    return text.split("\n")


# IHP-SG13G2

def ihp_cards(corner, mismatch):
    folder = pdk_root() / "ihp-sg13g2/libs.tech/ngspice/models"
    end = "_mismatch" if mismatch else ""
    res = {"typ": "typ", "high": "wcs", "low": "bcs"}[corner.res]
    return [f".lib {folder}/cornerMOSlv.lib mos_{corner.process}{end}",
            f".lib {folder}/cornerRES.lib res_{res}{end}"]


# DECK HEADER

def model_cards(kit, corner, mismatch=False):
    """The kit's model sections written out with whole paths, which ngspice loads in a fraction of a second.

    A .lib card naming the combined sky130A library takes about 5.5 s a start instead, because ngspice
    reads every section of it.
    """
    if kit.name == "sky130A":
        return sky130_cards(corner, mismatch)
    if kit.name == "ihp-sg13g2":
        return ihp_cards(corner, mismatch)
    raise KitError(f"no model library for kit {kit.name!r}")


def header(kit, corner, seed=None):
    """Models, temperature and vdd for a corner; a seed of 1 or more draws one mismatch sample."""
    lines = model_cards(kit, corner, seed is not None)
    lines += [f".option seed={seed or 1}", f".temp {corner.temp}", f".param vdd={supply(kit, corner)}"]
    return "\n".join(lines) + "\n"


def spiceinit(kit):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    if kit.name == "sky130A":
        lines.append("set ngbehavior=hsa")
    else:
        osdi = pdk_root() / "ihp-sg13g2/libs.tech/ngspice/osdi"
        lines += [f"osdi {path}" for path in sorted(osdi.glob("*.osdi"))]
    return "\n".join(lines) + "\n"
