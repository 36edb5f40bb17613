import numpy as np
import pytest

from rumle import behaviour, spectrum, table


def rms_error(sigma, bound, count=40000, seed=7):
    rng = np.random.default_rng(seed)
    inputs = rng.uniform(-400, 400, count)
    return float(np.sqrt(np.mean((behaviour.convert(inputs, sigma, table.table(sigma, bound), rng) - inputs) ** 2)))


def test_noise_free_code():
    rng = np.random.default_rng(1)
    entries = table.table(0.4, 0.8)
    # DAC 0.2 LSB above these inputs, so every repeat reads low and the estimate is +0.8
    inputs = np.array([-460.7, -0.7, 0.3])
    assert behaviour.convert(inputs, 0.0, entries, rng) == pytest.approx(inputs + 0.2 - 0.8125, abs=1e-9)
    # and 0.2 LSB below this one
    assert behaviour.convert([255.7], 0.0, entries, rng) == pytest.approx([255.7 - 0.2 + 0.8125], abs=1e-9)


def test_estimator_with_noise_on_every_comparison():
    # residue estimate budget: 0.21 LSB rms at 0.52 LSB noise with the table bounded to 0.8 LSB
    assert 0.18 < rms_error(0.52, 0.8) < 0.23
    assert rms_error(0.40, 0.8) < 0.19


def test_wider_bound_wins_at_high_noise():
    # late wrong decisions leave residues beyond 0.5 LSB, which a 0.5 LSB bound cannot reach
    assert rms_error(0.6, 0.8) < 0.8 * rms_error(0.6, 0.5)


def test_output_word():
    entries = table.table(0.4, 0.8)
    assert behaviour.output_word(300, 12, [0] * 5, entries) == (16 * 300 + 8 + 4, False)
    assert behaviour.output_word(0, 0, [0] * 5, entries) == (0, True)
    assert behaviour.output_word(1023, 16, [0] * 5, entries) == (16383, True)
    assert behaviour.output_word(1023, 3, [-128] * 5, entries) == (16368 + 8 - 6 - 640, False)
    assert behaviour.output_word(512, 8, [16, 99, 99, 99, 99], entries) == (16 * 512 + 8 + 16, False)


@pytest.mark.parametrize("code, ones, errors", [(1024, 8, [0] * 5), (-1, 8, [0] * 5), (5, 17, [0] * 5), (5, 8, [0] * 4)])
def test_output_word_rejects(code, ones, errors):
    with pytest.raises(ValueError):
        behaviour.output_word(code, ones, errors, table.table(0.4, 0.8))


def test_convert_rejects_nan():
    with pytest.raises(ValueError):
        behaviour.convert([np.nan], 0.4, table.table(0.4, 0.8), np.random.default_rng(0))


# REPEAT COUNTS

NOMINAL = table.SIGMA_COMPARATOR_LSB / table.ALPHA   # the tables' own noise, code LSB


def sine_sndr(repeats, sigma=NOMINAL, count=4096, seed=11):
    rate = 1.0 / (16 + repeats)
    frequency, _ = spectrum.coherent_frequency(0.47 * rate, rate, count)
    inputs = 426.67 * np.sin(2 * np.pi * frequency / rate * np.arange(count) + 0.3)
    values = behaviour.convert(inputs, sigma, table.controller_table(repeats), np.random.default_rng(seed), repeats)
    return spectrum.sndr(values, frequency, rate)


def test_sndr_grows_with_the_repeats():
    figures = {repeats: sine_sndr(repeats) for repeats in (0, 8, 16, 48)}
    assert figures[0] < figures[8] < figures[16] < figures[48]
    # without repeats the error is the quantisation and the noise of the last decision
    assert figures[0] == pytest.approx(20 * np.log10(426.67 / np.sqrt(2) / np.sqrt(1 / 12 + NOMINAL**2)), abs=0.3)
    assert figures[8] == pytest.approx(62.3, abs=0.6)
    assert figures[16] == pytest.approx(64.9, abs=0.6)
    assert figures[48] == pytest.approx(67.8, abs=0.6)


def test_noise_free_code_without_repeats():
    # the output is the code's centre, so inputs either side of it read alike
    rng = np.random.default_rng(1)
    values = behaviour.convert([12.2, 12.8, -0.3], 0.0, [0], rng, repeats=0)
    assert values == pytest.approx([12.5, 12.5, -0.5], abs=1e-12)


def test_output_word_without_repeats():
    # the count is always 0, which is also every repeat agreeing, so both ends of the code saturate
    assert behaviour.output_word(0, 0, [0] * 5, [0]) == (8, True)
    assert behaviour.output_word(1023, 0, [0] * 5, [0]) == (16376, True)
    assert behaviour.output_word(1, 0, [0] * 5, [0]) == (24, False)
    assert behaviour.output_word(1022, 0, [-3] * 5, [0]) == (16 * 1022 + 8 - 15, False)
    with pytest.raises(ValueError):
        behaviour.output_word(5, 1, [0] * 5, [0])


@pytest.mark.parametrize("repeats, entries", [(8, table.controller_table(16)), (0, table.controller_table(8)), (48, [])])
def test_convert_rejects_a_table_of_another_count(repeats, entries):
    with pytest.raises(ValueError):
        behaviour.convert([1.0], 0.33, entries, np.random.default_rng(0), repeats)
