"""Input-referred noise of a clocked comparator from its impulse sensitivity and .noise densities."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# Nodes whose differential sensitivity the charge runs measure: the node pair (d or l) and its sign,
# since a charge on DN moves the latch as much as the opposite charge on DP.
SENSITIVE = {"dp": ("d", 1.0), "dn": ("d", -1.0), "lp": ("l", 1.0), "ln": ("l", -1.0)}


@dataclass
class Sensitivity:
    times: np.ndarray      # s, centre of each charge
    integrating: np.ndarray  # V of latch difference per C on DP (and minus that on DN)
    latch: np.ndarray        # the same for LP and LN
    gain: float            # V of latch difference per V of differential input
    trip_v: float          # differential input at which the latch difference is zero
    read_time: float       # s from CLKC falling to the read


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


def read_charge_runs(path):
    """Rows of instant, change on DP and DN, change on LP and LN, from noise_charge.txt."""
    path = Path(path)
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3:
            raise ValueError(f"{path}:{number}: expected three columns, got {len(fields)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: unreadable number") from None
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two charge runs")
    table = np.array(rows)
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) <= 0):
        raise ValueError(f"{path}: instants must be finite and rising")
    return table


def sensitivity(read_path, charge_path):
    """Sensitivity of the latch difference to charge on each node pair, and the input gain at the read."""
    read = lambda name: read_figure(read_path, name)
    charge = read("charge_c")
    gain = read("step_response_v") / read("input_v")
    if not (charge > 0 and gain != 0):
        raise ValueError(f"{read_path}: charge {charge} C and gain {gain} do not give a sensitivity")
    table = read_charge_runs(charge_path)
    # the pair's two nodes carry opposite charges, so the change is twice a node's own
    return Sensitivity(table[:, 0], table[:, 1] / (2 * charge), table[:, 2] / (2 * charge), gain,
                       read("input_v") - read("reference_v") / gain, read("tread_s") - read("tfall_s"))


def node_sensitivity(node, found):
    """Sensitivity of one node of the comparator (dp, dn, lp, ln), zero for any other node."""
    if node not in SENSITIVE:
        return np.zeros_like(found.times)
    pair, sign = SENSITIVE[node]
    return sign * (found.integrating if pair == "d" else found.latch)


def channel_weight(drain, source, found):
    """Sensitivity to a noise current from drain to source: the charge leaves one node for the other."""
    return node_sensitivity(source, found) - node_sensitivity(drain, found)


def input_variance(times, weight, density):
    """Input-referred variance from one channel, before the gain: the integral of S/2 w^2.

    `density` is the one-sided drain-current density in A^2/Hz at each instant, white over the
    evaluation, and `weight` the channel's sensitivity in V/C at the same instants.
    """
    times = np.asarray(times, dtype=float)
    weight = np.asarray(weight, dtype=float)
    density = np.asarray(density, dtype=float)
    if not (times.shape == weight.shape == density.shape) or times.size < 2:
        raise ValueError("instants, weights and densities must match, with two instants or more")
    if not (np.all(np.isfinite(weight)) and np.all(np.isfinite(density))):
        raise ValueError("a weight or density is not finite")
    if np.any(density < 0):
        raise ValueError("noise density is negative")
    if np.any(np.diff(times) <= 0):
        raise ValueError("instants must rise")
    return float(np.trapezoid(density / 2 * weight**2, times))


def input_sigma(variances, gain):
    """Input-referred rms noise in V from the channels' variances at the latch and the input gain."""
    variances = list(variances)
    if not variances or any(not (math.isfinite(v) and v >= 0) for v in variances):
        raise ValueError("channel variances must be finite and not negative")
    if not (math.isfinite(gain) and gain != 0):
        raise ValueError(f"gain {gain} does not refer the noise to the input")
    return math.sqrt(sum(variances)) / abs(gain)
