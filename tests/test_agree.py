from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
import pytest

from rumle import CLOCK_PERIOD, LSB, agree, decks, waves

CASES = Path(__file__).parent / "cases"
VDD = 1.8
ALPHA = 0.98
ESTIMATES = [13, 8, 6, 5, 4, 3, 2, 1, 0, -1, -2, -3, -4, -5, -6, -8, -13]

# first cycle of each conversion, with power-down gaps before each mode
STARTS = [11 + 32 * number for number in range(6)] + [226, 258, 306, 338]


def conversion(code, residue, test_en=0, cap_sel=0, tph=0, input_lsb=0.0, drift=0.0):
    ones = 16 if residue > 0 else 0
    return agree.Conversion(test_en, cap_sel, tph, code, ones, input_lsb, residue, residue + drift)


def records():
    """Normal conversions at the six inputs of a converter of gain 1.02, then a pair on C8 and one on C4."""
    found = []
    for value in (-460.23, -255.46, -0.49, 0.49, 255.46, 460.23):
        code = int(np.floor(value * 1.02 + 512))
        found.append(conversion(code, value * 1.02 - (code - 511.5), input_lsb=value))
    for cap_sel, levels in ((0, (0.4, 1.3)), (4, (0.6, 0.45))):
        for tph, level in enumerate(levels):
            search = int(np.floor(level + 16))
            found.append(conversion(search, level - (search - 15.5), 1, cap_sel, tph, 0.49))
    return found


@dataclass
class ModelRecord:
    test_en: int
    cap_sel: int
    tph: int
    dout: int
    ovr: int
    vin_lsb: float
    code: int
    ones: int
    top_first_v: float
    top_last_v: float


def model_records(conversions, alpha=ALPHA):
    return [ModelRecord(one.test_en, one.cap_sel, one.tph, agree.expected_word(one, ESTIMATES), 0, one.input_lsb, one.code, one.ones,
                        one.first * alpha * LSB, one.last * alpha * LSB) for one in conversions]


# WAVEFORMS

def clock(time):
    phase = np.mod(time, CLOCK_PERIOD)
    rise = np.clip(phase / 0.2e-9, 0, 1)
    fall = np.clip((phase - CLOCK_PERIOD / 2) / 0.2e-9, 0, 1)
    return VDD * (rise - fall)


def write_waves(path, conversions, alpha=ALPHA, kick_lsb=0.6, drop=None, swap_decision=None):
    """The agree deck's waveforms on a 5 ns grid: decisions on Q from each falling edge, the residue on the
    top plates in the high phases of the repeats, and a kick in every low phase, where it must not be read."""
    time = np.arange(0, (STARTS[-1] + 34) * CLOCK_PERIOD, 5e-9)
    sample = np.full_like(time, VDD)
    drdy = np.zeros_like(time)
    tph = np.zeros_like(time)
    bits = np.zeros((14, time.size))
    top = np.zeros_like(time)
    differential = np.zeros_like(time)
    events = []
    for number, (start, one) in enumerate(zip(STARTS, conversions)):
        begin = start * CLOCK_PERIOD
        sample[(time >= begin + 6 * CLOCK_PERIOD + 0.5e-9) & (time < begin + 32 * CLOCK_PERIOD + 0.5e-9)] = 0
        differential[time >= begin + 2 * CLOCK_PERIOD] = one.input_lsb * LSB
        first = agree.FIRST_SEARCH if one.test_en else agree.FIRST_DECISION
        for cycle in range(first, agree.FIRST_REPEAT):
            decision = one.code >> (agree.FIRST_REPEAT - 1 - cycle) & 1
            if (number, cycle) == swap_decision:
                decision ^= 1
            events.append((begin + (cycle + 0.5) * CLOCK_PERIOD + 15e-9, decision))
        for repeat in range(16):
            cycle = agree.FIRST_REPEAT + repeat
            events.append((begin + (cycle + 0.5) * CLOCK_PERIOD + 15e-9, int(repeat < one.ones)))
            residue = one.first + (one.last - one.first) * repeat / 15
            high = (time >= begin + cycle * CLOCK_PERIOD) & (time < begin + (cycle + 0.5) * CLOCK_PERIOD)
            low = (time >= begin + (cycle + 0.5) * CLOCK_PERIOD) & (time < begin + (cycle + 1) * CLOCK_PERIOD)
            top[high] = residue * alpha * LSB
            top[low] = (residue + kick_lsb) * alpha * LSB
        ready = (time >= begin + 32 * CLOCK_PERIOD + 0.5e-9)
        drdy[ready & (time < begin + 33 * CLOCK_PERIOD + 0.5e-9)] = VDD
        word = agree.expected_word(one, ESTIMATES)
        for bit in range(14):
            bits[bit, ready] = VDD * (word >> bit & 1)
        tph[ready] = VDD * one.tph
    q = np.zeros_like(time)
    for at, decision in sorted(events):
        q[time >= at] = VDD * decision
    columns = {"time": time, "v(srcp)": 0.9 + differential / 2, "v(srcn)": 0.9 - differential / 2,
               "v(xadc.topp)": 0.9 + top / 2, "v(xadc.topn)": 0.9 - top / 2, "v(q)": q, "v(sample)": sample,
               "v(clk)": clock(time), "v(drdy)": drdy, "v(ovr)": np.zeros_like(time), "v(tph)": tph}
    columns |= {f"v(dout{bit})": bits[bit] for bit in range(14)}
    if drop:
        del columns[drop]
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.10e}" for value in row) for row in data) + "\n")
    return path


