"""Comparator bench: decisions on 0.1 LSB, energy, leakage and device stress of the core, and its
input-referred noise from the latch's impulse sensitivity and the .noise densities of its devices."""

import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from . import LSB, decks, noise, stress
from .decks import SimulationError
from .waves import read_table

DECISION_DECK = "bench/comparator.sp"
NOISE_DECK = "bench/comparator_noise.sp"
LATCH = "analog/rumle_srlatch.sp"

# Each core of the decision deck and the file of its comparator's nets
NET_FILES = {"xcorep": "comparator_nets.txt", "xcoren": "comparator_nets_neg.txt"}

# The noise deck's core. Its devices are copied from the schematics, and each copy is biased as its
# original was at every charged instant.
NOISE_CORE = "xcore"
COMPARATOR = f"v({NOISE_CORE}.xcmp."
DENSITY_FREQUENCY = 1e9   # Hz, where the drain noise is white; flicker noise is left out


def cells_file(folder, netlist):
    """A file that includes the corner's cells and, where they lack it, the SR latch's schematic."""
    netlist = Path(netlist)
    lines = [f'.include "{netlist.resolve()}"']
    if ".subckt rumle_srlatch" not in netlist.read_text().lower():
        lines.append(f'.include "{decks.ROOT / LATCH}"')
    path = Path(folder) / "cells.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


# DECISIONS, ENERGY AND STRESS

def comparator_stress(folder, deck_text):
    """Largest bounded terminal voltage of the comparators' devices, the switches of the cores left out."""
    peaks = []
    for core, name in NET_FILES.items():
        found = [device for device in stress.instance_devices(deck_text, core)
                 if device.path.startswith(f"{core}.xcmp.")]
        peaks.append(stress.largest(read_table(Path(folder) / name), found))
    return max(peaks, key=lambda peak: peak.volts)


def decision_figures(folder, header, cells):
    deck = decks.write(Path(folder) / Path(DECISION_DECK).name, DECISION_DECK, header, cells)
    decks.simulate(deck)
    read = lambda name: noise.read_figure(Path(folder) / "comparator_figures.txt", name)
    figures = {name: read(name) for name in
               ("t_resolve_pos_ns", "t_resolve_neg_ns", "t_resolve_ns", "energy_fj", "leak_cmp_na", "leak_latch_na")}
    peak = comparator_stress(folder, deck.read_text())
    figures["stress_v"] = peak.volts
    notes = [f"largest at {peak.time * 1e9:.3f} ns: {peak.device}, {'-'.join(peak.pair)}"]
    return figures, notes


# NOISE

def node_of(vector):
    """dp, ln and so on for a net of the noise deck's comparator, None for any other net."""
    if vector.startswith(COMPARATOR) and vector.endswith(")"):
        return vector[len(COMPARATOR):-1]
    return None


def noise_devices(deck_text):
    """The comparator's devices whose channel ends on an integrating or latch node."""
    found = stress.instance_devices(deck_text, NOISE_CORE)
    return [device for device in found if device.path.startswith(f"{NOISE_CORE}.xcmp.")
            and ({node_of(device.vectors[end]) for end in ("drain", "source")} & set(noise.SENSITIVE))]


def biases(device, reference, times):
    """Terminal voltages of a device at each instant, from the reference run's waveforms."""
    values = {}
    for terminal, vector in device.vectors.items():
        if vector == stress.GROUND:
            values[terminal] = np.zeros(times.size)
            continue
        name = stress.flat_name(vector)
        if name not in reference:
            raise ValueError(f"the reference run lacks {name}, which {device.path} needs")
        values[terminal] = np.interp(times, reference["time"], reference[name])
    return values


