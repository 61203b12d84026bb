from dataclasses import dataclass, field


class CircuitError(ValueError):
    pass


@dataclass
class Device:
    name: str
    kind: str               # kit device key: nmos, pmos, res
    nets: dict              # terminal -> net
    params: dict            # w, l in um
    dummy: bool = False


@dataclass
class Circuit:
    name: str
    kit: object
    ports: list
    devices: list = field(default_factory=list)
    rows: list = field(default_factory=list)      # device names in drawing order, one list a row

    def add(self, name, kind, nets, **params):
        model = self.kit.device(kind)
        missing = set(model.terminals) - set(nets)
        if missing:
            raise CircuitError(f"{self.name}: device {name} lacks terminals {sorted(missing)}")
        if any(device.name == name for device in self.devices):
            raise CircuitError(f"{self.name}: device {name} is defined twice")
        dummy = params.pop("dummy", False)
        device = Device(name, kind, dict(nets), params, dummy)
        self.devices.append(device)
        return device

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise CircuitError(f"{self.name}: no device {name}")

    def nets(self):
        names = []
        for device in self.devices:
            for net in device.nets.values():
                if net not in names:
                    names.append(net)
        return names

    def check(self):
        used = set(self.nets())
        for port in self.ports:
            if port not in used:
                raise CircuitError(f"{self.name}: port {port} reaches no device")
        for device in self.devices:
            if "m" in device.params or "mult" in device.params:
                raise CircuitError(f"{self.name}: device {device.name} carries a multiplier")
        return self
