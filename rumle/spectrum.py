"""SNDR of a sampled sine by a least-squares fit at its known frequency."""

import math

import numpy as np

from .fit import fit_sine

SHORTEST = 64


def sndr(values, frequency, sample_rate):
    """Signal to noise and distortion in dB: the fitted sine's power over the power of everything else.

    The fit takes the amplitude, phase and offset at the given frequency, so harmonics, noise and
    spurs all stay in the residual, and the offset is left out of both.
    """
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < SHORTEST:
        raise ValueError(f"a record needs at least {SHORTEST} samples, got {values.size}")
    if not np.all(np.isfinite(values)):
        raise ValueError("record holds a value that is not finite")
    if not (math.isfinite(frequency) and frequency > 0 and math.isfinite(sample_rate) and sample_rate > 0):
        raise ValueError(f"frequency {frequency} and sample rate {sample_rate} must be positive")
    if frequency >= sample_rate / 2:
        raise ValueError(f"{frequency} Hz lies above the Nyquist frequency of {sample_rate} Hz")

    times = np.arange(values.size) / sample_rate
    sine = fit_sine(times, values, frequency)
    noise = np.mean(sine.residuals**2)
    if noise == 0:
        return math.inf
    return float(10 * np.log10(sine.amplitude**2 / 2 / noise))


def coherent_frequency(frequency, sample_rate, samples):
    """The frequency nearest to `frequency` whose cycle count in `samples` is a prime."""
    cycles = frequency * samples / sample_rate
    if not (math.isfinite(cycles) and 2 <= cycles < samples / 2):
        raise ValueError(f"{frequency} Hz makes {cycles} cycles in {samples} samples")
    candidates = [count for count in range(2, samples // 2) if _prime(count)]
    nearest = min(candidates, key=lambda count: (abs(count - cycles), count))
    return nearest * sample_rate / samples, nearest


def _prime(number):
    return number >= 2 and all(number % divisor for divisor in range(2, math.isqrt(number) + 1))
