from dataclasses import dataclass

import numpy as np


@dataclass(frozen=True)
class SineFit:
    amplitude: float  # always positive
    phase: float  # radians, value = offset + amplitude * sin(2 pi f t + phase)
    offset: float
    residuals: np.ndarray  # measured minus fitted

    @property
    def rms_error(self):
        return float(np.sqrt(np.mean(self.residuals**2)))


@dataclass(frozen=True)
class LineFit:
    slope: float
    intercept: float
    residuals: np.ndarray  # measured minus fitted
    worst_index: int

    @property
    def max_error(self):
        return float(abs(self.residuals[self.worst_index]))


def _pair(x, y, minimum):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or y.ndim != 1:
        raise ValueError("fit inputs must be one-dimensional")
    if x.size != y.size:
        raise ValueError(f"fit inputs differ in length ({x.size} and {y.size})")
    if x.size < minimum:
        raise ValueError(f"fit needs at least {minimum} points, got {x.size}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("fit inputs hold a NaN or an infinity")
    return x, y


def _solve(design, y):
    if np.linalg.matrix_rank(design) < design.shape[1]:
        raise ValueError("fit is singular for these points")
    coefficients, *_ = np.linalg.lstsq(design, y, rcond=None)
    return coefficients


def fit_sine(times, values, frequency):
    """Three-parameter least-squares fit at a known frequency."""
    times, values = _pair(times, values, 4)
    frequency = float(frequency)
    if not np.isfinite(frequency) or frequency <= 0:
        raise ValueError(f"sine frequency must be positive, got {frequency}")

    angle = 2 * np.pi * frequency * times
    design = np.column_stack([np.sin(angle), np.cos(angle), np.ones_like(angle)])
    sine, cosine, offset = _solve(design, values)

    residuals = values - design @ np.array([sine, cosine, offset])
    return SineFit(
        amplitude=float(np.hypot(sine, cosine)),
        phase=float(np.arctan2(cosine, sine)),
        offset=float(offset),
        residuals=residuals,
    )


def fit_line(inputs, outputs):
    """Best-fit straight line of outputs against inputs, with the worst vertical distance."""
    inputs, outputs = _pair(inputs, outputs, 3)

    design = np.column_stack([inputs, np.ones_like(inputs)])
    slope, intercept = _solve(design, outputs)

    residuals = outputs - (slope * inputs + intercept)
    return LineFit(
        slope=float(slope),
        intercept=float(intercept),
        residuals=residuals,
        worst_index=int(np.argmax(np.abs(residuals))),
    )
