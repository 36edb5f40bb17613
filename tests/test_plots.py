import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from rumle import model, plots, spectrum

CASES = Path(__file__).parent / "cases"
MEDIANS = {"tt": 65.17, "slow_cold": 65.01, "fast_hot": 65.24}
PRIME_FREQUENCY = spectrum.coherent_frequency(93.75e3, model.SAMPLE_RATE, model.CONVERSIONS)[0]


# LOG READERS

def test_model_log_gives_each_die_and_the_median():
    dies = plots.read_dies(CASES / "plots_model.log")
    assert dies == {1: (65.24, 65.65), 2: (64.57, 64.97), 3: (65.91, 65.20), 4: (65.67, 65.23), 5: (64.78, 65.40)}
    assert plots.read_figures(CASES / "plots_model.log")["sndr_db"] == 65.1739


def test_garbled_die_line_fails():
    with pytest.raises(ValueError, match="plots_model_garbled.log:3"):
        plots.read_dies(CASES / "plots_model_garbled.log")


def test_comparator_noise_is_read(tmp_path):
    for corner in ("tt", "slow_cold"):
        (tmp_path / "comparator" / corner).mkdir(parents=True)
        shutil.copy(CASES / "plots_comparator.log", tmp_path / "comparator" / corner / "command.log")
    assert plots.read_noise([tmp_path], ["tt", "slow_cold"]) == {"tt": 0.192966, "slow_cold": 0.192966}


def test_garbled_or_missing_noise_fails(tmp_path):
    with pytest.raises(ValueError, match="noise_lsb reads '0.33O705'"):
        plots.read_figures(CASES / "plots_comparator_garbled.log")
    with pytest.raises(FileNotFoundError, match="comparator bench at fast_hot"):
        plots.read_noise([tmp_path], ["fast_hot"])


