"""Largest terminal voltages of the 1.8 V devices in a block, from saved net voltages."""

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

TERMINALS = ("drain", "gate", "source", "body")
MOSFETS = {
    "sky130_fd_pr__nfet_01v8",
    "sky130_fd_pr__nfet_01v8_lvt",
    "sky130_fd_pr__pfet_01v8",
    "sky130_fd_pr__pfet_01v8_lvt",
    "sky130_fd_pr__pfet_01v8_hvt",
}
CAPACITORS = {"sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__cap_mim_m3_2"}
GROUND = "0"

# The core's device list comes from its schematics even once it is drawn, because the layout labels
# every net that a bench probes.
CORE_SCHEMATICS = [Path(__file__).parents[1] / "analog" / f"{cell}.sp"
                   for cell in ("rumle_core", "rumle_bootstrap", "rumle_comparator")]


@dataclass
class Subcircuit:
    name: str
    ports: list
    instances: list  # (name, nets, model, parameters)


@dataclass
class Device:
    path: str      # e.g. xcore.xswp.xmo1
    model: str
    vectors: dict  # terminal name to saved vector, or GROUND
    parameters: dict = field(default_factory=dict)  # w, l and the junction areas, as written


@dataclass
class Peak:
    volts: float
    time: float
    device: str
    pair: tuple