def read(path, alpha=ALPHA):
    return agree.read_conversions(waves.read_table(path), alpha, ESTIMATES)


# READING THE TRANSISTOR RUN

def test_waveforms_read_back(tmp_path):
    expected = records()
    expected[2] = replace(expected[2], last=expected[2].first + 0.05)
    found = read(write_waves(tmp_path / "w.txt", expected))
    assert [(one.code, one.ones, one.tph, one.test_en, one.cap_sel) for one in found] == \
        [(one.code, one.ones, one.tph, one.test_en, one.cap_sel) for one in expected]
    for one, other in zip(found, expected):
        assert one.first == pytest.approx(other.first, abs=1e-6)
        assert one.last == pytest.approx(other.last, abs=1e-6)
        assert one.input_lsb == pytest.approx(other.input_lsb, abs=1e-6)


def test_residue_scales_with_alpha(tmp_path):
    # the residue is read in code LSB, so the same volts read 2% larger at 2% less attenuation
    path = write_waves(tmp_path / "w.txt", records())
    assert read(path, alpha=ALPHA / 1.02)[0].first == pytest.approx(1.02 * records()[0].first, rel=1e-6)


def test_injected_offset_reads_back(tmp_path):
    model = records()
    transistor = [replace(one, first=one.first + 0.4, last=one.last + 0.4) if number == 4 else one for number, one in enumerate(model)]
    found = read(write_waves(tmp_path / "w.txt", transistor))
    agreement = agree.compare(found, agree.model_conversions(model_records(model), ALPHA))
    assert agreement.max_diff == pytest.approx(0.4, abs=0.05)
    assert agreement.test_diff == pytest.approx(0.0, abs=1e-6)


def test_decision_that_disagrees_with_dout_fails(tmp_path):
    with pytest.raises(ValueError, match="DOUT"):
        read(write_waves(tmp_path / "w.txt", records(), swap_decision=(1, 9)))


def test_reading_in_the_low_phase_would_show(tmp_path):
    # the kick of the low phase is 0.6 LSB, so a reading after the falling edge is far off
    expected = records()
    found = read(write_waves(tmp_path / "w.txt", expected, kick_lsb=0.6))
    assert max(abs(one.first - other.first) for one, other in zip(found, expected)) < 1e-6


def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(OSError):
        read(tmp_path / "absent.txt")


def test_missing_column_fails(tmp_path):
    with pytest.raises(ValueError, match="topp"):
        read(write_waves(tmp_path / "w.txt", records(), drop="v(xadc.topp)"))


def test_garbled_waveform_fails(tmp_path):
    path = write_waves(tmp_path / "w.txt", records())
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        read(path)


