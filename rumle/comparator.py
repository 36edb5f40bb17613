"""Noise and stress figures of the comparator testbench, from the files that the deck wrote."""

import os
import sys
from pathlib import Path

from rumle import LSB, noise, stress
from rumle.waves import read_table

SLICES = 8

# Each core under test and the file of its comparator's nets
NET_FILES = {"xcorep": "comparator_nets.txt", "xcoren": "comparator_nets_neg.txt"}
DECK_FILE = "run.sp"


def figures_from(window_path, noise_path, slices=SLICES):
    t_int = noise.read_figure(window_path, "window_s")
    spectra = noise.read_spectra(noise_path)
    if len(spectra) != slices:
        raise ValueError(f"{noise_path}: expected {slices} noise spectra, found {len(spectra)}")
    sigma = noise.comparator_noise(spectra, t_int)
    return {
        "noise_uv": sigma * 1e6,
        "noise_lsb": sigma / LSB,
    }


def comparator_stress(folder):
    """Largest bounded terminal voltage of the comparators' devices, the switches of the cores left out."""
    deck = (folder / DECK_FILE).read_text()
    peaks = []
    for core, name in NET_FILES.items():
        found = [device for device in stress.instance_devices(deck, core, source=DECK_FILE)
                 if device.path.startswith(f"{core}.xcmp.")]
        peaks.append(stress.largest(read_table(folder / name), found))
    return max(peaks, key=lambda peak: peak.volts)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set")
    folder = Path(folder)
    figures = figures_from(folder / "comparator_window.txt", folder / "comparator_noise.txt")
    peak = comparator_stress(folder)
    print(f"largest at {peak.time * 1e9:.3f} ns: {peak.device}, {'-'.join(peak.pair)}")
    figures["stress_v"] = peak.volts
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    sys.exit(main())
