"""Input-referred noise of a clocked comparator from small-signal noise spectra."""

import math
from pathlib import Path

import numpy as np


def window_density(freq, density, t_int):
    """White density in V^2/Hz that gives the same variance as `density` behind a boxcar integrator of t_int.

    `density` is the one-sided input-referred noise in V/sqrt(Hz) at the frequencies `freq`.
    """
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.ndim != 1 or freq.shape != density.shape:
        raise ValueError("frequency and density must be one-dimensional and of equal length")
    if freq.size < 2:
        raise ValueError("a spectrum needs at least two points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(density))):
        raise ValueError("spectrum holds a non-finite value")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise ValueError("frequencies must be positive and rising")
    if np.any(density < 0):
        raise ValueError("noise density is negative")
    if not (math.isfinite(t_int) and t_int > 0):
        raise ValueError(f"integration time must be positive, got {t_int}")

    # |H(f)|^2 of a boxcar of length t_int, normalised to 1 at DC
    weight = np.sinc(freq * t_int) ** 2
    variance = np.trapezoid(density**2 * weight, freq)

    # a white density S behind this window gives S / (2 t_int)
    return float(variance * 2.0 * t_int)


def integrated_sigma(t_int, densities):
    """Input-referred rms noise in V over an integration whose density changes with its bias.

    `densities` are white-equivalent densities in V^2/Hz at the middle of equal slices of t_int.
    The slices add in information, 1 / sigma^2 = sum of 2 dt / S, which is the integrator's
    answer for a transconductance that varies during the window.
    """
    densities = np.asarray(densities, dtype=float)
    if densities.ndim != 1 or densities.size == 0:
        raise ValueError("need at least one slice")
    if not np.all(np.isfinite(densities)) or np.any(densities <= 0):
        raise ValueError("slice densities must be finite and positive")
    if not (math.isfinite(t_int) and t_int > 0):
        raise ValueError(f"integration time must be positive, got {t_int}")
    slice_time = t_int / densities.size
    return float(1.0 / math.sqrt(np.sum(2.0 * slice_time / densities)))


def refer_to_input(input_density, output_density):
    """Output noise referred to the input by the low-frequency gain of the same analysis.

    The gain is taken at the first point, where the integrating transconductance sets it.
    Capacitive feedthrough raises the gain at high frequency without integrating, so the
    frequency-dependent gain must not be used.
    """
    input_density = np.asarray(input_density, dtype=float)
    output_density = np.asarray(output_density, dtype=float)
    if input_density.shape != output_density.shape or input_density.size == 0:
        raise ValueError("input and output densities must match")
    if not (input_density[0] > 0 and output_density[0] > 0):
        raise ValueError("first point of a spectrum must be positive")
    gain = output_density[0] / input_density[0]
    return output_density / gain


def read_spectra(path):
    """Noise spectra written by ngspice wrdata (wr_vecnames, wr_singlescale, appendwrite).

    Each analysis adds a header and rows of frequency, input-referred and output density.
    Returns a list of (frequency, input density, output density) arrays.
    """
    path = Path(path)
    text = path.read_text()
    blocks = []
    rows = None
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "frequency":
            rows = []
            blocks.append(rows)
            continue
        if rows is None:
            raise ValueError(f"{path}:{number}: data before a header")
        if len(fields) != 3:
            raise ValueError(f"{path}:{number}: expected three columns, got {len(fields)}")
        try:
            rows.append(tuple(float(field) for field in fields))
        except ValueError:
            raise ValueError(f"{path}:{number}: unreadable number") from None
    if not blocks:
        raise ValueError(f"{path}: no spectrum")
    spectra = []
    for rows in blocks:
        if len(rows) < 2:
            raise ValueError(f"{path}: a spectrum has fewer than two points")
        table = np.array(rows)
        spectra.append((table[:, 0], table[:, 1], table[:, 2]))
    return spectra


def read_figure(path, name):
    """Value of a `name = number` line in a file that ngspice echoed into."""
    path = Path(path)
    for line in path.read_text().splitlines():
        key, sep, value = line.partition("=")
        if sep and key.strip() == name:
            number = float(value)
            if not math.isfinite(number):
                raise ValueError(f"{path}: {name} is {value.strip()}")
            return number
    raise ValueError(f"{path}: no line for {name}")


def comparator_noise(spectra, t_int):
    """Input-referred rms noise in V from one spectrum per equal slice of the integration window."""
    densities = []
    for freq, input_density, output_density in spectra:
        referred = refer_to_input(input_density, output_density)
        densities.append(window_density(freq, referred, t_int))
    return integrated_sigma(t_int, densities)
