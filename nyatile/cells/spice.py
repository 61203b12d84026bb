from pathlib import Path

import jinja2

TEMPLATES = jinja2.Environment(
    loader=jinja2.FileSystemLoader(str(Path(__file__).parent / "templates")),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
)


JUNCTIONS = ("ad", "as", "pd", "ps")


def number(value):
    return f"{value:.4g}"


def model_name(kit, device):
    model = kit.device(device.kind).model
    if device.kind == "res" and kit.resistor_widths:
        suffix = kit.resistor_widths.get(round(device.params["w"], 3))
        if suffix:
            return f"{model}_{suffix}"
    return model


def device_line(kit, device):
    model = kit.device(device.kind)
    name = model_name(kit, device)
    nets = " ".join(device.nets[terminal] for terminal in model.terminals)

    # a resistor model made for one width takes its length alone
    keys = [key for key in model.params if key in device.params]
    if name != model.model and device.kind == "res":
        keys.remove("w")
    params = " ".join(f"{key}={number(device.params[key])}{kit.size_unit}" for key in keys)

    # junction areas in um2 and perimeters in um, where the circuit gives them
    junctions = [f"{key}={number(device.params[key])}" for key in JUNCTIONS if key in device.params]
    params = " ".join([params] + junctions)
    return f"{model.prefix}{device.name} {nets} {name} {params}".rstrip()


def subcircuit(circuit):
    circuit.check()
    lines = [device_line(circuit.kit, device) for device in circuit.devices]
    return TEMPLATES.get_template("subckt.sp.j2").render(circuit=circuit, lines=lines)