def test_short_run_fails(tmp_path):
    with pytest.raises(ValueError, match="conversions finished"):
        read(write_waves(tmp_path / "w.txt", records()[:9]))


def test_moving_input_fails(tmp_path):
    path = write_waves(tmp_path / "w.txt", records())
    columns = waves.read_table(path)
    hold = (columns["time"] > (STARTS[3] + 20) * CLOCK_PERIOD) & (columns["time"] < (STARTS[3] + 21) * CLOCK_PERIOD)
    columns["v(srcp)"][hold] += 1e-3
    with pytest.raises(ValueError, match="input moves"):
        agree.read_conversions(columns, ALPHA, ESTIMATES)


# COMPARISON

def test_wrong_decision_counts_beyond_half_lsb():
    # the same input, the transistor's code 1 LSB low and its residue 1 LSB high
    model = conversion(700, 0.3)
    transistor = conversion(699, 1.3)
    assert transistor.value == pytest.approx(model.value)
    assert agree.conversion_difference(transistor, model) == pytest.approx(0.8)
    assert agree.conversion_difference(model, model) == 0


def test_pair_reads_n_minus_p():
    p, n = conversion(16, 0.2, 1, 0, 0), conversion(18, -0.1, 1, 0, 1)
    assert n.value - p.value == pytest.approx(1.7)
    shifted = (p, replace(n, first=n.first + 0.3))
    assert agree.pair_difference(shifted, (p, n)) == pytest.approx(0.3)
    assert agree.pair_difference((replace(p, first=p.first + 0.3), n), (p, n)) == pytest.approx(0.3)
    assert agree.pair_difference((p, replace(n, first=0.7)), (p, n)) == pytest.approx(0.8 + 0.2)


@pytest.mark.parametrize("order", [(0.1, 0.35), (0.35, 0.1)])
def test_worst_in_either_order(order):
    model = [replace(one, first=0.0, last=0.0) for one in records()]
    transistor = list(model)
    transistor[0] = replace(model[0], first=order[0], last=order[0] - order[0] / 10)
    transistor[5] = replace(model[5], first=-order[1], last=-order[1] + order[1] / 10)
    transistor[6] = replace(model[6], first=order[0])
    transistor[8] = replace(model[8], first=order[1])
    agreement = agree.compare(transistor, model)
    assert agreement.max_diff == pytest.approx(0.35)
    assert agreement.test_diff == pytest.approx(0.35)
    assert agreement.drift == pytest.approx(0.035 if order[1] == 0.35 else -0.035)


def test_unequal_runs_fail():
    model = records()
    with pytest.raises(ValueError, match="against"):
        agree.compare(model[:-1], model)
    with pytest.raises(ValueError, match="input"):
        agree.compare([replace(model[0], input_lsb=-460.0)] + model[1:], model)
    with pytest.raises(ValueError, match="mode"):
        agree.compare(model[:6] + [replace(model[6], cap_sel=4)] + model[7:], model)
    with pytest.raises(ValueError, match="P-side"):
        swapped = model[:6] + [model[7], model[6]] + model[8:]
        agree.compare(swapped, swapped)


def test_model_records_convert_and_fail_when_not_finite():
    model = records()
    converted = agree.model_conversions(model_records(model), ALPHA)
    assert converted[5].first == pytest.approx(model[5].first)
    assert converted[5].value == pytest.approx(460.23 * 1.02)
    broken = model_records(model)
    broken[3].top_first_v = float("nan")
    with pytest.raises(ValueError, match="finite"):
        agree.model_conversions(broken, ALPHA)


# INPUTS

def test_chooser_keeps_margin_at_known_gain():
    # at gain 1.0158 the convert testbench's 460.7 LSB lies 0.02 LSB from a level
    assert agree.level_distance(460.7, 1.0158) == pytest.approx(0.0209, abs=1e-4)
    for gain in (1.0137, 1.0158, 1.0211, 0.98):
        inputs = agree.choose_inputs(gain)
        assert len(inputs) == 6
        assert all(abs(value - target) < 0.6 for value, target in zip(inputs, agree.TARGETS))
        assert min(agree.level_distance(value, gain) for value in inputs) >= 0.45
    assert agree.choose_inputs(1.0158)[5] == pytest.approx(460.23)
    assert agree.choose_input(-0.5, 1.0158) == pytest.approx(-0.49)


