import os
import re
import subprocess

import pytest

from nyatile.cells.primitives import res_strip
from nyatile.cells.spice import subcircuit

DECK = """* res_strip_unit series resistance
{load}
{subckt}
xstrip t0 0 0 0 0 0 res_strip_unit
vtest t0 0 0.1
.control
op
print -0.1 / i(vtest)
.endc
.end
"""


def sky130_segment(w, l):
    """Per-segment resistance from the kit's res_high_po model text at its typical values."""
    weff = w - 0.001
    return 345.8312 / (weff + 0.1558) + 317.3885 * (l + 0.247) / weff


def ihp_segment(w, l):
    """Per-segment resistance of rppd at res_typ: 260 ohm/sq over w + 6 nm, and 35e-6 ohm m / w at each end."""
    return 260.0 * l / (w + 0.006) + 2 * 35.0 / w


def simulate(kit, tmp_path):
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT must name the process kits"
    primitive = res_strip(kit, *kit.res_unit, segments=4, name="res_strip_unit")
    if kit.name == "sky130A":
        load = f".lib {kit.root() / 'libs.tech/combined/sky130.lib.spice'} tt"
    else:
        # rppd is an OSDI model, which ngspice must load before it reads the netlist
        models = kit.root() / "libs.tech/ngspice"
        load = f".lib {models / 'models/cornerRES.lib'} res_typ"
        (tmp_path / ".spiceinit").write_text(f"osdi {models / 'osdi/r3_cmc.osdi'}\n")
    deck = tmp_path / "res.sp"

    # every tap but t0 tied to ground leaves only R1 between t0 and ground
    deck.write_text(DECK.format(load=load, subckt=subcircuit(primitive.circuit)))
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=120, cwd=tmp_path)
    match = re.search(r"-0\.1 / i\(vtest\)\s*=\s*([-+\d.eE]+)", result.stdout)
    assert match, result.stdout[-2000:] + result.stderr[-2000:]
    return float(match.group(1))


def test_unit_segment_is_about_100_ohm_on_sky130(sky130, tmp_path):
    hand = sky130_segment(*sky130.res_unit)
    assert hand == pytest.approx(100.7, abs=0.1)
    assert simulate(sky130, tmp_path) == pytest.approx(hand, rel=0.02)


def test_unit_segment_is_about_100_ohm_on_ihp(ihp, tmp_path):
    hand = ihp_segment(*ihp.res_unit)
    assert hand == pytest.approx(99.8, abs=0.1)
    assert simulate(ihp, tmp_path) == pytest.approx(hand, rel=0.02)
