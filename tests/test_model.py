import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from rumle import CLOCK_PERIOD, LSB, model, tester

CASES = Path(__file__).parent / "cases"
NOMINAL = [2.0 ** (index + 1) for index in range(9)] + [2.0]   # C0 to C8 and the dummy, units


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    return model.build(tmp_path_factory.mktemp("model") / "rumle_model.vvp")


@pytest.fixture
def nominal():
    return model.read_parameters(CASES / "model_parameters.txt")


def code_lsb(parameters):
    return model.alpha(parameters) * LSB


def exact_output(record, parameters, offset_v=0.0):
    """Normal-mode output in code LSB with the residue read on the top plates instead of the repeats."""
    return record.code - 512 + 0.5 + (record.top_first_v + offset_v) / code_lsb(parameters)


def exact_test_result(record, parameters):
    """Test-mode result in LSB, the search level plus the residue read on the top plates."""
    return (16 * record.code - 248) / 16 + record.top_first_v / code_lsb(parameters)


# NORMAL MODE

def test_noise_free_dc_inputs_convert_at_the_gain(program, nominal, tmp_path):
    # Noise-free repeats all agree, so the estimate is +/-0.8125 LSB. Inputs just inside a code edge
    # leave a residue near 0.45 LSB, and then the output lies within 0.5 LSB of the input over alpha.
    alpha = model.alpha(nominal)
    targets = [-460.05, -255.95, -1.05, 0.05, 37.95, 255.05, 459.95]
    lines = ["mode 0 0"] + [f"dc {alpha * target:.6f} 1" for target in targets]
    records = model.simulate(nominal, lines, tmp_path, 1, program=program).records
    assert len(records) == len(targets)
    for target, record in zip(targets, records):
        assert record.vin_lsb / alpha == pytest.approx(target, abs=1e-4)
        assert record.dout / 16 - 512 == pytest.approx(target, abs=0.5)
        assert exact_output(record, nominal) == pytest.approx(target, abs=0.01)
        assert record.ones in (0, 16) and record.tph == 0 and record.ovr == 0


def test_offset_adds_to_the_input(program, nominal, tmp_path):
    # the comparator trips when V(TOPP) - V(TOPN) + offset > 0, so a positive offset reads as input
    alpha = model.alpha(nominal)
    offset = 5.05 * code_lsb(nominal)
    records = model.simulate(nominal | {"offset_v": offset}, ["dc 0 2", f"dc {-5.0 * alpha:.6f} 1"], tmp_path, 1,
                             program=program).records
    assert [record.dout / 16 - 512 for record in records] == pytest.approx([5.05, 5.05, 0.05], abs=0.5)
    assert [exact_output(record, nominal, offset) for record in records] == pytest.approx([5.05, 5.05, 0.05], abs=0.01)


def test_sampling_terms_bend_the_held_sample(program, nominal, tmp_path):
    bent = nominal | {"a2": 0.01, "a3": -0.004}
    records = model.simulate(bent, [f"dc {volts / LSB:.6f} 1" for volts in (0.9, -0.9)], tmp_path, 1, program=program).records
    for volts, record in zip((0.9, -0.9), records):
        held = volts + 0.01 * volts**2 - 0.004 * volts**3
        assert exact_output(record, bent) == pytest.approx(held / code_lsb(bent), abs=0.01)


def test_open_switch_couples_the_input(program, nominal, tmp_path):
    # Between the first and the last repeat, 15 cycles apart, the top plates follow the input by
    # c_feed / C_total. The sine starts at its first opening, 10.5 cycles before the first repeat.
    coupled = nominal | {"c_feed_f": 20e-15}
    frequency, phase = 93.75e3, 0.7
    amplitude = 400 * LSB
    records = model.simulate(coupled, [f"sine 400 {frequency} {phase} 6"], tmp_path, 1, program=program).records
    share = coupled["c_feed_f"] / (1024 * coupled["c_unit_f"] + coupled["c_top_f"])
    for index, record in enumerate(records):
        first = index * 5e-6 + 10.5 * CLOCK_PERIOD
        last = first + 15 * CLOCK_PERIOD
        moved = amplitude * (math.sin(2 * math.pi * frequency * last + phase) - math.sin(2 * math.pi * frequency * first + phase))
        assert record.vin_lsb == pytest.approx(400 * math.sin(2 * math.pi * frequency * index * 5e-6 + phase), abs=1e-3)
        assert record.top_last_v - record.top_first_v == pytest.approx(share * moved, rel=0.01, abs=1e-9)


