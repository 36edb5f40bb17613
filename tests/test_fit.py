import numpy as np
import pytest

from rumle import SINE_FREQUENCY as FREQUENCY
from rumle.fit import fit_line, fit_sine

TIMES = np.arange(32) * 5e-6


def sine(amplitude, phase, offset):
    return offset + amplitude * np.sin(2 * np.pi * FREQUENCY * TIMES + phase)


# SINE FIT

def test_sine_recovers_parameters_and_known_error():
    # 15 cycles in 32 samples, so an alternating error is orthogonal to the fit and stays whole
    error = 1e-3 * (-1.0) ** np.arange(32)
    fit = fit_sine(TIMES, sine(0.8, 0.3, 0.05) + error, FREQUENCY)
    assert fit.amplitude == pytest.approx(0.8, abs=1e-9)
    assert fit.phase == pytest.approx(0.3, abs=1e-9)
    assert fit.offset == pytest.approx(0.05, abs=1e-9)
    assert fit.rms_error == pytest.approx(1e-3, rel=1e-6)
    assert np.allclose(fit.residuals, error)


def test_sine_phase_sign():
    assert fit_sine(TIMES, sine(0.5, -0.3, 0.0), FREQUENCY).phase == pytest.approx(-0.3, abs=1e-9)
    inverted = fit_sine(TIMES, -sine(0.5, 0.0, 0.0), FREQUENCY)
    assert inverted.amplitude == pytest.approx(0.5, abs=1e-9)
    assert abs(inverted.phase) == pytest.approx(np.pi, abs=1e-9)


def test_sine_wrong_frequency_leaves_error():
    fit = fit_sine(TIMES, sine(1.0, 0.0, 0.0), 2 * FREQUENCY)
    assert fit.rms_error > 0.1


@pytest.mark.parametrize(
    "times, values, frequency",
    [
        ([], [], FREQUENCY),
        (TIMES, sine(1, 0, 0)[:-1], FREQUENCY),
        (TIMES, np.where(np.arange(32) == 5, np.nan, sine(1, 0, 0)), FREQUENCY),
        (TIMES, np.where(np.arange(32) == 5, np.inf, sine(1, 0, 0)), FREQUENCY),
        (TIMES[:3], sine(1, 0, 0)[:3], FREQUENCY),
        (TIMES.reshape(4, 8), sine(1, 0, 0).reshape(4, 8), FREQUENCY),
        (TIMES, sine(1, 0, 0), 0.0),
        (TIMES, sine(1, 0, 0), float("nan")),
        (np.zeros(32), sine(1, 0, 0), FREQUENCY),
        (TIMES, ["0.1"] * 31 + ["x"], FREQUENCY),
    ],
)
def test_sine_rejects_bad_input(times, values, frequency):
    with pytest.raises(ValueError):
        fit_sine(times, values, frequency)


# LINE FIT

INPUTS = np.arange(6.0)
# both patterns sum to zero and are orthogonal to INPUTS, so the line itself is recovered exactly
PATTERN_A = np.array([1, -1, 0, 0, -1, 1])
PATTERN_B = np.array([1, -2, 1, 0, 0, 0])


def test_line_slope_intercept_and_worst():
    error = 0.05 * PATTERN_A + 0.2 * PATTERN_B  # largest at index 1 (-0.45)
    fit = fit_line(INPUTS, 3 * INPUTS - 1 + error)
    assert fit.slope == pytest.approx(3.0, abs=1e-12)
    assert fit.intercept == pytest.approx(-1.0, abs=1e-12)
    assert fit.worst_index == 1
    assert fit.max_error == pytest.approx(0.45, abs=1e-12)


def test_line_worst_in_reverse_order():
    error = 0.05 * PATTERN_A + 0.2 * PATTERN_B
    fit = fit_line(INPUTS[::-1], (3 * INPUTS - 1 + error)[::-1])
    assert fit.worst_index == 4
    assert fit.max_error == pytest.approx(0.45, abs=1e-12)


def test_line_negative_slope():
    fit = fit_line(INPUTS, 1 - 3 * INPUTS)
    assert fit.slope == pytest.approx(-3.0, abs=1e-12)
    assert fit.intercept == pytest.approx(1.0, abs=1e-12)
    assert fit.max_error == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize(
    "inputs, outputs",
    [
        ([], []),
        (INPUTS, INPUTS[:-1]),
        (INPUTS[:2], INPUTS[:2]),
        (INPUTS, np.where(INPUTS == 2, np.nan, INPUTS)),
        (np.ones(6), INPUTS),
        (None, INPUTS),
    ],
)
def test_line_rejects_bad_input(inputs, outputs):
    with pytest.raises((ValueError, TypeError)):
        fit_line(inputs, outputs)