def logical_lines(text, source):
    """Lines with continuations joined and comments dropped, each with its first line number."""
    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("$", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise ValueError(f"{source}:{number}: continuation with no line before it")
            joined[-1][1] += " " + stripped[1:]
            continue
        joined.append([number, stripped])
    return joined


def read_subcircuits(text, source="netlist"):
    """Subcircuits of a hand-written netlist. A line that is not understood raises."""
    found = {}
    current = None
    for number, line in logical_lines(text, source):
        words = line.split()
        keyword = words[0].lower()
        where = f"{source}:{number}"
        if keyword == ".subckt":
            if current is not None:
                raise ValueError(f"{where}: .subckt inside {current.name}")
            if len(words) < 2 or any("=" in word for word in words):
                raise ValueError(f"{where}: cannot read '{line}'")
            current = Subcircuit(words[1].lower(), [word.lower() for word in words[2:]], [])
        elif keyword == ".ends":
            if current is None:
                raise ValueError(f"{where}: .ends with no .subckt")
            if current.name in found:
                raise ValueError(f"{where}: {current.name} is defined twice")
            found[current.name] = current
            current = None
        elif current is None:
            raise ValueError(f"{where}: '{line}' lies outside a subcircuit")
        elif keyword[0] == "x":
            nets = [word.lower() for word in words[1:] if "=" not in word]
            if len(nets) < 2 or any("=" in word for word in words[1:len(nets) + 1]):
                raise ValueError(f"{where}: cannot read instance '{line}'")
            parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            current.instances.append((keyword, nets[:-1], nets[-1], parameters))
        elif keyword[0] in "cr" and len(words) >= 4:
            pass  # wire loads and resistors carry no 1.8 V device
        else:
            raise ValueError(f"{where}: cannot read '{line}'")
    if current is not None:
        raise ValueError(f"{source}: {current.name} has no .ends")
    return found


def read_netlists(paths):
    found = {}
    for path in paths:
        for name, subcircuit in read_subcircuits(Path(path).read_text(), str(path)).items():
            if name in found:
                raise ValueError(f"{path}: {name} is defined twice")
            found[name] = subcircuit
    return found


def find_instance(text, name, source="deck"):
    """Nets and model of one top-level instance line of a deck."""
    matches = [line for _, line in logical_lines(text, source) if line.split()[0].lower() == name.lower()]
    if len(matches) != 1:
        raise ValueError(f"{source}: {len(matches)} instance lines named {name}")
    words = [word.lower() for word in matches[0].split()[1:] if "=" not in word]
    return words[:-1], words[-1]


def vector(path, net, ports):
    if net in ports:
        return ports[net]
    return f"v({path}.{net})"


def devices(subcircuits, model, path, nets):
    """Every 1.8 V transistor below one instance, its terminals named as saved vectors.

    `nets` gives the vector (or GROUND) on each of the instance's ports, in port order.
    """
    subcircuit = subcircuits.get(model)
    if subcircuit is None:
        raise ValueError(f"{path}: no subcircuit {model}")
    if len(nets) != len(subcircuit.ports):
        raise ValueError(f"{path}: {len(nets)} nets on the {len(subcircuit.ports)} ports of {model}")
    ports = dict(zip(subcircuit.ports, nets))

    found = []
    for name, instance_nets, instance_model, parameters in subcircuit.instances:
        where = f"{path}.{name}"
        terminals = [vector(path, net, ports) for net in instance_nets]
        if instance_model in MOSFETS:
            if len(terminals) != 4:
                raise ValueError(f"{where}: {instance_model} needs 4 nets, has {len(terminals)}")
            found.append(Device(where, instance_model, dict(zip(TERMINALS, terminals)), parameters))
        elif instance_model in CAPACITORS:
            if len(terminals) != 2:
                raise ValueError(f"{where}: {instance_model} needs 2 nets, has {len(terminals)}")
        elif instance_model in subcircuits:
            found += devices(subcircuits, instance_model, where, terminals)
        else:
            raise ValueError(f"{where}: unknown model {instance_model}")
    return found


def top_vectors(nets):
    """Vectors of a top-level instance's nets: ground stays GROUND, every other net is v(net)."""
    return [GROUND if net == GROUND else f"v({net})" for net in nets]


def instance_devices(deck, name, schematics=CORE_SCHEMATICS, source="deck"):
    """Every 1.8 V transistor below the top-level instance `name` of a deck's text."""
    nets, model = find_instance(deck, name, source)
    return devices(read_netlists(schematics), model, name.lower(), top_vectors(nets))


def terminal_voltages(device, wave):
    """The voltages that the kit bounds for its 1.8 V devices (VDS, VGS and VBS), as magnitudes.

    Drain and source are interchangeable, so VGS is taken to both of them, and VBS is the junction
    of the diffusion nearer the body's rail (the lower one of an nfet, the higher one of a pfet).
    """
    drain, gate, source, body = (wave(device.vectors[name]) for name in TERMINALS)
    if "nfet" in device.model:
        junction = np.minimum(drain, source) - body
    else:
        junction = body - np.maximum(drain, source)
    return {
        ("drain", "source"): np.abs(drain - source),
        ("gate", "source"): np.abs(gate - source),
        ("gate", "drain"): np.abs(gate - drain),
        ("body", "source"): np.abs(junction),
    }


def flat_name(name):
    """A probe as an extracted cell names it: below the top instance, levels are joined by '_'.

    v(xcore.xswp.gate) is v(xcore.xswp_gate) on the flat extracted core.
    """
    if not (name.startswith("v(") and name.endswith(")")):
        return name
    top, dot, inner = name[2:-1].partition(".")
    return f"v({top}.{inner.replace('.', '_')})" if dot else name


def largest(columns, found):
    """The largest bounded terminal voltage of any device, over every saved time point."""
    if not found:
        raise ValueError("no device to judge")
    time = columns["time"]
    columns = {flat_name(name): values for name, values in columns.items()}
    needed = sorted({name for device in found for name in device.vectors.values() if name != GROUND})
    missing = [name for name in needed if flat_name(name) not in columns]
    if missing:
        raise ValueError(f"the waveforms lack {', '.join(missing)}")
    zero = np.zeros(time.size)
    wave = lambda name: zero if name == GROUND else columns[flat_name(name)]

    best = Peak(-1.0, 0.0, "", ())
    for device in found:
        for pair, volts in terminal_voltages(device, wave).items():
            index = int(np.argmax(volts))
            if volts[index] > best.volts:
                best = Peak(float(volts[index]), float(time[index]), device.path, pair)
    return best