def test_noise_sets_the_share_of_ones(program, nominal, tmp_path):
    # Each conversion's repeats are 16 draws at its noise-free residue: fit sigma to the counts.
    sigma = 0.5 * code_lsb(nominal)
    noisy = nominal | {"noise_v": sigma}
    records = model.simulate(noisy, ["dc 0.3 150"], tmp_path, 3, program=program).records
    tops = np.array([record.top_first_v for record in records])
    ones = np.array([record.ones for record in records])
    assert np.all(tops == np.array([record.top_last_v for record in records]))
    candidates = np.linspace(0.2, 1.0, 161) * code_lsb(nominal)
    likelihood = []
    for candidate in candidates:
        higher = np.clip([0.5 * math.erfc(-top / (candidate * math.sqrt(2))) for top in tops], 1e-12, 1 - 1e-12)
        likelihood.append(np.sum(ones * np.log(higher) + (16 - ones) * np.log(1 - higher)))
    assert candidates[int(np.argmax(likelihood))] == pytest.approx(sigma, rel=0.15)


def test_memory_repeats_the_last_decision(program, nominal, tmp_path):
    # Without noise, a residue closer to the trip point than the memory leaves every repeat equal
    # to the tenth decision, which is the code's last bit.
    memory = 0.4 * code_lsb(nominal)
    sticky = nominal | {"memory_v": memory}
    lines = [f"dc {value:.3f} 1" for value in np.linspace(10.0, 12.0, 41)]
    records = model.simulate(sticky, lines, tmp_path, 1, program=program).records
    close = [record for record in records if abs(record.top_first_v) < memory]
    assert any(record.code & 1 for record in close) and any(not record.code & 1 for record in close)
    assert all(record.ones == 16 * (record.code & 1) for record in close)
    assert all(record.ones == 16 * (record.top_first_v > memory) for record in records if abs(record.top_first_v) > memory)


# TEST MODE

def pair_readings(program, parameters, folder, input_lsb=0.3):
    lines = []
    for cap_sel in range(tester.CAPACITORS):
        lines += [f"mode 1 {cap_sel}", f"dc {input_lsb} 2"]
    run = model.simulate(parameters, lines, folder, 1, program=program)
    assert [(record.test_en, record.cap_sel, record.tph) for record in run.records] == [
        (1, cap_sel, side) for cap_sel in range(tester.CAPACITORS) for side in (0, 1)]
    readings = [exact_test_result(negative, parameters) - exact_test_result(positive, parameters)
                for positive, negative in zip(run.records[::2], run.records[1::2])]
    return readings, run


@pytest.mark.parametrize("plant", [{"extra_units_p8": 4}, {"extra_units_n8": 4}, {"extra_units_n7": -6, "extra_units_p5": 3}])
def test_planted_capacitor_error_reads_its_share(program, nominal, tmp_path, plant):
    # A pair reads twice its own error plus the errors of the higher caps, each error against the
    # cap's nominal share of its side (four units more on C8 of one side is +1 LSB). Each test is
    # resolved on the other side's halves, so a reading also carries the ratio of the two sides'
    # totals, 0.9% with the third plant.
    readings, run = pair_readings(program, nominal | plant, tmp_path)
    truth = model.true_words(run.die, nominal["c_unit_f"])
    expected = [2 * error + sum(truth[:index]) for index, error in enumerate(truth)]
    assert readings == pytest.approx(expected, abs=0.05)
    if "extra_units_p8" in plant or "extra_units_n8" in plant:
        assert truth[0] == pytest.approx(1.0, abs=1e-9)
        assert readings[0] == pytest.approx(2.0, abs=0.02)


def test_test_words_follow_the_top_plates(program, nominal, tmp_path):
    # noise-free repeats all agree, so each test word is within 13/16 LSB of its exact result
    readings, run = pair_readings(program, nominal | {"extra_units_p8": 4}, tmp_path)
    for record in run.records:
        assert tester.signed_result(record.dout) == pytest.approx(exact_test_result(record, nominal), abs=0.82)
        assert 0 <= record.code < 32 and record.ones in (0, 16) and record.ovr == 0


