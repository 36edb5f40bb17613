"""Post script of the convert benches: six DC inputs against the best-fit line, the first one after release, the
analog power over whole conversions, and the top-plate drift over the repeats."""

import argparse
import os
from pathlib import Path

import numpy as np

from . import CLOCK_PERIOD, LSB, fit, waves
from .table import COUNTS, conversion_cycles

CONVERSIONS = 6
DECISIONS = 10
TOP_PLATES = ["v(clkc)", "v(xadc.topp)", "v(xadc.topn)", "v(srcp)", "v(srcn)", "v(sample)", "v(drdy)"]
SUPPLIES = ["v(drdy)", "v(vdda)", "v(vref)", "vdda#branch", "vref#branch"]


def checked_lengths(ends, repeats):
    """DRDY rising edges, which must lie exactly one conversion of 16 + repeats cycles apart."""
    period = conversion_cycles(repeats) * CLOCK_PERIOD
    spacing = np.diff(ends)
    if np.any(np.abs(spacing - period) > CLOCK_PERIOD / 4):
        lengths = ", ".join(f"{length:.2f}" for length in spacing / CLOCK_PERIOD)
        raise ValueError(f"conversions of {lengths} cycles, not {period / CLOCK_PERIOD:.0f}")
    return ends


def finished(columns, repeats, count=None):
    """DRDY rising edges of the finished conversions, `count` of them where given."""
    drdy = columns["v(drdy)"]
    if np.max(drdy) < 1.0:
        raise ValueError("DRDY never rose: no conversion finished")
    ends = waves.crossings(columns["time"], drdy, np.max(drdy) / 2, rising=True)
    if count is not None and len(ends) != count:
        raise ValueError(f"{len(ends)} conversions finished, not {count}")
    return checked_lengths(ends, repeats)


def openings(columns, ends, repeats):
    """The switch opening of each conversion, the only falling SAMPLE edge in the conversion before its result."""
    sample = columns["v(sample)"]
    falls = waves.crossings(columns["time"], sample, np.max(sample) / 2, rising=False)
    return waves.openings_before(ends, falls, period=conversion_cycles(repeats) * CLOCK_PERIOD)


def source(columns):
    return (columns["v(srcp)"] - columns["v(srcn)"]) / LSB


def input_moves(columns, starts, stops):
    """Largest change of the differential source in LSB within each window from start to stop."""
    time, applied = columns["time"], source(columns)
    moves = []
    for start, stop in zip(starts, stops):
        inside = (time > start) & (time < stop)
        levels = np.concatenate([np.interp([start, stop], time, applied), applied[inside]])
        moves.append(float(np.max(levels) - np.min(levels)))
    return np.array(moves)


def measure(columns, repeats=16, still=False, settle=2, tolerance=0.01):
    """(inputs in LSB, outputs in LSB) of the six conversions, the inputs read at each switch opening.

    Each input must be still for `settle` cycles before its opening, and with `still` up to its result too.
    """
    words = waves.output_words(columns)
    if len(words.words) != CONVERSIONS:
        raise ValueError(f"{len(words.words)} conversions finished, not {CONVERSIONS}")
    ends = checked_lengths(words.times, repeats)
    opened = openings(columns, ends, repeats)
    stops = ends if still else opened
    moves = input_moves(columns, opened - settle * CLOCK_PERIOD, stops)
    for opening, move in zip(opened, moves):
        if move > tolerance:
            window = "before its result" if still else f"in the {settle} cycles before it"
            raise ValueError(f"the input moves {move:.3g} LSB {window}, for the opening at {opening:.4g} s")
    inputs = np.interp(opened, columns["time"], source(columns))
    return inputs, words.words / 16.0 - 512.0


def figures(inputs, outputs):
    line = fit.fit_line(inputs, outputs)
    return {
        "dc_err_lsb": line.max_error,
        "wake_err_lsb": float(abs(line.residuals[0])),
        "gain": line.slope,
        "offset_lsb": line.intercept,
    }


