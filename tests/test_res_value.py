import os
import re
import subprocess

import pytest

from nyatile.cells.primitives import res_strip
from nyatile.cells.spice import subcircuit

DECK = """* res_strip_unit series resistance
.lib {lib} tt
{subckt}
xstrip t0 0 0 0 0 0 res_strip_unit
vtest t0 0 0.1
.control
op
print -0.1 / i(vtest)
.endc
.end
"""


def head_and_body(w, l):
    """Per-segment resistance from the kit's res_high_po model text at its typical values."""
    weff = w - 0.001
    return 345.8312 / (weff + 0.1558) + 317.3885 * (l + 0.247) / weff


def test_unit_segment_is_about_100_ohm(sky130, tmp_path):
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT must name the process kits"
    primitive = res_strip(sky130, 5.73, 0.51, segments=4, name="res_strip_unit")
    lib = sky130.root() / "libs.tech/combined/sky130.lib.spice"
    deck = tmp_path / "res.sp"
    # every tap but t0 tied to ground leaves only R1 between t0 and ground
    deck.write_text(DECK.format(lib=lib, subckt=subcircuit(primitive.circuit)))
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=120,
                            cwd=tmp_path)
    match = re.search(r"-0\.1 / i\(vtest\)\s*=\s*([-+\d.eE]+)", result.stdout)
    assert match, result.stdout[-2000:] + result.stderr[-2000:]
    simulated = float(match.group(1))
    hand = head_and_body(5.73, 0.51)
    assert hand == pytest.approx(100.7, abs=0.1)
    assert simulated == pytest.approx(hand, rel=0.02)