def test_true_words_ignore_a_common_scale():
    caps = np.array(NOMINAL) * 1.01
    die = model.Die(0.0, 1.5e-13, caps * 9e-15, caps * 9e-15)
    assert model.true_words(die, 9e-15) == pytest.approx([0.0] * 5, abs=1e-12)
    planted = np.array(NOMINAL)
    planted[8] += 4
    die = model.Die(0.0, 1.5e-13, planted * 9e-15, np.array(NOMINAL) * 9e-15)
    assert model.true_words(die, 9e-15) == pytest.approx([1.0, -0.5, -0.25, -0.125, -0.0625])


# DIES AND SEEDS

def test_seed_sets_the_die_and_stream_the_noise(program, nominal, tmp_path):
    drawn = nominal | {"mismatch": 0.03, "offset_sigma_v": 9.5e-3, "noise_v": 0.33 * LSB}
    first = model.simulate(drawn, ["dc 0 8"], tmp_path / "first", 5, program=program)
    again = model.simulate(drawn, ["dc 0 8"], tmp_path / "again", 5, program=program)
    other = model.simulate(drawn, ["dc 0 8"], tmp_path / "other", 5, noise_stream=1, program=program)
    assert first.records == again.records
    assert np.array_equal(first.die.caps_p, other.die.caps_p) and first.die.offset_v == other.die.offset_v
    assert [record.dout for record in first.records] != [record.dout for record in other.records]
    spread = np.concatenate([first.die.caps_p, first.die.caps_n]) / (np.array(NOMINAL * 2) * nominal["c_unit_f"]) - 1
    assert 0.001 < np.std(spread[:-2]) < 0.05


# REPEAT COUNTS

@pytest.mark.parametrize("repeats", [0, 8, 48])
def test_conversion_takes_sixteen_cycles_and_the_repeats(program, nominal, tmp_path, repeats):
    # the openings of a 93.75 kHz sine fall (16 + R) cycles apart, and noise-free repeats all agree
    lines = [f"repeats {repeats}", "sine 400 93750 0.7 6"]
    records = model.simulate(nominal, lines, tmp_path, 1, program=program).records
    period = (16 + repeats) * CLOCK_PERIOD
    assert 1 / period == pytest.approx(model.sample_rate(repeats))
    for index, record in enumerate(records):
        assert record.vin_lsb == pytest.approx(400 * math.sin(2 * math.pi * 93750 * index * period + 0.7), abs=1e-3)
        assert record.ones in (0, repeats) and record.test_en == 0


@pytest.mark.parametrize("repeats", [0, 8, 48])
def test_noise_free_dc_inputs_at_each_count(program, nominal, tmp_path, repeats):
    alpha = model.alpha(nominal)
    targets = [-460.05, -1.05, 0.05, 255.05, 459.95]
    lines = [f"repeats {repeats}", "mode 0 0"] + [f"dc {alpha * target:.6f} 1" for target in targets]
    records = model.simulate(nominal, lines, tmp_path, 1, program=program).records
    for target, record in zip(targets, records):
        assert record.dout / 16 - 512 == pytest.approx(target, abs=0.5)
        assert exact_output(record, nominal) == pytest.approx(target, abs=0.01) or repeats == 0
        assert record.ovr == 0
    if repeats == 0:
        # the code's centre, and nothing from the residue
        assert [record.dout % 16 for record in records] == [8] * len(targets)


def test_no_repeats_saturate_at_both_ends(program, nominal, tmp_path):
    alpha = model.alpha(nominal)
    lines = ["repeats 0"] + [f"dc {alpha * target:.6f} 1" for target in (-514, 514, -510.5, 510.5)]
    records = model.simulate(nominal, lines, tmp_path, 1, program=program).records
    assert [(record.code, record.dout, record.ovr) for record in records] == [
        (0, 8, 1), (1023, 16376, 1), (1, 24, 0), (1022, 16360, 0)]


def test_repeats_are_set_in_power_down(program, nominal, tmp_path):
    # a count holds across mode lines until the next repeats line
    lines = ["repeats 48", "dc 3.8 1", "mode 1 0", "dc 0.3 2", "mode 0 0", "dc 3.8 1", "repeats 16", "dc 3.8 1"]
    records = model.simulate(nominal, lines, tmp_path, 1, program=program).records
    assert [record.test_en for record in records] == [0, 1, 1, 0, 0]
    assert [record.ones for record in records[::3]] == [48, 48] and records[4].ones == 16
    assert {records[1].ones, records[2].ones} <= {0, 48}


