"""Datasheet plots from the run folders of signoff, the model's linearity run and the crossings."""

import argparse
import io
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from rumle import SINE_FREQUENCY, fit, linearity, model, sine, spectrum

ROOT = Path(__file__).parents[1]
CORNERS = ["tt", "slow_cold", "fast_hot"]
CODES = linearity.CODES
FULL_SCALE_LSB = 512

CONVERSION = re.compile(r"\* conversion +\d+ sampled at +(\S+) us: DOUT +(\d+), +(\S+) LSB")
FIGURE = re.compile(r"(\w+) = (\S+)")
DIE = re.compile(r"\* seed +(\d+): .*, SNDR (\S+) dB, prime (\S+) dB$")
CROSSING_ROW = re.compile(r"\| (\w+) \| (.*) \|$")


# RUN FOLDERS

def find_run(runs, bench, corner):
    """The one folder of `bench` at `corner` among the spec folders `runs`."""
    found = [Path(run) / bench / corner for run in runs if (Path(run) / bench / corner).is_dir()]
    if not found:
        raise FileNotFoundError(f"no run of the {bench} bench at {corner} in {', '.join(map(str, runs))}")
    if len(found) > 1:
        raise ValueError(f"the {bench} bench at {corner} is in more than one folder: {', '.join(map(str, found))}")
    return found[0]


def read_figures(path):
    """The `name = number` lines that a bench printed, each name once and every number finite."""
    path = Path(path)
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        match = FIGURE.fullmatch(line.strip())
        if not match:
            continue
        name, value = match.groups()
        if name in figures:
            raise ValueError(f"{path}:{number}: {name} is printed twice")
        try:
            figures[name] = float(value)
        except ValueError:
            raise ValueError(f"{path}:{number}: {name} reads '{value}'") from None
        if not math.isfinite(figures[name]):
            raise ValueError(f"{path}:{number}: {name} is not finite")
    return figures


def required(figures, name, path):
    if name not in figures:
        raise ValueError(f"{path} prints no {name}")
    return figures[name]


def limits(config, name):
    """(min, max) of the row `name` of a signoff configuration."""
    rows = [row for row in tomllib.loads(Path(config).read_text()).get("spec", []) if row.get("name") == name]
    if len(rows) != 1 or "min" not in rows[0] or "max" not in rows[0]:
        raise ValueError(f"{config}: no single row {name} with both limits")
    return rows[0]["min"], rows[0]["max"]


# SINE BENCH

def sine_outputs(post_log):
    found = [tuple(map(float, match.groups())) for match in map(CONVERSION.match, post_log.read_text().splitlines()) if match]
    if len(found) != sine.CONVERSIONS:
        raise ValueError(f"{post_log} holds {len(found)} conversions, not {sine.CONVERSIONS}")
    times, _, outputs = np.array(found).T
    return times * 1e-6, outputs


# MODEL BENCH

def read_dies(path):
    """SNDR and the SNDR at the prime cycle count of each die of a model bench log, by seed."""
    path = Path(path)
    dies = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.startswith("* seed"):
            continue
        match = DIE.match(line)
        try:
            seed, sndr, prime = int(match[1]), float(match[2]), float(match[3])
        except (TypeError, ValueError):
            raise ValueError(f"{path}:{number}: cannot read the die line") from None
        if seed in dies or not (math.isfinite(sndr) and math.isfinite(prime)):
            raise ValueError(f"{path}:{number}: seed {seed} repeated or its SNDR is not finite")
        dies[seed] = (sndr, prime)
    if not dies:
        raise ValueError(f"{path} holds no die")
    return dies


def worst_corner(medians):
    """The corner of the lowest SNDR median, the first of them on a tie."""
    if not medians:
        raise ValueError("no corner to choose from")
    return min(medians, key=lambda corner: medians[corner])


