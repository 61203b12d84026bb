import argparse
import math
import random
import sys
from pathlib import Path

from ..kits import KitError, get_kit
from .build import BuildError, check_out, views, write
from .circuit import CircuitError
from .layout import LayoutError
from .primitives import cc_pair, mirror, mos_array, res_strip
from .primitives.base import (LARGEST_SIZE, MOST_DUMMIES, MOST_FINGERS, MOST_PAIR_UNITS, MOST_RATIO_STEP,
                              MOST_SEGMENTS)

SEED = 20261224
COUNT = 12
FAMILIES = ("mos_array", "cc_pair", "mirror", "res_strip")
CONFIGS = {                     # the locked limits that give kind and kit, and the run's name
    "sky130A": ("signoff/flash_sky130.limits.toml", "random_sky130"),
    "ihp-sg13g2": ("signoff/flash_ihp.limits.toml", "random_ihp"),
}


# RANDOM PARAMETERS

def size(rng, kit, least, most):
    """A size on the kit grid, spread evenly on a log scale from least to most, so small and large both come up."""
    grid = kit.grid
    value = math.exp(rng.uniform(math.log(least), math.log(most)))
    steps = min(max(round(value / grid), math.ceil(least / grid - 1e-9)), math.floor(most / grid + 1e-9))
    return round(steps * grid, 3)


def count(rng, least, most, even=False):
    """A count spread evenly on a log scale from least to most."""
    value = round(math.exp(rng.uniform(math.log(least + 1), math.log(most + 1)))) - 1
    value = min(max(value, least), most)
    if even and value % 2:
        value = value + 1 if value < most else value - 1
    return value


def transistor(rng, kit):
    kind = rng.choice(["nmos", "pmos"])
    least_w, least_l = kit.min_device[kind]
    most_w, most_l = LARGEST_SIZE[kind]
    return {"kind": kind, "w": size(rng, kit, least_w, most_w), "l": size(rng, kit, least_l, most_l),
            "dummies": count(rng, 0, MOST_DUMMIES)}


def mos_array_parameters(rng, kit):
    given = transistor(rng, kit)

    # a strip ties one side only, so it is drawn where the far finger edge stays within the tie distance
    strip = given["w"] <= kit.rule("tap_distance") / 2
    given["tie"] = rng.choice(["strip", "ring"]) if strip else "ring"
    given["fingers"] = count(rng, 2, MOST_FINGERS, even=True)
    return given


def cc_pair_parameters(rng, kit):
    given = transistor(rng, kit)
    given["units"] = count(rng, 2, MOST_PAIR_UNITS, even=True)
    given["rows"] = rng.choice([1, 2])
    return given


def mirror_parameters(rng, kit):
    given = transistor(rng, kit)
    ratio = (count(rng, 1, MOST_RATIO_STEP), count(rng, 1, MOST_RATIO_STEP))
    given["ratio"] = ratio
    given["units"] = count(rng, 1, MOST_FINGERS // (2 * sum(ratio)))
    return given


def res_strip_parameters(rng, kit):
    least_w, least_l = kit.min_device["res"]
    most_w, most_l = LARGEST_SIZE["res"]
    widths = sorted(kit.resistor_widths)
    w = rng.choice(widths) if widths else size(rng, kit, least_w, most_w)
    return {"w": w, "l": size(rng, kit, least_l, most_l), "segments": count(rng, 1, MOST_SEGMENTS),
            "dummies": count(rng, 0, MOST_DUMMIES)}


GENERATORS = {
    "mos_array": (mos_array, mos_array_parameters),
    "cc_pair": (cc_pair, cc_pair_parameters),
    "mirror": (mirror, mirror_parameters),
    "res_strip": (res_strip, res_strip_parameters),
}


# THE DRAW

def choices(kit, seed=SEED, number=COUNT):
    """Family and parameters of each cell, every family first and then at random."""
    rng = random.Random(f"{seed} {kit.name}")
    families = list(FAMILIES) + [rng.choice(FAMILIES) for _ in range(number - len(FAMILIES))]
    drawn = []
    for index, family in enumerate(families):
        parameters = GENERATORS[family][1](rng, kit)
        drawn.append((family, {**parameters, "name": f"random_{index:02d}_{family}"}))
    return drawn


def draw(kit, seed=SEED, number=COUNT):
    return [GENERATORS[family][0](kit, **parameters) for family, parameters in choices(kit, seed, number)]


def signoff_config(kit, names, out):
    """A configuration for `signoff run --only drc` over the drawn cells."""
    limits, name = CONFIGS[kit.name]
    cells = ", ".join(f'"{cell}"' for cell in names)
    return (f'include = "{limits}"\n'
            f'name = "{name}"\n\n'
            "[library]\n"
            f"cells = [{cells}]\n"
            f'layout = "{out}/{{cell}}.gds"\n'
            f'schematic = "{out}/{{cell}}.spice"\n')


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nyatile.cells.random_draw")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--count", type=int, default=COUNT)
    args = parser.parse_args(argv)

    try:
        kit = get_kit(args.kit)
        drawn = choices(kit, args.seed, args.count)
        check_out(args.out, [parameters["name"] for _, parameters in drawn])
        cells = views([GENERATORS[family][0](kit, **parameters) for family, parameters in drawn])
        write(cells, args.out)
        Path(args.out, "random.toml").write_text(signoff_config(kit, [name for name, _, _ in cells], args.out))
    except (BuildError, CircuitError, KitError, LayoutError, OSError) as refusal:
        print(f"random_draw: {refusal}", file=sys.stderr)
        return 1

    for family, parameters in drawn:
        given = ", ".join(f"{key}={value!r}" for key, value in parameters.items() if key != "name")
        print(f"drew {args.out}/{parameters['name']}: {family}({given})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