def density_deck(header, devices, bias_sets):
    """Each device copied with its four terminals on sources, its drain current read through 1 ohm."""
    lines = ["RUMLE comparator noise: drain-current density of each device at its bias through the evaluation",
             f'.include "{header}"']
    for index, device in enumerate(devices):
        sizes = " ".join(f"{key}={value}" for key, value in device.parameters.items())
        lines += [f"* {device.path}",
                  f"Vd{index} d{index} 0 0", f"Vg{index} g{index} 0 dc 0 ac 1", f"Vs{index} s{index} 0 0",
                  f"Vb{index} b{index} 0 0", f"Vi{index} d{index} i{index} 0",
                  f"Xm{index} i{index} g{index} s{index} b{index} {device.model} {sizes}",
                  f"H{index} o{index} 0 Vi{index} 1"]
    lines.append(".control")
    instants = len(bias_sets[0]["drain"])
    for step in range(instants):
        for index, values in enumerate(bias_sets):
            for terminal, letter in (("drain", "d"), ("gate", "g"), ("source", "s"), ("body", "b")):
                lines.append(f"alter v{letter}{index} dc = {values[terminal][step]:.6g}")
        for index in range(len(devices)):
            lines += [f"noise v(o{index}) vg{index} lin 1 {DENSITY_FREQUENCY:g} {DENSITY_FREQUENCY:g}",
                      f"echo {step} {index} $&onoise_spectrum >> noise_densities.txt", "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_densities(path, instants, count):
    """One-sided densities in A^2/Hz as an array of instants by devices, every pair present once."""
    path = Path(path)
    found = np.full((instants, count), np.nan)
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        try:
            step, index, density = int(fields[0]), int(fields[1]), float(fields[2])
        except (IndexError, ValueError):
            raise ValueError(f"{path}:{number}: cannot read '{line}'") from None
        if len(fields) != 3 or not (0 <= step < instants and 0 <= index < count) or not np.isnan(found[step, index]):
            raise ValueError(f"{path}:{number}: unexpected line '{line}'")
        found[step, index] = density**2
    if np.isnan(found).any():
        raise ValueError(f"{path}: {int(np.isnan(found).sum())} densities missing")
    return found


def noise_figures(folder, header, cells):
    """Input-referred noise of the core's comparator at the corner of `header`, with its breakdown."""
    folder = Path(folder)
    deck = decks.write(folder / Path(NOISE_DECK).name, NOISE_DECK, header, cells)
    decks.simulate(deck)
    found = noise.sensitivity(folder / "noise_read.txt", folder / "noise_charge.txt")
    reference = read_table(folder / "noise_reference.txt")
    devices = noise_devices(deck.read_text())
    if not devices:
        raise ValueError(f"{deck}: no comparator device ends on an integrating or latch node")
    bias_sets = [biases(device, reference, found.times) for device in devices]

    copies = folder / "noise_densities.sp"
    copies.write_text(density_deck(header, devices, bias_sets))
    decks.simulate(copies)
    densities = read_densities(folder / "noise_densities.txt", found.times.size, len(devices))

    variances = {}
    for index, device in enumerate(devices):
        weight = noise.channel_weight(node_of(device.vectors["drain"]), node_of(device.vectors["source"]), found)
        variances[device.path] = noise.input_variance(found.times, weight, densities[:, index])
    sigma = noise.input_sigma(variances.values(), found.gain)
    notes = [f"{path}: {np.sqrt(variance) / abs(found.gain) / LSB:.4f} LSB"
             for path, variance in sorted(variances.items(), key=lambda item: -item[1])]
    figures = {
        "noise_lsb": sigma / LSB,
        "noise_uv": sigma * 1e6,
        "trip_mv": found.trip_v * 1e3,
        "read_ns": found.read_time * 1e9,
    }
    return figures, notes


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not (folder and header and netlist):
        raise SystemExit("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    folder = Path(folder)
    cells = cells_file(folder, netlist)
    try:
        with ProcessPoolExecutor(max_workers=2) as pool:
            decisions = pool.submit(decision_figures, folder / "decisions", header, cells)
            estimate = pool.submit(noise_figures, folder / "noise", header, cells)
            (figures, notes), (noise_found, noise_notes) = decisions.result(), estimate.result()
    except (SimulationError, ValueError) as error:
        print(f"comparator bench failed: {error}", file=sys.stderr)
        return 1
    for line in notes + noise_notes:
        print(line)
    for name, value in (figures | noise_found).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
