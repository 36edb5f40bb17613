import math
from pathlib import Path

import numpy as np
import pytest

from rumle import comparator, noise

CASES = Path(__file__).parent / "cases"


def white(density, t_int, points_per_decade=200):
    freq = np.logspace(3, math.log10(1e4 / t_int), int(points_per_decade * (math.log10(1e4 / t_int) - 3)) + 1)
    return freq, np.full_like(freq, density)


def test_white_noise_through_integrator():
    # a boxcar of length T passes a white density S as S / (2 T)
    t_int = 1e-9
    freq, density = white(20e-9, t_int)
    equivalent = noise.window_density(freq, density, t_int)
    assert equivalent == pytest.approx((20e-9) ** 2, rel=0.01)
    sigma = noise.integrated_sigma(t_int, [equivalent])
    assert sigma == pytest.approx(20e-9 / math.sqrt(2 * t_int), rel=0.01)


def test_doubled_window_halves_variance():
    freq, density = white(20e-9, 1e-9)
    short = noise.integrated_sigma(1e-9, [noise.window_density(freq, density, 1e-9)])
    long = noise.integrated_sigma(2e-9, [noise.window_density(freq, density, 2e-9)])
    assert (short / long) ** 2 == pytest.approx(2.0, rel=0.02)


def test_slices_add_as_information():
    # two equal halves, one with four times the density: 1/sigma^2 = T/S + T/(4 S)
    t_int = 2e-9
    sigma = noise.integrated_sigma(t_int, [1e-16, 4e-16])
    assert sigma == pytest.approx(1 / math.sqrt(1e-9 * (2 / 1e-16 + 2 / 4e-16)), rel=1e-9)
    assert noise.integrated_sigma(t_int, [4e-16, 1e-16]) == pytest.approx(sigma, rel=1e-9)


def test_refer_uses_low_frequency_gain():
    freq = np.array([1e5, 1e6, 1e9])
    output = np.array([2e-12, 2e-12, 2e-12])
    # gain 1000 at the first point, feedthrough raises it at 1 GHz
    referred_input = np.array([2e-15, 2e-15, 1e-16])
    assert noise.refer_to_input(referred_input, output) == pytest.approx([2e-15, 2e-15, 2e-15])


def test_bad_spectrum_rejected():
    freq = np.array([1e5, 1e6, 1e7])
    with pytest.raises(ValueError):
        noise.window_density(freq, np.array([1e-8, math.nan, 1e-8]), 1e-9)
    with pytest.raises(ValueError):
        noise.window_density(freq[::-1], np.full(3, 1e-8), 1e-9)
    with pytest.raises(ValueError):
        noise.window_density(freq, np.full(3, 1e-8), 0.0)
    with pytest.raises(ValueError):
        noise.integrated_sigma(1e-9, [])


def test_figures_from_case():
    # two slices of a flat 10 nV/rtHz input density (gain 100) over a 1 ns window: 224 uV
    result = comparator.figures_from(f"{CASES}/comparator_window.txt", f"{CASES}/comparator_noise.txt", slices=2)
    expected = 10e-9 / math.sqrt(2 * 1e-9)
    assert result["noise_uv"] == pytest.approx(expected * 1e6, rel=0.02)
    assert result["noise_lsb"] == pytest.approx(expected / (2.4 / 1024), rel=0.02)


def test_missing_file_raises():
    with pytest.raises(FileNotFoundError):
        comparator.figures_from(f"{CASES}/comparator_window.txt", f"{CASES}/comparator_absent.txt", slices=2)


def test_garbled_file_raises():
    with pytest.raises(ValueError):
        comparator.figures_from(f"{CASES}/comparator_window.txt", f"{CASES}/comparator_garbled.txt", slices=2)


def test_wrong_slice_count_raises():
    with pytest.raises(ValueError):
        comparator.figures_from(f"{CASES}/comparator_window.txt", f"{CASES}/comparator_noise.txt", slices=8)
