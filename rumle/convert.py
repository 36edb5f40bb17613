"""Post script of the convert bench: six DC inputs against the best-fit line, the first one after release, and the top-plate drift over the repeats."""

import os
from pathlib import Path

import numpy as np

from . import LSB, fit, waves

CONVERSIONS = 6
DECISIONS = 10
COMPARISONS = 26            # ten decisions and sixteen repeats
TOP_PLATES = ["v(clkc)", "v(xadc.topp)", "v(xadc.topn)", "v(srcp)", "v(srcn)", "v(sample)", "v(drdy)"]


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


def repeat_drift(columns, before=6e-9):
    """(top-plate drift, input change) in LSB between the first and the last repeat decision of each finished conversion.

    The drift is V(TOPP) - V(TOPN) at the last repeat decision minus that at the first, and the input
    change is that of V(SRCP) - V(SRCN). Each value is read `before` the falling CLKC edge of its
    comparison, while the plates are still.
    """
    missing = [name for name in TOP_PLATES if name not in columns]
    if missing:
        raise ValueError(f"the waveforms lack {', '.join(missing)}")
    time = columns["time"]
    drdy, sample, clkc = columns["v(drdy)"], columns["v(sample)"], columns["v(clkc)"]
    results = waves.crossings(time, drdy, np.max(drdy) / 2, rising=True)
    if len(results) == 0:
        raise ValueError("DRDY never rose: no conversion finished")
    openings = waves.openings_before(results, waves.crossings(time, sample, np.max(sample) / 2, rising=False))
    falls = waves.crossings(time, clkc, np.max(clkc) / 2, rising=False)
    plates = columns["v(xadc.topp)"] - columns["v(xadc.topn)"]
    source = columns["v(srcp)"] - columns["v(srcn)"]

    drifts, changes = [], []
    for opening, result in zip(openings, results):
        edges = falls[(falls > opening) & (falls < result)]
        if len(edges) != COMPARISONS:
            raise ValueError(f"the conversion that ends at {result:.4g} s has {len(edges)} comparator clock edges, not {COMPARISONS}")
        reads = edges[[DECISIONS, COMPARISONS - 1]] - before
        drifts.append(np.diff(np.interp(reads, time, plates))[0] / LSB)
        changes.append(np.diff(np.interp(reads, time, source))[0] / LSB)
    return np.array(drifts), np.array(changes)


def feedthrough(drifts, changes, least=10.0):
    """(coupling, rest): the least-squares ratio of drift to input change, and the drift that it leaves.

    The coupling is None where no input change of `least` LSB or more fell in the repeats, which
    happens at corners whose reset delay moves the bench's input steps outside them.
    """
    drifts, changes = np.asarray(drifts, dtype=float), np.asarray(changes, dtype=float)
    if len(drifts) != len(changes) or len(drifts) == 0:
        raise ValueError("drifts and input changes do not pair up")
    if np.max(np.abs(changes)) < least:
        return None, drifts
    coupling = float(np.sum(drifts * changes) / np.sum(changes**2))
    return coupling, drifts - coupling * changes


def largest(values):
    if len(values) == 0:
        raise ValueError("no values")
    return float(np.max(np.abs(values)))


def main():
    columns = waves.read_table(Path(os.environ["SIGNOFF_DIR"]) / "convert_waves.txt")
    inputs, outputs = measure(columns)
    drifts, changes = repeat_drift(columns)
    if len(drifts) != CONVERSIONS:
        raise ValueError(f"{len(drifts)} conversions with top-plate readings, not {CONVERSIONS}")
    coupling, rest = feedthrough(drifts, changes)
    for applied, converted, drift, change in zip(inputs, outputs, drifts, changes):
        print(f"* input {applied:9.3f} LSB, output {converted:9.4f} LSB, over the repeats: top plates {drift:+.4f} LSB, input {change:+9.3f} LSB")
    for name, value in figures(inputs, outputs).items():
        print(f"{name} = {value:.6g}")
    print(f"drift_lsb = {largest(drifts):.6g}")
    if coupling is None:
        print("* no input step fell between the first and the last repeat, so the feedthrough is not measured here")
    else:
        print(f"feedthrough_ppm = {coupling * 1e6:.6g}")
    print(f"drift_rest_lsb = {largest(rest):.6g}")


if __name__ == "__main__":
    main()
