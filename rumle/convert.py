"""Post script of the convert bench: six DC inputs against the best-fit line, and the first one after release."""

import os
from pathlib import Path

import numpy as np

from . import LSB, fit, waves

CONVERSIONS = 6


def measure(columns):
    """(inputs in LSB, outputs in LSB) of the six conversions, the inputs read at each switch opening."""
    words = waves.output_words(columns)
    if len(words.words) != CONVERSIONS:
        raise ValueError(f"{len(words.words)} conversions finished, not {CONVERSIONS}")
    time = columns["time"]
    sample = columns["v(sample)"]
    openings = waves.openings_before(words.times, waves.crossings(time, sample, np.max(sample) / 2, rising=False))
    inputs = (np.interp(openings, time, columns["v(srcp)"]) - np.interp(openings, time, columns["v(srcn)"])) / LSB
    return inputs, words.words / 16.0 - 512.0


def figures(inputs, outputs):
    line = fit.fit_line(inputs, outputs)
    return {
        "dc_err_lsb": line.max_error,
        "wake_err_lsb": float(abs(line.residuals[0])),
        "gain": line.slope,
        "offset_lsb": line.intercept,
    }


def main():
    inputs, outputs = measure(waves.read_table(Path(os.environ["SIGNOFF_DIR"]) / "convert_waves.txt"))
    for applied, converted in zip(inputs, outputs):
        print(f"* input {applied:9.3f} LSB, output {converted:9.4f} LSB")
    for name, value in figures(inputs, outputs).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
