import re

import pytest

from nyatile.cells.circuit import CircuitError
from nyatile.cells.spice import subcircuit
from nyatile.comparator.circuit import Design, Device, NandLatch, Resistor, StaticStage, StrongArm, comparator


def design(kit, average=None, stages=1):
    short = kit.min_device["nmos"][1]
    stage = StaticStage(Device(4.0, 1.0, 2), Device(2.0, 2.0), Resistor(kit.res_unit[0], 2.0, 3), average)
    latch = StrongArm(Device(2.0, 0.5), Device(2.0, short), Device(1.0, short), Device(1.0, short), Device(0.5, short))
    return Design("cmp_test", (stage,) * stages, latch, NandLatch(Device(0.5, short), Device(0.5, short)))


def devices(text):
    return [line.split() for line in text.split("\n") if line.startswith("X")]


def test_cross_pairing_puts_vinp_and_rn_on_one_output(kit):
    text = subcircuit(comparator(kit, design(kit)))
    gates = {}
    for words in devices(text):
        if words[0].startswith("XS1") and words[0][3] in "ABCD":
            gates.setdefault(words[1], set()).add(words[2])
    assert gates == {"p1n": {"vinp", "rn"}, "p1p": {"rp", "vinn"}}


def test_fingers_are_repeated_instances_and_no_multiplier(kit):
    text = subcircuit(comparator(kit, design(kit)))
    assert not re.search(r"\bm\s*=", text)
    pair = [words for words in devices(text) if words[0].startswith("XS1A")]
    assert len(pair) == 2
    loads = [words for words in devices(text) if words[0].startswith("XS1L")]
    assert len(loads) == 6


def test_averaged_stage_has_its_neighbour_ports(kit):
    circuit = comparator(kit, design(kit, Resistor(kit.res_unit[0], 1.0)))
    assert {"p1p", "p1n", "p1p_next", "p1n_next"} <= set(circuit.ports)
    averaging = [device for device in circuit.devices if device.name.startswith("S1R")]
    assert {device.nets["n"] for device in averaging} == {"p1p_next", "p1n_next"}


def test_two_stages_chain_and_the_latch_reads_the_last(kit):
    circuit = comparator(kit, design(kit, stages=2))
    latch = [device for device in circuit.devices if device.name.startswith("LI")]
    assert {device.nets["g"] for device in latch} == {"p2p", "p2n"}


def test_comparator_without_stages_is_refused(kit):
    base = design(kit)
    with pytest.raises(CircuitError, match="at least one preamp stage"):
        comparator(kit, Design("cmp_test", (), base.latch, base.hold))


def test_sky130_devices_carry_their_junctions_and_ihp_leaves_them_to_the_model(sky130, ihp):
    line = next(line for line in subcircuit(comparator(sky130, design(sky130))).split("\n") if line.startswith("XS1A1"))
    assert line.endswith("w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58")
    line = next(line for line in subcircuit(comparator(ihp, design(ihp))).split("\n") if line.startswith("XS1A1"))
    assert line.endswith("w=4u l=1u")


def test_junction_length_is_the_drawn_contacted_region(sky130):
    region = sky130.rule("licon_size") + 2 * max(sky130.rule("licon_gate_space"), sky130.rule("diff_licon_end"))
    assert sky130.junction_length == pytest.approx(region, abs=0.005)


# PACKAGE LAYOUT

def test_the_cell_modules_do_not_reach_into_the_studies():
    import re
    from pathlib import Path

    folder = Path(__file__).resolve().parents[1] / "nyatile" / "comparator"
    for path in folder.glob("*.py"):
        assert not re.search(r"^from \.study|^from \.+comparator\.study|import .*study", path.read_text(), re.M), path.name


def test_the_string_netlister_calls_down_into_the_cell_only():
    from pathlib import Path

    text = (Path(__file__).resolve().parents[1] / "nyatile/comparator/study/string.py").read_text()
    siblings = [line for line in text.split("\n") if line.startswith("from .") and not line.startswith("from ..")]
    assert siblings == []
    assert re.search(r"^from \.\.circuit import .*\bcomparator\b", text, re.M)
