from pathlib import Path

from pulden.circuit import flatten
from pulden.writers.files import replace_atomically


def subcircuit(cell):
    cell = flatten(cell)
    lines = [f".subckt {cell.name} {' '.join(cell.ports)}"]
    for instance in cell.instances:
        device = instance.device
        params = " ".join(f"{key}={value}" for key, value in device.spice_params().items())
        lines.append(f"X{instance.name} {' '.join(instance.nets)} {device.model} {params}")
    lines.append(f".ends {cell.name}")
    return "\n".join(lines) + "\n"


def write_spice(cell, path, source="pulden"):
    text = f"* {cell.name}, written by {source}; edit the generator, not this file\n"
    text += subcircuit(cell)
    replace_atomically(Path(path), text)
