import re

import pytest

from nyatile.cells.circuit import CircuitError
from nyatile.cells.spice import subcircuit
from nyatile.comparator.circuit import Design, Device, NandLatch, Resistor, StaticStage, StrongArm, comparator, halved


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


def test_averaged_stage_holds_half_a_resistor_toward_each_neighbour(kit):
    circuit = comparator(kit, design(kit, Resistor(kit.res_unit[0], 1.0)))
    pins = {"p1p_above", "p1n_above", "p1p_below", "p1n_below"}
    assert pins <= set(circuit.ports) and not {"p1p", "p1n"} & set(circuit.ports)
    averaging = [device for device in circuit.devices if device.name.startswith("S1R")]
    assert sorted((device.nets["p"], device.nets["n"]) for device in averaging) == [
        ("p1n", "p1n_above"), ("p1n", "p1n_below"), ("p1p", "p1p_above"), ("p1p", "p1p_below")]
    assert {device.params["l"] for device in averaging} == {0.5}


def test_a_half_of_even_segments_takes_half_of_them_and_of_odd_ones_half_their_length():
    assert halved(Resistor(0.35, 45.0, 4), 0.005) == Resistor(0.35, 45.0, 2)
    assert halved(Resistor(0.35, 45.0, 3), 0.005) == Resistor(0.35, 22.5, 3)
    assert halved(Resistor(0.5, 24.01), 0.005) == Resistor(0.5, 12.005)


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

    text = (Path(__file__).resolve().parents[1] / "nyatile/comparator/string.py").read_text()
    assert not re.search(r"^from \.+study|^import .*study", text, re.M)
    assert re.search(r"^from \.circuit import .*\bcomparator\b", text, re.M)


# A BLEED BESIDE THE LOADS

def bled_design(kit):
    from dataclasses import replace

    from nyatile.comparator.circuit import Bleed
    base = design(kit)
    bleed = Bleed(Device(2.0, 0.5), Device(1.0, 2.0), Device(1.0, 0.5))
    return replace(base, stages=(replace(base.stages[0], bleed=bleed),))


def test_a_bleed_puts_a_pmos_from_the_supply_on_each_output_on_the_pbias_line(kit):
    circuit = comparator(kit, bled_design(kit))
    bleeds = [device for device in circuit.devices if device.name.startswith("S1P")]
    assert sorted(device.nets["d"] for device in bleeds) == ["p1n", "p1p"]
    assert {(device.kind, device.nets["g"], device.nets["s"], device.nets["b"]) for device in bleeds} == {
        ("pmos", "pbias", "vdda", "vdda")}
    assert circuit.ports[-1] == "pbias"


def test_a_stage_without_a_bleed_has_no_pbias_port(kit):
    assert "pbias" not in comparator(kit, design(kit)).ports


def test_the_bias_reference_of_a_bleed_sets_pbias_from_the_tail_line(kit):
    from nyatile.comparator.designs import bias_reference, reference_instance
    circuit = bias_reference(kit, bled_design(kit))
    assert circuit.ports == ["bias", "pbias", "vdda", "vss"]
    nets = {device.name: (device.kind, device.nets["d"], device.nets["g"], device.nets["s"]) for device in circuit.devices}
    assert nets["XM1"] == ("nmos", "pbias", "bias", "vss")
    assert nets["XP1"] == ("pmos", "pbias", "pbias", "vdda")
    assert reference_instance(bled_design(kit)) == "xbias bias pbias vdda_ref 0 cmp_test_bias"
    assert reference_instance(design(kit)) == "xbias bias 0 cmp_test_bias"
    assert bias_reference(kit, design(kit)).ports == ["bias", "vss"]
