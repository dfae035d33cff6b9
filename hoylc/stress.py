# ---------------------------------------------------------------------------
# stress.py  largest voltage across any two MOS terminals
# ---------------------------------------------------------------------------
"""Terminal stress of every MOS device of a simulated deck.

The deck is flattened from its own text (with the files it includes), so the
same code serves a schematic and an extracted netlist. ngspice names a flattened
net by the instance path and the local name, in lower case (xdut.xcore.tail).
"""

import re
from dataclasses import dataclass
from itertools import combinations
from pathlib import Path

import numpy as np

from hoylc.waveform import MeasureError

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
GROUND = ("0", "gnd", "gnd!")


@dataclass
class Subcircuit:
    ports: list
    instances: list


@dataclass
class Device:
    name: str
    nets: tuple


# ---------------------------------------------------------------------------
# Netlist text
# ---------------------------------------------------------------------------

def logical_lines(text):
    """Lines of SPICE text without comments, continuation lines joined."""
    lines = []
    for raw in text.split("\n"):
        line = re.split(r"\s;|\s\$ ", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def read_deck(path, roots):
    """Logical lines of a deck and of every file it includes, in order."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such netlist")
    lines = []
    in_control = False
    for line in logical_lines(path.read_text(errors="replace")):
        word = line.split()[0].lower()
        if word == ".control":
            in_control = True
        elif word == ".endc":
            in_control = False
        elif in_control:
            continue
        elif word == ".include":
            name = line.split(None, 1)[1].strip().strip("'\"")
            found = [Path(root) / name for root in [path.parent, *roots] if (Path(root) / name).is_file()]
            if not found:
                raise MeasureError(f"{path}: cannot find included file {name}")
            lines += read_deck(found[0], roots)
        else:
            lines.append(line)
    return lines


def _nodes_and_model(words):
    plain = [word for word in words[1:] if "=" not in word]
    return plain[:-1], plain[-1].lower()


def parse(lines):
    """Top-level instances and the subcircuits they use."""
    subcircuits, top, current = {}, [], None
    for line in lines:
        words = line.split()
        word = words[0].lower()
        if word == ".subckt":
            current = words[1].lower()
            subcircuits[current] = Subcircuit([port.lower() for port in words[2:] if "=" not in port], [])
        elif word == ".ends":
            current = None
        elif word[0] in "xm":
            nodes, model = _nodes_and_model(words)
            instance = (word, [node.lower() for node in nodes], model)
            (subcircuits[current].instances if current else top).append(instance)
    return top, subcircuits


def devices(lines):
    """Every MOS device, with its four terminal nets as ngspice vector names."""
    top, subcircuits = parse(lines)
    found = []

    def expand(instances, prefix, mapping):
        for name, nodes, model in instances:
            nets = [mapping.get(node, prefix + node if node not in GROUND else "0") for node in nodes]
            if model in MOS_MODELS:
                if len(nets) != 4:
                    raise MeasureError(f"{prefix}{name}: a MOS device with {len(nets)} terminals")
                found.append(Device(prefix + name, tuple(nets)))
            elif model in subcircuits:
                inner = subcircuits[model]
                if len(inner.ports) != len(nets):
                    raise MeasureError(f"{prefix}{name}: {len(nets)} nodes for {len(inner.ports)} ports of {model}")
                expand(inner.instances, f"{prefix}{name}.", dict(zip(inner.ports, nets)))

    expand(top, "", {})
    return found


# ---------------------------------------------------------------------------
# Stress
# ---------------------------------------------------------------------------

def largest_stress(table, found):
    """Largest |Vi - Vj| over every device, pair of terminals and time; also its device and pair."""
    if not found:
        raise MeasureError("the netlist holds no MOS device")
    zero = np.zeros_like(table["time"])
    worst = (-1.0, None, None)
    for device in found:
        voltages = {}
        for net in device.nets:
            if net == "0":
                voltages[net] = zero
            elif net in table:
                voltages[net] = table[net]
            else:
                raise MeasureError(f"no vector {net} for device {device.name}")
        for first, second in combinations(sorted(set(device.nets)), 2):
            value = float(np.max(np.abs(voltages[first] - voltages[second])))
            if value > worst[0]:
                worst = (value, device.name, (first, second))
    return worst