def median_die(values):
    """The seed at the median of `values`, a dict of seed and SNDR; the lower middle die of an even count."""
    ranked = sorted(values, key=lambda seed: (values[seed], seed))
    return ranked[(len(ranked) - 1) // 2]


def die_words(path, conversions=model.CONVERSIONS):
    """The outputs in LSB of the two sine records of a die's model log: 93.75 kHz, then the prime cycle count."""
    records = model.read_log(path)
    if len(records) != 2 * conversions:
        raise ValueError(f"{path} holds {len(records)} conversions, not two records of {conversions}")
    return model.sine_record(records[:conversions], conversions), model.sine_record(records[conversions:], conversions)


def spectrum_figures(values, frequency, sample_rate):
    """Spectrum in dB of full scale, with SNDR by the sine fit, SFDR and ENOB, of a coherent record."""
    values = np.asarray(values, dtype=float)
    count = values.size
    cycles = frequency * count / sample_rate
    if abs(cycles - round(cycles)) > 1e-6:
        raise ValueError(f"{frequency} Hz is not coherent in {count} samples")
    power = np.abs(np.fft.rfft(values - values.mean()) / count * 2) ** 2
    fundamental = int(round(cycles))
    spurs = np.delete(power[1:], fundamental - 1)
    sndr = spectrum.sndr(values, frequency, sample_rate)
    return {
        "frequencies": np.arange(power.size) * sample_rate / count,
        "dbfs": 10 * np.log10(np.maximum(power, 1e-30) / FULL_SCALE_LSB**2),
        "sndr_db": sndr,
        "sfdr_db": float(10 * np.log10(power[fundamental] / spurs.max())),
        "enob": (sndr - 1.76) / 6.02,
    }


def read_model_spectrum(runs, corners):
    """The worst corner's median die after calibration, from the model bench's logs and words."""
    medians = {}
    for corner in corners:
        log = find_run(runs, "model", corner) / "command.log"
        medians[corner] = required(read_figures(log), "sndr_db", log)
    corner = worst_corner(medians)

    folder = find_run(runs, "model", corner)
    dies = read_dies(folder / "command.log")

    # Dies are ranked on the record that is plotted, the prime cycle count, because 93.75 kHz
    # visits only 32 phases and its spectrum folds onto every 32nd bin.
    seed = median_die({seed: prime for seed, (_, prime) in dies.items()})
    prime_frequency, cycles = spectrum.coherent_frequency(SINE_FREQUENCY, model.SAMPLE_RATE, model.CONVERSIONS)
    _, values = die_words(folder / f"seed{seed:02d}" / "sine" / "log.txt")
    result = spectrum_figures(values, prime_frequency, model.SAMPLE_RATE)

    # The words must give the SNDR that the bench printed for the same die.
    if abs(result["sndr_db"] - dies[seed][1]) > 0.006:
        raise ValueError(f"seed {seed} at {corner}: the words give {result['sndr_db']:.3f} dB, "
                         f"the bench printed {dies[seed][1]:.2f} dB")
    return result | {"corner": corner, "median_db": medians[corner], "seed": seed, "dies": len(dies),
                     "frequency": prime_frequency, "cycles": cycles}


# COMPARATOR NOISE

def read_noise(runs, corners):
    noise = {}
    for corner in corners:
        log = find_run(runs, "comparator", corner) / "command.log"
        noise[corner] = required(read_figures(log), "noise_lsb", log)
    return noise


def read_crossings_noise(path):
    """noise_lsb of each crossing in the comparator table of `make crossings`."""
    path = Path(path)
    lines = path.read_text().splitlines()
    try:
        start = lines.index("## comparator")
        names = [cell.strip() for cell in lines[start + 2].strip("|").split("|")]
        column = names.index("noise_lsb")
    except (ValueError, IndexError):
        raise ValueError(f"{path} has no comparator table with a noise_lsb column") from None
    noise = {}
    for line in lines[start + 4:]:
        if not line.startswith("|"):
            break
        match = CROSSING_ROW.fullmatch(line)
        cells = [cell.strip() for cell in match[2].split("|")] if match else []
        try:
            noise[match[1]] = float(cells[column - 1])
        except (TypeError, IndexError, ValueError):
            raise ValueError(f"{path}: cannot read the noise in '{line}'") from None
    if not noise:
        raise ValueError(f"{path}: the comparator table has no crossing")
    return noise


# LINEARITY

def read_histogram(path):
    path = Path(path)
    counts = np.full(CODES, -1)
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        try:
            code, count = map(int, line.split())
            if not 0 <= code < CODES or counts[code] >= 0 or count < 0:
                raise ValueError
        except ValueError:
            raise ValueError(f"{path}:{number}: expected a new 'code count', got '{line.strip()}'") from None
        counts[code] = count
    if np.any(counts < 0):
        raise ValueError(f"{path} lacks {np.sum(counts < 0)} codes")
    return counts


def read_linearity(folder):
    folder = Path(folder)
    figures = read_figures(folder / "command.log")
    counts = read_histogram(folder / "codes.txt")
    conversions = required(figures, "conversions", folder / "command.log")
    if counts.sum() != conversions:
        raise ValueError(f"{folder}: the histogram holds {counts.sum()} conversions, the run printed {conversions:g}")
    dnl, inl = linearity.code_density(counts)
    return {"corner": folder.name, "seed": int(required(figures, "seed", folder / "command.log")),
            "conversions": int(conversions), "ramp_lsb": required(figures, "ramp_lsb", folder / "command.log"),
            "dnl": dnl, "inl": inl}


# Every plot's inputs are read before the first one is drawn, so that a bad input leaves no plot.
def read_inputs(runs, linearity, crossings):
    inputs = {
        "sine": {corner: sine_outputs(find_run(runs, "sine", corner) / "post.log") for corner in CORNERS},
        "spectrum": read_model_spectrum(runs, CORNERS),
        "linearity": read_linearity(linearity),
        "noise": read_noise(runs, CORNERS),
        "crossings": read_crossings_noise(crossings) if Path(crossings).exists() else {},
        "locked": limits(ROOT / "signoff" / "rumle.limits.toml", "comparator_noise"),
        "window": limits(ROOT / "signoff" / "rumle.toml", "comparator_window"),
    }
    if not inputs["crossings"]:
        print(f"{crossings} not found: the noise plot shows the signoff corners alone", file=sys.stderr)
    return inputs


def check_picture(path):
    """A rendered picture must hold more than one colour."""
    from matplotlib import image

    pixels = image.imread(path)
    if pixels.ndim < 2 or pixels.size == 0 or np.all(pixels == pixels[0, 0]):
        raise ValueError(f"{path} is blank")


# DRAWING

def save(fig, path):
    """The figure at 80 dpi with a palette of 64 colours, which keeps a dense DNL trace small."""
    import matplotlib.pyplot as plt
    from PIL import Image

    buffer = io.BytesIO()
    fig.tight_layout()
    fig.savefig(buffer, dpi=80, format="png")
    Image.open(buffer).convert("RGB").quantize(colors=64).save(path, optimize=True)
    plt.close(fig)


def sine_plot(plt, outputs, out):
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True, height_ratios=[2, 1])
    for corner, (times, values) in outputs.items():
        result = fit.fit_sine(times, values, SINE_FREQUENCY)
        top.plot(times * 1e6, values, "o", markersize=3, label=corner)
        bottom.plot(times * 1e6, result.residuals, "o-", markersize=3, linewidth=0.8, label=corner)
    dense = np.linspace(times[0], times[-1], 800)
    top.plot(dense * 1e6, result.offset + result.amplitude * np.sin(2 * np.pi * SINE_FREQUENCY * dense + result.phase),
             linewidth=0.6, color="gray")
    top.set_ylabel("DOUT / 16 - 512 (LSB)")
    bottom.set_ylabel("error (LSB)")
    bottom.set_xlabel("sampling instant (us)")
    top.legend(fontsize=8)
    top.set_title("Sine bench, extracted core: 32 conversions of the 2.0 Vpp 93.75 kHz sine", fontsize=10)
    save(fig, out)


