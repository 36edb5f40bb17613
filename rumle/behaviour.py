"""Behavioural SAR with comparator noise on every comparison, and the controller's output sum."""

import numpy as np

BITS = 10
REPEATS = 16
FULL_CODE = 16383


def output_word(code, ones, errors, entries):
    """DOUT and OVR for a code, a count of ones and the error words ERR9..ERR5 (1/16 LSB)."""
    if not 0 <= code < 2 ** BITS or not 0 <= ones < len(entries) or len(errors) != 5:
        raise ValueError(f"code {code}, ones {ones} or errors {errors} out of range")
    total = 16 * code + 8 - entries[ones]
    total += sum(error for bit, error in zip(range(9, 4, -1), errors) if code >> bit & 1)
    saturated = (code == 0 and ones == 0) or (code == 2 ** BITS - 1 and ones == len(entries) - 1)
    clipped = total < 0 or total > FULL_CODE
    return min(max(total, 0), FULL_CODE), clipped or saturated


def convert(inputs, sigma, entries, rng, repeats=REPEATS):
    """DOUT / 16 - 512 in LSB for inputs in LSB, with Gaussian noise of sigma LSB on every decision and repeat."""
    inputs = np.asarray(inputs, dtype=float)
    if not np.all(np.isfinite(inputs)) or sigma < 0 or len(entries) != repeats + 1:
        raise ValueError("inputs must be finite, sigma not negative, and the table one entry longer than the repeats")
    level = np.zeros_like(inputs)
    code = np.zeros(inputs.shape, dtype=int)
    for bit in range(BITS - 1, -1, -1):
        higher = inputs + sigma * rng.standard_normal(inputs.shape) > level
        code |= higher.astype(int) << bit
        step = 2.0 ** (bit - 1) if bit > 0 else 0.5
        level = level + np.where(higher, step, -step)
    residue = level - inputs
    ones = np.zeros(inputs.shape, dtype=int)
    for _ in range(repeats):
        ones += (sigma * rng.standard_normal(inputs.shape) > residue).astype(int)
    estimate = np.asarray(entries)[ones] / 16.0
    return (code - 512) + 0.5 - estimate
