"""Noise figure of the comparator testbench, from the spectra that the deck wrote."""

import os
import sys
from pathlib import Path

from rumle import LSB, noise

SLICES = 8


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


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set")
    folder = Path(folder)
    figures = figures_from(folder / "comparator_window.txt", folder / "comparator_noise.txt")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    sys.exit(main())
