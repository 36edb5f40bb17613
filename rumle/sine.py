"""Post script of the sine bench: 32 conversions against the best-fit sine."""

import os
from pathlib import Path

import numpy as np

from . import SINE_FREQUENCY, fit, waves

CONVERSIONS = 32


def measure(columns, openings):
    """(sample times, outputs in LSB) of the conversions, each at the switch opening before its result."""
    words = waves.output_words(columns)
    if len(words.words) < CONVERSIONS:
        raise ValueError(f"only {len(words.words)} conversions finished, not {CONVERSIONS}")
    return waves.openings_before(words.times[:CONVERSIONS], openings), words.words[:CONVERSIONS] / 16.0 - 512.0


def figures(times, outputs):
    sine = fit.fit_sine(times, outputs, SINE_FREQUENCY)
    return {"max_err_lsb": float(np.max(np.abs(sine.residuals))), "rms_err_lsb": sine.rms_error, "amplitude_lsb": sine.amplitude}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    sample = waves.read_table(folder / "sine_sample.txt")
    openings = waves.crossings(sample["time"], sample["v(sample)"], np.max(sample["v(sample)"]) / 2, rising=False)
    times, outputs = measure(waves.read_table(folder / "sine_waves.txt"), openings)
    for number, (time, output) in enumerate(zip(times, outputs)):
        print(f"* conversion {number:2d} sampled at {time * 1e6:9.4f} us: DOUT {round((output + 512) * 16):5d}, {output:9.4f} LSB")
    for name, value in figures(times, outputs).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