def spectrum_plot(plt, result, out):
    fig, axes = plt.subplots(figsize=(6.4, 3.6))
    axes.plot(result["frequencies"] / 1e3, result["dbfs"], linewidth=0.7)
    axes.set_xlim(0, model.SAMPLE_RATE / 2e3)
    axes.set_ylim(-140, 5)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("dB of full scale")
    axes.set_title(f"Model (model bench) at {result['corner']}, lowest SNDR median ({result['median_db']:.2f} dB): "
                   f"seed {result['seed']}, median of {result['dies']} dies\n1024 conversions after calibration of the "
                   f"2.0 Vpp sine at {result['frequency'] / 1e3:.2f} kHz ({result['cycles']} cycles)", fontsize=8.5)
    axes.text(0.02, 0.95, f"SNDR {result['sndr_db']:.2f} dB\nSFDR {result['sfdr_db']:.1f} dB\nENOB {result['enob']:.2f} bits",
              transform=axes.transAxes, va="top", fontsize=8, bbox={"facecolor": "white", "edgecolor": "0.7"})
    axes.grid(linewidth=0.3)
    save(fig, out)


def linearity_plot(plt, result, out):
    codes = np.arange(1, CODES - 1)
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.4), sharex=True)
    for axes, values, name in ((top, result["dnl"], "DNL"), (bottom, result["inl"], "INL")):
        axes.plot(codes, values, linewidth=0.6, label=f"{name} {values.min():+.2f} to {values.max():+.2f} LSB")
        span = max(values.max() - values.min(), 0.02)
        axes.set_ylim(values.min() - 0.1 * span, values.max() + 0.5 * span)
        axes.set_ylabel(f"{name} (LSB)")
        axes.legend(fontsize=8, loc="upper right")
        axes.grid(linewidth=0.3)
    bottom.set_xlabel("code (DOUT / 16, rounded down)")
    bottom.set_xlim(0, CODES - 1)
    top.set_title(f"Model (linearity run, make linearity) at {result['corner']}: seed {result['seed']} after calibration\n"
                  f"code density of {result['conversions']} conversions of a ramp over +/-{result['ramp_lsb']:g} LSB, "
                  "codes 1 to 1022", fontsize=8.5)
    save(fig, out)


