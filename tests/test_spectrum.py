import math

import numpy as np
import pytest

from rumle import spectrum

RATE = 200e3
FREQUENCY = 479 * RATE / 1024


def record(samples=4096, amplitude=400.0, sigma=0.0, harmonic=0.0, offset=3.0, seed=7):
    times = np.arange(samples) / RATE
    angle = 2 * np.pi * FREQUENCY * times + 0.3
    values = offset + amplitude * np.sin(angle) + harmonic * np.sin(3 * angle + 1.1)
    return values + sigma * np.random.default_rng(seed).standard_normal(samples)


def test_known_noise_gives_known_sndr():
    # 400 peak over 0.4 rms is 10 log10(400^2 / 2 / 0.16) = 56.99 dB
    expected = 10 * math.log10(400.0**2 / 2 / 0.4**2)
    assert spectrum.sndr(record(sigma=0.4), FREQUENCY, RATE) == pytest.approx(expected, abs=0.2)


def test_doubled_noise_costs_six_db():
    once = spectrum.sndr(record(sigma=0.4), FREQUENCY, RATE)
    twice = spectrum.sndr(record(sigma=0.8, seed=11), FREQUENCY, RATE)
    assert once - twice == pytest.approx(20 * math.log10(2), abs=0.2)


def test_harmonic_counts_as_distortion():
    # a third harmonic 60 dB under the fundamental, and no noise
    value = spectrum.sndr(record(samples=1024, harmonic=0.4), FREQUENCY, RATE)
    assert value == pytest.approx(60.0, abs=0.05)


def test_harmonic_of_the_test_sine_counts():
    # 480 cycles in 1024 samples repeats every 32 samples, and the harmonics still fall apart from it
    times = np.arange(1024) / RATE
    angle = 2 * np.pi * 93.75e3 * times
    values = 400 * np.sin(angle) + 0.4 * np.sin(2 * angle) + 0.4 * np.sin(3 * angle)
    assert spectrum.sndr(values, 93.75e3, RATE) == pytest.approx(60.0 - 10 * math.log10(2), abs=0.05)


def test_offset_is_not_noise():
    assert spectrum.sndr(record(offset=50.0, sigma=0.4), FREQUENCY, RATE) == pytest.approx(
        spectrum.sndr(record(offset=0.0, sigma=0.4), FREQUENCY, RATE), abs=1e-6)


def test_garbled_or_short_record_fails():
    values = record(sigma=0.4)
    values[100] = math.nan
    with pytest.raises(ValueError):
        spectrum.sndr(values, FREQUENCY, RATE)
    with pytest.raises(ValueError):
        spectrum.sndr(record(samples=32, sigma=0.4), FREQUENCY, RATE)
    with pytest.raises(ValueError):
        spectrum.sndr(record(sigma=0.4).reshape(64, 64), FREQUENCY, RATE)
    with pytest.raises(ValueError):
        spectrum.sndr(record(sigma=0.4), 0.6 * RATE, RATE)


def test_nearest_prime_cycle_count():
    frequency, cycles = spectrum.coherent_frequency(93.75e3, RATE, 1024)
    assert cycles == 479
    assert frequency == pytest.approx(479 / 1024 * RATE)
    assert spectrum.coherent_frequency(50e3, RATE, 1024)[1] == 257
    with pytest.raises(ValueError):
        spectrum.coherent_frequency(150e3, RATE, 1024)