def comparator_edges(columns, repeats=16):
    """Falling CLKC edges of each finished conversion, exactly ten decisions and the repeats."""
    time, clkc = columns["time"], columns["v(clkc)"]
    ends = finished(columns, repeats)
    opened = openings(columns, ends, repeats)
    falls = waves.crossings(time, clkc, np.max(clkc) / 2, rising=False)
    edges = []
    for opening, end in zip(opened, ends):
        inside = falls[(falls > opening) & (falls < end)]
        if len(inside) != DECISIONS + repeats:
            raise ValueError(f"the conversion that ends at {end:.4g} s has {len(inside)} comparator clock edges, not {DECISIONS + repeats}")
        edges.append(inside)
    return edges


def repeat_drift(columns, repeats=16, before=6e-9):
    """(top-plate drift, input change) in LSB between the first and the last repeat decision of each finished conversion.

    The drift is V(TOPP) - V(TOPN) at the last repeat decision minus that at the first, and the input
    change is that of V(SRCP) - V(SRCN). Each value is read `before` the falling CLKC edge of its
    comparison, while the plates are still.
    """
    missing = [name for name in TOP_PLATES if name not in columns]
    if missing:
        raise ValueError(f"the waveforms lack {', '.join(missing)}")
    if repeats == 0:
        raise ValueError("no repeats: the drift over the repeats has no meaning")
    time = columns["time"]
    plates = columns["v(xadc.topp)"] - columns["v(xadc.topn)"]
    applied = source(columns)

    drifts, changes = [], []
    for edges in comparator_edges(columns, repeats):
        reads = edges[[DECISIONS, -1]] - before
        drifts.append(np.diff(np.interp(reads, time, plates))[0] / LSB)
        changes.append(np.diff(np.interp(reads, time, applied))[0])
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


def analog_power(columns, repeats=16, quiet=3.25):
    """VDDA and VREF power in W over the five whole conversions after the first.

    The window runs from `quiet` cycles after the first DRDY edge to as long after the last, in the
    sampling phase, where neither the DAC nor the comparator switches. The supply columns are on the
    simulator's own time points.
    """
    missing = [name for name in SUPPLIES if name not in columns]
    if missing:
        raise ValueError(f"the supply table lacks {', '.join(missing)}")
    time = columns["time"]
    ends = finished(columns, repeats, CONVERSIONS)
    start, stop = ends[[0, -1]] + quiet * CLOCK_PERIOD
    if stop > time[-1]:
        raise ValueError("the run ends before the power window does")
    power = -(columns["vdda#branch"] * columns["v(vdda)"] + columns["vref#branch"] * columns["v(vref)"])
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    values = np.concatenate([np.interp([start], time, power), power[inside], np.interp([stop], time, power)])
    energy = np.sum(np.diff(points) * (values[1:] + values[:-1]) / 2)
    return float(energy / (stop - start))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--repeats", type=int, default=16, choices=COUNTS)
    parser.add_argument("--still", action="store_true", help="the inputs must not move in any conversion")
    args = parser.parse_args(argv)
    folder = Path(os.environ["SIGNOFF_DIR"])

    columns = waves.read_table(folder / "convert_waves.txt")
    inputs, outputs = measure(columns, args.repeats, still=args.still)
    comparator_edges(columns, args.repeats)
    power = analog_power(waves.read_table(folder / "convert_supply.txt"), args.repeats)
    rate = 1 / (conversion_cycles(args.repeats) * CLOCK_PERIOD)

    for applied, converted in zip(inputs, outputs):
        print(f"* input {applied:9.3f} LSB, output {converted:9.4f} LSB")
    for name, value in figures(inputs, outputs).items():
        print(f"{name} = {value:.6g}")
    print(f"* analog power over five conversions at {rate / 1e3:.1f} kS/s")
    print(f"power_uw = {power * 1e6:.6g}")
    if args.repeats == 0:
        return

    drifts, changes = repeat_drift(columns, args.repeats)
    coupling, rest = feedthrough(drifts, changes)
    for drift, change in zip(drifts, changes):
        print(f"* over the repeats: top plates {drift:+.4f} LSB, input {change:+9.3f} LSB")
    print(f"drift_lsb = {largest(drifts):.6g}")
    if coupling is None:
        print("* no input step fell between the first and the last repeat, so the feedthrough is not measured here")
    else:
        print(f"feedthrough_ppm = {coupling * 1e6:.6g}")
    print(f"drift_rest_lsb = {largest(rest):.6g}")


if __name__ == "__main__":
    main()