def noise_plot(plt, noise, crossings, locked, window, out):
    names = list(noise) + list(crossings)
    values = list(noise.values()) + list(crossings.values())
    fig, axes = plt.subplots(figsize=(8.4, 3.6))
    axes.axhspan(*locked, color="tab:green", alpha=0.12, label=f"locked row, {locked[0]:g} to {locked[1]:g} LSB")
    axes.axhspan(*window, color="tab:green", alpha=0.25, label=f"estimator window, {window[0]:g} to {window[1]:g} LSB")
    axes.plot(range(len(noise)), list(noise.values()), "o", color="tab:blue", label="comparator bench, signoff corners")
    if crossings:
        axes.plot(range(len(noise), len(names)), list(crossings.values()), "s", color="tab:orange",
                  label="comparator bench, make crossings")
    for index, value in enumerate(values):
        axes.annotate(f"{value:.3f}", (index, value), textcoords="offset points", xytext=(0, 6), ha="center", fontsize=6)
    axes.set_xticks(range(len(names)), names, rotation=35, ha="right", fontsize=7)
    axes.set_xlim(-0.5, len(names) - 0.5)
    axes.set_ylim(0.25, 0.72)
    axes.set_ylabel("noise (LSB rms)")
    axes.set_title("Comparator noise, extracted core, estimate from .noise", fontsize=10)
    axes.legend(fontsize=7, loc="upper center", ncol=2)
    save(fig, out)


def draw(args):
    inputs = read_inputs(args.runs, args.linearity, args.crossings)
    check_picture(args.layout)

    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    args.out.mkdir(parents=True, exist_ok=True)
    sine_plot(plt, inputs["sine"], args.out / "sine.png")
    spectrum_plot(plt, inputs["spectrum"], args.out / "model_spectrum.png")
    linearity_plot(plt, inputs["linearity"], args.out / "model_linearity.png")
    noise_plot(plt, inputs["noise"], inputs["crossings"], inputs["locked"], inputs["window"], args.out / "comparator_noise.png")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=Path, nargs="+", help="spec folders of signoff runs, e.g. build/signoff/rumle/spec")
    parser.add_argument("--linearity", type=Path, required=True, help="run folder of the linearity bench at one corner")
    parser.add_argument("--crossings", type=Path, default=Path("build/crossings/table.md"))
    parser.add_argument("--layout", type=Path, default=Path("doc/core_layout.png"), help="the rendered core, checked only")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    args = parser.parse_args(argv)
    try:
        return draw(args)
    except (OSError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
