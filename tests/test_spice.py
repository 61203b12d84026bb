import re

import pytest

from nyatile.cells.build import library
from nyatile.cells.circuit import Circuit, CircuitError
from nyatile.cells.primitives import cc_pair, mirror, mos_array, res_strip
from nyatile.cells.spice import subcircuit


def parse(text):
    lines = [line for line in text.splitlines() if line and not line.startswith("*")]
    header = lines[0].split()
    assert header[0] == ".subckt" and lines[-1].startswith(".ends")
    devices = {}
    for line in lines[1:-1]:
        words = line.split()
        params = dict(word.split("=") for word in words if "=" in word)
        nodes = [word for word in words[1:] if "=" not in word]
        devices[words[0]] = (nodes[:-1], nodes[-1], params)
    return header[1], header[2:], devices


def test_mos_array_subcircuit(sky130):
    name, ports, devices = parse(subcircuit(mos_array(sky130, "nmos", 1.0, 0.15, 4).circuit))
    assert ports == ["d", "g", "s", "b"]
    real = {key: value for key, value in devices.items() if not key.startswith("XD")}
    assert sorted(real) == ["XM1", "XM2", "XM3", "XM4"]
    assert {nodes[1] for nodes, _, _ in real.values()} == {"g"}
    assert sorted(tuple(sorted((nodes[0], nodes[2]))) for nodes, _, _ in real.values()) == [("d", "s")] * 4
    assert all(model == "sky130_fd_pr__nfet_01v8" for _, model, _ in devices.values())
    assert all(params == {"w": "1", "l": "0.15"} for _, _, params in devices.values())
    dummies = [nodes for key, (nodes, _, _) in devices.items() if key.startswith("XD")]
    assert dummies == [["s", "s", "s", "b"], ["s", "s", "s", "b"]]


def test_pmos_model(sky130):
    _, _, devices = parse(subcircuit(mos_array(sky130, "pmos", 2.0, 0.5, 2).circuit))
    assert {model for _, model, _ in devices.values()} == {"sky130_fd_pr__pfet_01v8"}


def test_cc_pair_subcircuit(sky130):
    _, ports, devices = parse(subcircuit(cc_pair(sky130, "nmos", 1.0, 0.5, units=2).circuit))
    assert ports == ["da", "db", "ga", "gb", "s", "b"]
    a = [nodes for key, (nodes, _, _) in devices.items() if key.startswith("XMA")]
    b = [nodes for key, (nodes, _, _) in devices.items() if key.startswith("XMB")]
    assert len(a) == len(b) == 4
    assert all(nodes == ["da", "ga", "s", "b"] for nodes in a)
    assert all(nodes == ["db", "gb", "s", "b"] for nodes in b)


def test_mirror_subcircuit(sky130):
    _, ports, devices = parse(subcircuit(mirror(sky130, "nmos", 1.0, 1.0, ratio=(1, 3), units=1).circuit))
    assert ports == ["ref", "out", "s", "b"]
    reference = [nodes for key, (nodes, _, _) in devices.items() if key.startswith("XMR")]
    output = [nodes for key, (nodes, _, _) in devices.items() if key.startswith("XMO")]
    assert len(reference) == 2 and len(output) == 6
    assert all(nodes == ["ref", "ref", "s", "b"] for nodes in reference)
    assert all(nodes == ["out", "ref", "s", "b"] for nodes in output)


def test_res_strip_subcircuit(sky130):
    _, ports, devices = parse(subcircuit(res_strip(sky130, 5.73, 0.51, segments=4).circuit))
    assert ports == ["t0", "t1", "t2", "t3", "t4", "b"]
    for index in range(4):
        nodes, model, params = devices[f"XR{index + 1}"]
        assert nodes == [f"t{index}", f"t{index + 1}", "b"]
        assert model == "sky130_fd_pr__res_high_po_5p73"
        assert params == {"l": "0.51"}
    assert devices["XDL0"][0] == ["b", "b", "b"] and devices["XDR0"][0] == ["b", "b", "b"]


def test_resistor_of_another_width_takes_the_general_model(sky130):
    circuit = Circuit("probe", sky130, ["a", "b", "sub"])
    circuit.add("R1", "res", {"p": "a", "n": "b", "b": "sub"}, w=2.0, l=1.0)
    _, _, devices = parse(subcircuit(circuit))
    assert devices["XR1"][1] == "sky130_fd_pr__res_high_po"


@pytest.mark.parametrize("primitive", library(__import__("nyatile.kits", fromlist=["get_kit"]).get_kit("sky130A")),
                         ids=lambda primitive: primitive.name)
def test_no_multiplier_anywhere(primitive):
    text = subcircuit(primitive.circuit)
    assert not re.search(r"\b(m|mult)\s*=", text, re.I)
    name, ports, devices = parse(text)
    assert name == primitive.name
    assert len(devices) == len(primitive.circuit.devices)


def test_multiplier_is_refused(sky130):
    circuit = Circuit("bad", sky130, ["d", "g", "s", "b"])
    circuit.add("M1", "nmos", {"d": "d", "g": "g", "s": "s", "b": "b"}, w=1.0, l=0.15, m=2)
    with pytest.raises(CircuitError, match="multiplier"):
        subcircuit(circuit)


def test_port_without_device_is_refused(sky130):
    circuit = Circuit("bad", sky130, ["d", "g", "s", "b", "x"])
    circuit.add("M1", "nmos", {"d": "d", "g": "g", "s": "s", "b": "b"}, w=1.0, l=0.15)
    with pytest.raises(CircuitError, match="port x"):
        subcircuit(circuit)


def test_missing_terminal_is_refused(sky130):
    circuit = Circuit("bad", sky130, ["d", "g"])
    with pytest.raises(CircuitError, match="lacks terminals"):
        circuit.add("M1", "nmos", {"d": "d", "g": "g"}, w=1.0, l=0.15)


def test_two_dimensional_pair_subcircuit(sky130):
    _, ports, devices = parse(subcircuit(cc_pair(sky130, "nmos", 1.0, 0.5, units=2, rows=2).circuit))
    assert ports == ["da", "db", "ga", "gb", "s", "b"]
    assert sum(key.startswith("XMA") for key in devices) == 4
    assert sum(key.startswith("XMB") for key in devices) == 4
    dummies = [nodes for key, (nodes, _, _) in devices.items() if key.startswith("XD")]
    assert len(dummies) == 2 * 6 + 2 * 2
    assert all(nodes == ["s", "s", "s", "b"] for nodes in dummies)


def test_ihp_devices_carry_their_unit(ihp):
    _, _, devices = parse(subcircuit(mos_array(ihp, "nmos", 1.0, 0.15, 2).circuit))
    assert {model for _, model, _ in devices.values()} == {"sg13_lv_nmos"}
    assert all(params == {"w": "1u", "l": "0.15u"} for _, _, params in devices.values())
    _, _, devices = parse(subcircuit(res_strip(ihp, 2.0, 0.5, segments=2).circuit))
    assert {model for _, model, _ in devices.values()} == {"rppd"}
    assert all(params == {"w": "2u", "l": "0.5u"} for _, _, params in devices.values())
