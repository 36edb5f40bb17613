"""Post script of the full-scale record: conversions inside and beyond full scale, with their OVR flags."""

import os
from pathlib import Path

import numpy as np

from . import convert, waves

INSIDE = 0.95 * 512         # LSB, the largest input that must convert without clipping
BEYOND = 512                # LSB, past the end of the code range at any gain of 1 or more
TOP = 2**waves.WORD_BITS - 1


def judge(inputs, words, overflow):
    """(inside_clipped, beyond_unflagged): conversion counts of the two failing kinds."""
    inputs, words, overflow = np.asarray(inputs, dtype=float), np.asarray(words), np.asarray(overflow, dtype=bool)
    if not len(inputs) == len(words) == len(overflow) or len(inputs) == 0:
        raise ValueError("inputs, words and flags do not pair up")
    inside = np.abs(inputs) <= INSIDE
    beyond = np.abs(inputs) >= BEYOND
    if not inside.any() or not beyond.any():
        raise ValueError("the run holds no input inside 0.95 of half scale or none beyond full scale")
    clipped = (words == 0) | (words == TOP) | overflow
    rail = np.where(inputs > 0, TOP, 0)
    flagged = (words == rail) & overflow
    return int(np.sum(inside & clipped)), int(np.sum(beyond & ~flagged))


def main():
    columns = waves.read_table(Path(os.environ["SIGNOFF_DIR"]) / "convert_waves.txt")
    inputs, _ = convert.measure(columns)
    words = waves.output_words(columns)
    for applied, word, flag in zip(inputs, words.words, words.overflow):
        print(f"* input {applied:9.3f} LSB, DOUT {word:5d}, OVR {int(flag)}")
    inside_clipped, beyond_unflagged = judge(inputs, words.words, words.overflow)
    print(f"inside_clipped = {inside_clipped}")
    print(f"beyond_unflagged = {beyond_unflagged}")


if __name__ == "__main__":
    main()