@pytest.mark.parametrize("repeats", [0, 8, 48])
def test_tester_procedure_at_another_count(program, nominal, tmp_path, monkeypatch, repeats):
    # one die with noise, mismatch and offset calibrated at the count, as model_calibration is at sixteen
    monkeypatch.setattr(model, "PROGRAM", program)
    drawn = nominal | {"mismatch": 0.03, "offset_sigma_v": 9.5e-3, "noise_v": 0.33 * LSB}
    result = model.calibrate(drawn, 1, tmp_path, model.Options(calibration_repeats=repeats))
    assert not result.saturated and result.accepted == 5 * tester.PAIRS
    assert result.error_lsb < 0.25
    assert (tmp_path / "tests" / "stimulus.txt").read_text().startswith(f"repeats {repeats}\n")


def test_words_of_sixteen_repeats_convert_at_every_count(program, nominal, tmp_path, monkeypatch):
    monkeypatch.setattr(model, "PROGRAM", program)
    drawn = nominal | {"mismatch": 0.03, "offset_sigma_v": 9.5e-3, "noise_v": 0.33 * LSB}
    options = model.Options(conversions=64, counts=(0, 8, 48), short_conversions=512)
    result = model.convert_die(drawn, 2, tmp_path, options)
    assert result.sndr[0] < result.sndr[8] < result.sndr[48]
    assert result.sndr[0] == pytest.approx(56.8, abs=1.0)
    assert math.isnan(result.sndr_db)
    for name in ("sine_none", "sine_8", "sine_48"):
        assert (tmp_path / name / "stimulus.txt").read_text().splitlines()[2] == "errors " + " ".join(map(str, result.words))


def test_record_frequency_is_coherent_near_the_test_sine():
    for repeats, (frequency, alias) in [(repeats, model.record_frequency(repeats, 1024)) for repeats in (0, 8, 48)]:
        rate = model.sample_rate(repeats)
        cycles = alias * 1024 / rate
        assert cycles == pytest.approx(round(cycles), abs=1e-9) and alias < rate / 2
        assert all(round(cycles) % divisor for divisor in range(2, int(cycles**0.5) + 1))
        assert abs(frequency - 93750) < 0.01 * 93750
    # above the 50 kHz Nyquist frequency at 48 repeats: 61 cycles of the alias, below 64 of the test sine
    frequency, alias = model.record_frequency(48, 1024)
    assert alias == pytest.approx(61 * 1e5 / 1024) and frequency == pytest.approx(1e5 - alias)
    assert model.sample_rate(0) == pytest.approx(400e3) and model.sample_rate(8) == pytest.approx(266666.667)
    with pytest.raises(ValueError):
        model.sample_rate(12)


# BAD INPUTS

def vvp(program, parameters, stimulus, folder):
    return subprocess.run(["vvp", "-n", str(program), f"+parameters={parameters}", f"+stimulus={stimulus}",
                           f"+log={folder / 'log.txt'}", "+seed=1"], capture_output=True, text=True)


def test_garbled_parameters_fail(program, tmp_path):
    stimulus = tmp_path / "stimulus.txt"
    stimulus.write_text("dc 0 1\n")
    assert vvp(program, CASES / "model_parameters.txt", stimulus, tmp_path).returncode == 0
    assert vvp(program, CASES / "model_garbled_parameters.txt", stimulus, tmp_path).returncode != 0
    assert vvp(program, tmp_path / "absent.txt", stimulus, tmp_path).returncode != 0
    short = tmp_path / "short.txt"
    short.write_text("".join(line + "\n" for line in (CASES / "model_parameters.txt").read_text().splitlines()
                             if not line.startswith("c_top_f")))
    assert vvp(program, short, stimulus, tmp_path).returncode != 0
    with pytest.raises(ValueError):
        model.read_parameters(CASES / "model_garbled_parameters.txt")


def test_garbled_stimulus_fails(program, nominal, tmp_path):
    assert vvp(program, CASES / "model_parameters.txt", CASES / "model_garbled_stimulus.txt", tmp_path).returncode != 0
    for line in ["dc 12 0", "mode 2 0", "errors 0 0 0 0 128", "ramp 1 2", "sine 400 -5 0 8", "repeats 12", "repeats",
                 "repeats 8 8"]:
        with pytest.raises(model.SimulationError):
            model.simulate(nominal, [line], tmp_path, 1, program=program)