def test_figure_printed_twice_fails(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("noise_lsb = 0.33\nnoise_lsb = 0.34\n")
    with pytest.raises(ValueError, match="printed twice"):
        plots.read_figures(log)


def test_run_in_two_folders_fails(tmp_path):
    for name in ("first", "second"):
        (tmp_path / name / "model" / "tt").mkdir(parents=True)
    (tmp_path / "second" / "model" / "fast_hot").mkdir(parents=True)
    assert plots.find_run([tmp_path / "first", tmp_path / "second"], "model", "fast_hot").parts[-3] == "second"
    with pytest.raises(ValueError, match="more than one folder"):
        plots.find_run([tmp_path / "first", tmp_path / "second"], "model", "tt")


def test_crossings_noise_is_read():
    assert plots.read_crossings_noise(CASES / "plots_crossings.md") == {"ss_hot": 0.36, "ff_cold": 0.292}


def test_crossing_without_noise_fails(tmp_path):
    with pytest.raises(ValueError, match=re.escape("'| ff_cold | missing | 10.9 | 905 |'")):
        plots.read_crossings_noise(CASES / "plots_crossings_missing.md")
    table = tmp_path / "table.md"
    table.write_text((CASES / "plots_crossings.md").read_text().replace("## comparator", "## comparators"))
    with pytest.raises(ValueError, match="no comparator table"):
        plots.read_crossings_noise(table)


def test_limits_of_the_noise_rows():
    assert plots.limits(plots.ROOT / "signoff" / "rumle.limits.toml", "comparator_noise") == (0.3, 0.6)
    assert plots.limits(plots.ROOT / "signoff" / "rumle.toml", "comparator_window") == (0.33, 0.5)
    with pytest.raises(ValueError):
        plots.limits(plots.ROOT / "signoff" / "rumle.toml", "comparator_offset")


# CHOICES

def test_worst_corner_in_either_order():
    assert plots.worst_corner({"tt": 65.17, "slow_cold": 65.01, "fast_hot": 65.24}) == "slow_cold"
    assert plots.worst_corner({"fast_hot": 65.24, "slow_cold": 65.01, "tt": 65.17}) == "slow_cold"
    assert plots.worst_corner({"tt": 64.0, "slow_cold": 65.0}) == "tt"
    assert plots.worst_corner({"slow_cold": 65.0, "tt": 64.0}) == "tt"
    with pytest.raises(ValueError):
        plots.worst_corner({})


def test_median_die_in_either_order():
    assert plots.median_die({1: 65.0, 2: 64.0, 3: 66.0}) == 1
    assert plots.median_die({3: 66.0, 2: 64.0, 1: 65.0}) == 1
    assert plots.median_die({1: 63.0, 2: 66.0, 3: 64.0, 4: 65.0}) == 3
    assert plots.median_die({4: 65.0, 3: 64.0, 2: 66.0, 1: 63.0}) == 3


# SPECTRUM AND LINEARITY

def test_spectrum_of_a_sine_with_a_third_harmonic():
    times = np.arange(1024) / model.SAMPLE_RATE
    values = 400 * np.sin(2 * np.pi * PRIME_FREQUENCY * times) + 400e-3 * np.sin(6 * np.pi * PRIME_FREQUENCY * times)
    result = plots.spectrum_figures(values, PRIME_FREQUENCY, model.SAMPLE_RATE)
    assert result["sfdr_db"] == pytest.approx(60.0, abs=1e-6)
    assert result["sndr_db"] == pytest.approx(60.0, abs=1e-6)
    assert result["enob"] == pytest.approx((60.0 - 1.76) / 6.02)
    assert result["dbfs"][479] == pytest.approx(20 * math.log10(400 / 512))
    with pytest.raises(ValueError, match="not coherent"):
        plots.spectrum_figures(values, 93.75e3 * 1.001, model.SAMPLE_RATE)


def test_die_words_need_both_records(tmp_path):
    log = tmp_path / "log.txt"
    log.write_text("0 0 0 8200 0 0.5 512 8 1e-4 1e-4\n" * 3)
    with pytest.raises(ValueError, match="holds 3 conversions"):
        plots.die_words(log)


def test_histogram_repeated_or_short_fails(tmp_path):
    with pytest.raises(ValueError, match="plots_codes_garbled.txt:3"):
        plots.read_histogram(CASES / "plots_codes_garbled.txt")
    short = tmp_path / "codes.txt"
    short.write_text("".join(f"{code} 100\n" for code in range(1000)))
    with pytest.raises(ValueError, match="lacks 24 codes"):
        plots.read_histogram(short)


# WHOLE RUN

def write_runs(folder, dies=3):
    """A spec folder with the sine, model and comparator benches at each corner, and a linearity run."""
    times = 5e-6 * np.arange(32) + 2e-6
    for corner in plots.CORNERS:
        post = folder / "spec" / "sine" / corner / "post.log"
        post.parent.mkdir(parents=True)
        outputs = 430 * np.sin(2 * np.pi * 93.75e3 * times) + 0.3 * np.cos(np.arange(32))
        post.write_text("".join(f"* conversion {number:2d} sampled at {time * 1e6:9.4f} us: DOUT {round((output + 512) * 16):5d}, "
                                f"{output:9.4f} LSB\n" for number, (time, output) in enumerate(zip(times, outputs))))
        comparator = folder / "spec" / "comparator" / corner / "command.log"
        comparator.parent.mkdir(parents=True)
        comparator.write_text((CASES / "plots_comparator.log").read_text())

        run = folder / "spec" / "model" / corner
        lines = []
        rng = np.random.default_rng(len(corner))
        samples = np.arange(model.CONVERSIONS) / model.SAMPLE_RATE
        for seed in range(1, dies + 1):
            records = []
            for frequency in (93.75e3, PRIME_FREQUENCY):
                values = 433 * np.sin(2 * np.pi * frequency * samples) + rng.normal(0, 0.3 * seed, samples.size)
                records.append(np.round((values + 512) * 16).astype(int))
            sine = run / f"seed{seed:02d}" / "sine"
            sine.mkdir(parents=True)
            (sine / "log.txt").write_text("".join(f"0 0 0 {dout} 0 0.0 512 8 0 0\n" for dout in np.concatenate(records)))
            sndr = [spectrum.sndr(record / 16 - 512, frequency, model.SAMPLE_RATE)
                    for record, frequency in zip(records, (93.75e3, PRIME_FREQUENCY))]
            lines.append(f"* seed {seed:2d}: offset +0.00 LSB, worst 0.050, 80 pairs, 0 rejected, "
                         f"SNDR {sndr[0]:.2f} dB, prime {sndr[1]:.2f} dB")
        (run / "command.log").write_text("\n".join(lines) + f"\nsndr_db = {MEDIANS[corner]}\n")

    linearity = folder / "linearity" / "tt"
    linearity.mkdir(parents=True)
    counts = np.full(plots.CODES, 120) + np.random.default_rng(1).integers(-10, 10, plots.CODES)
    (linearity / "codes.txt").write_text("".join(f"{code} {count}\n" for code, count in enumerate(counts)))
    (linearity / "command.log").write_text(f"seed = 1\nconversions = {counts.sum()}\nramp_lsb = 520\n")
    return folder / "spec", linearity


def arguments(spec, linearity, out):
    return [str(spec), "--linearity", str(linearity), "--crossings", str(CASES / "plots_crossings.md"),
            "--layout", str(out / "core_layout.png"), "--out", str(out)]


def test_missing_input_draws_nothing(tmp_path):
    spec, linearity = write_runs(tmp_path / "run")
    (spec / "comparator" / "fast_hot" / "command.log").unlink()
    out = tmp_path / "doc"
    out.mkdir()
    assert plots.main(arguments(spec, linearity, out)) == 1
    assert not list(out.iterdir())


def test_spectrum_of_the_median_die_at_the_worst_corner(tmp_path):
    # die noise grows with the seed, so seed 2 is the median of three
    spec, _ = write_runs(tmp_path / "run")
    result = plots.read_model_spectrum([spec], plots.CORNERS)
    assert (result["corner"], result["seed"], result["dies"], result["cycles"]) == ("slow_cold", 2, 3, 479)
    assert result["median_db"] == 65.01


def test_words_that_disagree_with_the_log_fail(tmp_path):
    spec, _ = write_runs(tmp_path / "run")
    log = spec / "model" / "slow_cold" / "command.log"
    log.write_text(log.read_text().replace(", prime ", ", prime 1"))
    with pytest.raises(ValueError, match="the words give"):
        plots.read_model_spectrum([spec], plots.CORNERS)


def test_plots_are_drawn(tmp_path):
    from matplotlib import pyplot

    spec, linearity = write_runs(tmp_path / "run")
    out = tmp_path / "doc"
    out.mkdir()
    pyplot.imsave(out / "core_layout.png", np.eye(8))
    assert plots.main(arguments(spec, linearity, out)) == 0
    for name in ("sine", "model_spectrum", "model_linearity", "comparator_noise"):
        assert 5_000 < (out / f"{name}.png").stat().st_size < 80_000


def test_blank_layout_fails(tmp_path):
    from matplotlib import pyplot

    spec, linearity = write_runs(tmp_path / "run")
    out = tmp_path / "doc"
    out.mkdir()
    pyplot.imsave(out / "core_layout.png", np.ones((8, 8)))
    assert plots.main(arguments(spec, linearity, out)) == 1
    assert [path.name for path in out.iterdir()] == ["core_layout.png"]
