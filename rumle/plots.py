"""Datasheet plots from the run folders of a signoff run: the sine conversion at each corner."""

import argparse
import re
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from rumle import SINE_FREQUENCY, fit, sine

CONVERSION = re.compile(r"\* conversion +\d+ sampled at +(\S+) us: DOUT +(\d+), +(\S+) LSB")


def conversions(post_log):
    found = [tuple(map(float, match.groups())) for match in map(CONVERSION.match, post_log.read_text().splitlines()) if match]
    if len(found) != sine.CONVERSIONS:
        raise ValueError(f"{post_log} holds {len(found)} conversions, not {sine.CONVERSIONS}")
    times, _, outputs = np.array(found).T
    return times * 1e-6, outputs


def sine_plot(run, corners, out):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True, height_ratios=[2, 1])
    for corner in corners:
        times, outputs = conversions(run / "sine" / corner / "post.log")
        result = fit.fit_sine(times, outputs, SINE_FREQUENCY)
        top.plot(times * 1e6, outputs, "o", markersize=3, label=corner)
        bottom.plot(times * 1e6, result.residuals, "o-", markersize=3, linewidth=0.8, label=corner)
    dense = np.linspace(times[0], times[-1], 800)
    fitted = fit.fit_sine(times, outputs, SINE_FREQUENCY)
    top.plot(dense * 1e6, fitted.offset + fitted.amplitude * np.sin(2 * np.pi * SINE_FREQUENCY * dense + fitted.phase), linewidth=0.6, color="gray")
    top.set_ylabel("DOUT / 16 - 512 (LSB)")
    bottom.set_ylabel("error (LSB)")
    bottom.set_xlabel("sampling instant (us)")
    top.legend(fontsize=8)
    top.set_title("32 conversions of the 2.0 Vpp 93.75 kHz sine, extracted core")
    figure.tight_layout()
    figure.savefig(out, dpi=80)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="the spec folder of a signoff run, e.g. build/signoff/rumle/spec")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    args = parser.parse_args()
    sine_plot(args.run, ["tt", "slow_cold", "fast_hot"], args.out / "sine.png")


if __name__ == "__main__":
    main()
