from dataclasses import dataclass


class CircuitError(ValueError):
    pass


@dataclass(frozen=True)
class Instance:
    name: str
    device: object
    nets: tuple

    def __post_init__(self):
        terminals = getattr(self.device, "terminals", None)
        if terminals is None:
            raise CircuitError(f"instance {self.name}: {self.device!r} is no kit device")
        if len(self.nets) != len(terminals):
            raise CircuitError(
                f"instance {self.name}: {len(self.nets)} nets for the terminals "
                f"{' '.join(terminals)} of {self.device.model}")
        for net in self.nets:
            _check_name(net, f"instance {self.name}")
        _check_name(self.name, "instance")

    def net(self, terminal):
        return self.nets[self.device.terminals.index(terminal)]


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple
    instances: tuple

    def __post_init__(self):
        _check_name(self.name, "cell")
        for port in self.ports:
            _check_name(port, f"cell {self.name}")
        if len(set(self.ports)) != len(self.ports):
            raise CircuitError(f"cell {self.name}: a port is listed twice in {self.ports}")
        names = [instance.name.lower() for instance in self.instances]
        if len(set(names)) != len(names):
            raise CircuitError(f"cell {self.name}: two instances share a name")
        used = {net for instance in self.instances for net in instance.nets}
        unused = [port for port in self.ports if port not in used]
        if unused:
            raise CircuitError(f"cell {self.name}: port {' '.join(unused)} connects to nothing")

    @property
    def terminals(self):
        return self.ports

    @property
    def model(self):
        return self.name

    @property
    def nets(self):
        ordered = list(self.ports)
        for instance in self.instances:
            for net in instance.nets:
                if net not in ordered:
                    ordered.append(net)
        return tuple(ordered)

    def instance(self, name):
        for candidate in self.instances:
            if candidate.name == name:
                return candidate
        raise KeyError(name)


def _check_name(name, where):
    if not isinstance(name, str) or not name or not all(c.isalnum() or c == "_" for c in name):
        raise CircuitError(f"{where}: bad name {name!r}, use letters, digits and underscores")


def flatten(cell, prefix=""):
    """The cell as kit devices only; inner instances and nets of a subcell get its name as prefix."""
    instances = []
    for instance in cell.instances:
        if isinstance(instance.device, Cell):
            child = flatten(instance.device)
            mapping = dict(zip(child.ports, instance.nets))
            for inner in child.instances:
                nets = tuple(mapping.get(net, f"{instance.name}_{net}") for net in inner.nets)
                instances.append(Instance(f"{instance.name}_{inner.name}", inner.device, nets))
        else:
            instances.append(instance)
    return Cell(cell.name, cell.ports, tuple(instances))