def test_garbled_log_fails():
    with pytest.raises(ValueError):
        model.read_log(CASES / "model_garbled_log.txt")


# BLOCK FIGURES

CORNER = {"SIGNOFF_VREF": "1.2", "SIGNOFF_TEMP": "-40", "SIGNOFF_VCM": "0.9"}


def test_hold_run_gives_unit_top_and_coupling():
    figures = model.hold_figures(CASES / "model_hold.txt")
    assert figures["c_array_p_f"] == pytest.approx(2 * 0.49 * 9.6e-12)
    assert figures["c_feed_n_f"] == pytest.approx(0.0004 * 9.7e-12)
    parameters = model.block_parameters(figures | {"a2": 1e-6, "a3": -2e-5}, CORNER)
    array = 0.5 * (2 * 0.49 * 9.6e-12 + 2 * 0.492 * 9.7e-12)
    assert parameters["c_unit_f"] == pytest.approx(array / 1024)
    assert parameters["c_top_f"] == pytest.approx(9.65e-12 - array)
    assert parameters["c_feed_f"] == pytest.approx(0.5 * (0.0003 * 9.6e-12 + 0.0004 * 9.7e-12))
    assert model.alpha(parameters) == pytest.approx(array / 9.65e-12)
    assert parameters["temp_k"] == pytest.approx(233.15) and parameters["noise_v"] == 0.0
    assert model.block_parameters(figures | {"a2": 0, "a3": 0, "noise_lsb": 0.4}, CORNER)["noise_v"] == pytest.approx(0.4 * LSB)


def test_garbled_hold_run_fails():
    with pytest.raises(ValueError):
        model.hold_figures(CASES / "model_hold_garbled.txt")


def write_sampling(path, a2, a3, openings=16):
    # top plates track the sine while SAMPLE is high and hold the bent sample from each opening
    time = np.arange(0, 80.2e-6, 5e-9)
    high = np.zeros(time.size, dtype=bool)
    for start in 4.0625e-6 + 5e-6 * np.arange(openings):
        high |= (time >= start) & (time < start + 937.5e-9)
    sine = lambda when: np.sin(2 * np.pi * 93.75e3 * when + 0.2)
    held = np.empty(time.size)
    last = sine(time[0])
    for index, when in enumerate(time):
        if high[index]:
            last = sine(when)
        held[index] = last + a2 * last**2 + a3 * last**3 if not high[index] else last
    lines = ["time v(topp) v(topn) v(sample)"]
    lines += [f"{when:.12e} {0.9 + value / 2:.12e} {0.9 - value / 2:.12e} {1.8 * on:.3f}" for when, value, on in zip(time, held, high)]
    path.write_text("\n".join(lines) + "\n")


def test_sampling_terms_from_held_samples(tmp_path):
    write_sampling(tmp_path / "held.txt", 3e-3, -2e-3)
    figures = model.sampling_figures(tmp_path / "held.txt")
    assert figures["a2"] == pytest.approx(3e-3, rel=0.05)
    assert figures["a3"] == pytest.approx(-2e-3, rel=0.05)
    assert figures["sampling_fit_lsb"] < 0.01
    write_sampling(tmp_path / "straight.txt", 0.0, 0.0)
    assert abs(model.sampling_figures(tmp_path / "straight.txt")["a2"]) < 1e-4


def test_short_or_garbled_sampling_run_fails(tmp_path):
    write_sampling(tmp_path / "short.txt", 3e-3, -2e-3, openings=12)
    with pytest.raises(ValueError):
        model.sampling_figures(tmp_path / "short.txt")
    (tmp_path / "garbled.txt").write_text("time v(topp) v(topn)\n0 0.9 0.9\n1e-9 0.9 0.9\n")
    with pytest.raises(ValueError):
        model.sampling_figures(tmp_path / "garbled.txt")


def test_worst_word_error_in_either_order():
    die = model.DieResult(1, 0.0, 0.0, [0.10, -0.20, 0.0, 0.0, 0.0], [5, -1, 0, 0, 0])
    assert die.error_lsb == pytest.approx(max(abs(5 / 16 - 0.10), abs(-1 / 16 + 0.20)))
    swapped = model.DieResult(1, 0.0, 0.0, [0.0, 0.0, 0.0, -0.20, 0.10], [0, 0, 0, -1, 5])
    assert swapped.error_lsb == pytest.approx(die.error_lsb)
