import os
import sys
from pathlib import Path

import numpy as np

from rumle import CLOCK_PERIOD, LSB, SINE_FREQUENCY, stress
from rumle.fit import fit_sine
from rumle.waves import read_table

PERIOD = 32 * CLOCK_PERIOD
OPENING = 6 * CLOCK_PERIOD
READ_DELAY = CLOCK_PERIOD    # read one cycle after the switch opens
SAMPLES = 32
AMPLITUDE = 1.0  # differential peak, volts

PROBE_LEVELS = np.round(np.arange(0.3, 1.55, 0.1), 2)
PROBE_READ = 900e-9  # late in the track phase of each period
PROBE_RESISTOR = 500.0

HELD_FILE = "sampler_held.txt"
PROBE_FILE = "sampler_ron.txt"
STRESS_FILE = "sampler_stress.txt"
DECK_FILE = "run.sp"

CORE = "xcore"


def values_at(columns, name, times):
    time = columns["time"]
    if times.min() < time[0] or times.max() > time[-1]:
        raise ValueError(f"{name} covers {time[0]:g} to {time[-1]:g} s, not {times.min():g} to {times.max():g} s")
    return np.interp(times, time, columns[name])


def held_samples(columns):
    times = np.arange(SAMPLES) * PERIOD + OPENING + READ_DELAY
    held = values_at(columns, "v(topp)", times) - values_at(columns, "v(topn)", times)
    return times, held


def probe_resistance(columns):
    times = np.arange(PROBE_LEVELS.size) * PERIOD + PROBE_READ
    switch_in = values_at(columns, "v(ronin)", times)
    switch_out = values_at(columns, "v(ronout)", times)
    source = values_at(columns, "v(above)", times)

    current = (source - switch_out) / PROBE_RESISTOR
    levels = switch_in - current * PROBE_RESISTOR
    if np.max(np.abs(levels - PROBE_LEVELS)) > 0.005:
        raise ValueError(f"probe input levels {levels} do not follow {PROBE_LEVELS}")
    if np.any(current <= 0):
        raise ValueError("probe current is not positive; the switch did not conduct")
    return switch_in, (switch_out - switch_in) / current


def core_stress(folder):
    devices = stress.instance_devices((folder / DECK_FILE).read_text(), CORE, source=DECK_FILE)
    return stress.largest(read_table(folder / STRESS_FILE), devices)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set")
    folder = Path(folder)

    # HELD SAMPLES
    times, held = held_samples(read_table(folder / HELD_FILE, ["v(topp)", "v(topn)"]))
    fit = fit_sine(times, held, SINE_FREQUENCY)
    print(f"fit_err_lsb = {fit.rms_error / LSB:.5f}")
    print(f"fit_max_lsb = {np.max(np.abs(fit.residuals)) / LSB:.5f}")
    print(f"gain = {fit.amplitude / AMPLITUDE:.6f}")
    print(f"offset_lsb = {fit.offset / LSB:.4f}")

    # SWITCH RESISTANCE
    probe = read_table(folder / PROBE_FILE, ["v(ronin)", "v(ronout)", "v(above)"])
    _, resistance = probe_resistance(probe)
    print(f"ron_max_ohm = {resistance.max():.2f}")
    print(f"ron_min_ohm = {resistance.min():.2f}")
    print(f"ron_ratio = {resistance.max() / resistance.min():.4f}")

    # DEVICE STRESS
    peak = core_stress(folder)
    print(f"stress_v = {peak.volts:.4f}")
    print(f"largest at {peak.time * 1e9:.3f} ns: {peak.device}, {'-'.join(peak.pair)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
