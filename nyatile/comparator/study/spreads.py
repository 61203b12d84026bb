from ...cells.circuit import Circuit
from ...cells.spice import subcircuit
from ..circuit import Builder


# PARTS ALONE

def spread_deck(circuit, current, count, figure):
    """Each node of the circuit fed with one current; figure gives the printed value of pair index."""
    nodes = circuit.ports[1:]
    lines = [subcircuit(circuit.check())]
    lines += [f"i{index} 0 {node} {current:.6g}" for index, node in enumerate(nodes)]
    lines.append(f"x{circuit.name} 0 {' '.join(nodes)} {circuit.name}")
    control = ["op"] + [f"let {figure(index)}" for index in range(count)]
    control += [f"print {figure(index).split()[0]}" for index in range(count)]
    return "\n".join(lines) + "\n.control\n" + "\n".join(control) + "\n.endc\n"


def pair_spread(kit, device, current, count=30):
    """Pairs of diode-connected devices at one current each, every device its own mismatch draw."""
    circuit = Circuit("pairs", kit, ["vss"] + [f"g{index}" for index in range(2 * count)])
    for index in range(2 * count):
        for finger in range(device.fingers):
            circuit.add(f"XM{index}_{finger}", "nmos", {"d": f"g{index}", "g": f"g{index}", "s": "vss", "b": "vss"},
                        w=device.w, l=device.l)
    return spread_deck(circuit, current, count, lambda index: f"pair{index} = v(g{2 * index}) - v(g{2 * index + 1})")


def resistor_spread(kit, resistor, current, count=30):
    """Pairs of load resistors at one current each, every resistor its own mismatch draw."""
    circuit = Circuit("loads", kit, ["vss"] + [f"r{index}" for index in range(2 * count)])
    builder = Builder(circuit)
    for index in range(2 * count):
        builder.resistor(f"R{index}_", resistor, f"r{index}", "vss")
    return spread_deck(circuit, current, count,
                       lambda index: f"ratio{index} = v(r{2 * index}) / v(r{2 * index + 1}) - 1")
