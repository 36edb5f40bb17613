"""Waveform files that the converter benches write with wrdata, and the output words in them."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

WORD_BITS = 14


def read_table(path, expected=None):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by lower-case name.

    With `expected`, the header must be time and exactly those names, in that order.
    """
    path = Path(path)
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise ValueError(f"{path} holds no data")
    names = [name.lower() for name in lines[0].split()]
    if expected is not None and names != ["time", *expected]:
        raise ValueError(f"{path}: header {names}, expected {['time', *expected]}")
    rows = [line.split() for line in lines[1:] if line.strip()]
    if any(len(row) != len(names) for row in rows):
        raise ValueError(f"{path} has rows of another width than its {len(names)} names")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path} holds a value that is not finite")
    columns = dict(zip(names, data.T))
    if np.any(np.diff(columns[names[0]]) < 0):
        raise ValueError(f"{path}: time runs backwards")
    return columns


def crossings(times, values, level, rising):
    """Times at which values cross level in one direction, by linear interpolation."""
    above = values > level
    edges = np.flatnonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])
    fraction = (level - values[edges]) / (values[edges + 1] - values[edges])
    return times[edges] + fraction * (times[edges + 1] - times[edges])


def openings_before(results, openings, period=5e-6):
    """The switch opening of each result: the only falling SAMPLE edge in the conversion period before it."""
    found = []
    for edge in results:
        before = openings[(openings < edge) & (openings > edge - period)]
        if len(before) != 1:
            raise ValueError(f"the result at {edge:.4g} s has {len(before)} switch openings in the {period * 1e6:g} us before it")
        found.append(before[0])
    return np.array(found)


@dataclass
class Words:
    times: np.ndarray       # DRDY rising edges
    words: np.ndarray       # DOUT at each
    overflow: np.ndarray    # OVR at each


def output_words(columns, settle=50e-9):
    """DOUT and OVR read a little after each DRDY rising edge, each bit against half the swing of DRDY."""
    time = columns["time"]
    missing = [name for name in ["drdy", "ovr"] + [f"v(dout{bit})" for bit in range(WORD_BITS)]
               if name not in columns and f"v({name})" not in columns]
    if missing:
        raise ValueError(f"the waveforms lack {', '.join(missing)}")
    drdy = columns.get("v(drdy)", columns.get("drdy"))
    high = float(np.max(drdy))
    if high < 1.0:
        raise ValueError("DRDY never rose: no conversion finished")
    edges = crossings(time, drdy, high / 2, rising=True)
    words, overflow = [], []
    for edge in edges:
        if edge + settle > time[-1]:
            raise ValueError("a DRDY edge lies too close to the end of the run")
        level = lambda name: np.interp(edge + settle, time, columns[name]) > high / 2
        words.append(sum(int(level(f"v(dout{bit})")) << bit for bit in range(WORD_BITS)))
        overflow.append(bool(level("v(ovr)")))
    return Words(edges, np.array(words), np.array(overflow))