def test_chooser_refuses_what_it_cannot_keep():
    with pytest.raises(ValueError):
        agree.choose_input(460, 1.0158, margin=0.51)
    with pytest.raises(ValueError):
        agree.choose_inputs(float("nan"))


def test_stimulus_follows_the_sequence():
    lines = agree.stimulus([-460.23, -255.46, -0.49, 0.49, 255.46, 460.23], 0.49)
    assert lines == ["mode 0 0", "errors 0 0 0 0 0", "dc -460.2300 1", "dc -255.4600 1", "dc -0.4900 1", "dc 0.4900 1",
                     "dc 255.4600 1", "dc 460.2300 1", "mode 1 0", "dc 0.4900 2", "mode 1 4", "dc 0.4900 2"]


# DECKS AND LOGS

def test_deck_is_filled(tmp_path):
    root = Path(__file__).parent.parent
    values = {"x1": "-460.2300", "xt": "0.4900", "lag": "4.6"}
    text = agree.fill_deck(root / agree.DECK, values, Path("/h/header.spice"), Path("/n/cells.spice"), root, tmp_path)
    assert '.include "/h/header.spice"' in text and '.include "/n/cells.spice"' in text
    assert f'.include "{root}/analog/rumle_analog.sp"' in text
    assert "$" not in text.replace("$SIGNOFF_HEADER", "").replace("$SIGNOFF_NETLIST", "").split(".control")[0]
    assert 'sim_args=["./rumle_cosim.vvp"]' in text and (tmp_path / "rumle_cosim.vvp").is_symlink()
    assert ".param x1=-460.2300 x2=" in text and " lag=4.6\n" in text
    with pytest.raises(ValueError, match="absent"):
        decks.set_parameters(text, {"absent": "1"})


def test_failed_simulation_log_fails():
    with pytest.raises(agree.SimulationError):
        decks.check_log(CASES / "agree_failed.log", 0)
    with pytest.raises(agree.SimulationError):
        decks.check_log(CASES / "agree_reset.log", 1)
    assert "trstn" in decks.check_log(CASES / "agree_reset.log", 0)


# MODEL LOG

def model_log(path):
    from rumle import model

    return agree.model_conversions(model.read_log(path), 1 / 1.01634)


def test_model_log_reads_as_code_plus_residue():
    found = model_log(CASES / "agree_model_log.txt")
    assert [one.code for one in found] == [44, 252, 511, 512, 771, 979, 16, 16, 16, 16]
    assert found[5].first == pytest.approx(-0.03829, abs=1e-4)
    assert found[5].value == pytest.approx(467.4617, abs=1e-3)
    assert found[0].value == pytest.approx(-459.98 * 1.01634, abs=0.05)
    agreement = agree.compare(found, found)
    assert agreement.max_diff == 0 and agreement.test_diff == 0


def test_garbled_or_missing_model_log_fails(tmp_path):
    with pytest.raises(ValueError):
        model_log(CASES / "agree_model_garbled.txt")
    with pytest.raises(OSError):
        model_log(tmp_path / "absent.txt")
    short = tmp_path / "short.txt"
    short.write_text("".join((CASES / "agree_model_log.txt").read_text().splitlines(keepends=True)[:9]))
    found = model_log(CASES / "agree_model_log.txt")
    with pytest.raises(ValueError, match="against"):
        agree.compare(found, model_log(short))


def test_model_block_decks_are_filled():
    from rumle import model
    root = Path(__file__).parent.parent
    for name in model.BLOCKS:
        text = decks.fill(root / model.BLOCKS[name], Path("/h/header.spice"), Path("/n/cells.spice"))
        assert text.splitlines()[0].startswith("RUMLE model block run")
        assert '.include "/h/header.spice"' in text and '.include "/n/cells.spice"' in text
    with pytest.raises(ValueError):
        decks.fill(root / "bench/convert.sp", Path("/h/header.spice"), Path("/n/cells.spice"))
