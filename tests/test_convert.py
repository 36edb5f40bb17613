from pathlib import Path

import numpy as np
import pytest

from rumle import LSB, convert, waves

CASES = Path(__file__).parent / "cases"


def columns_of(name):
    return waves.read_table(CASES / name)


def test_drift_known_answer():
    # three conversions: +0.25, -0.5 and +0.01 LSB over the repeats, with input steps of +200, -400
    # and 0 LSB between the first and the last repeat, and a comparator kick that grows in each low phase
    drifts, changes = convert.repeat_drift(columns_of("convert_drift.txt"))
    assert drifts == pytest.approx([0.25, -0.5, 0.01], abs=1e-4)
    assert changes == pytest.approx([200, -400, 0], abs=1e-3)


def test_drift_read_before_the_edge():
    # read inside the low phase, the growing kick would add about 12.8 LSB
    drifts, _ = convert.repeat_drift(columns_of("convert_drift.txt"), before=-3e-9)
    assert drifts[0] > 10


def test_feedthrough_known_answer():
    coupling, rest = convert.feedthrough([0.25, -0.5, 0.01], [200, -400, 0])
    assert coupling == pytest.approx(1.25e-3, rel=1e-6)
    assert rest == pytest.approx([0, 0, 0.01], abs=1e-9)


def test_feedthrough_sign():
    coupling, _ = convert.feedthrough([-0.25, 0.5], [200, -400])
    assert coupling == pytest.approx(-1.25e-3, rel=1e-6)


def test_feedthrough_needs_an_input_step():
    # a 5 LSB change is too small to size the coupling, and the whole drift is left
    coupling, rest = convert.feedthrough([0.01, -0.02], [5, 0])
    assert coupling is None
    assert rest == pytest.approx([0.01, -0.02])


def test_feedthrough_unpaired_fails():
    with pytest.raises(ValueError):
        convert.feedthrough([0.01, -0.02], [100])


def test_largest_magnitude_either_order():
    assert convert.largest([0.25, -0.5]) == pytest.approx(0.5)
    assert convert.largest([-0.5, 0.25]) == pytest.approx(0.5)
    assert convert.largest([0.5, -0.25]) == pytest.approx(0.5)
    assert convert.largest([-0.25, 0.5]) == pytest.approx(0.5)


def test_largest_of_nothing_fails():
    with pytest.raises(ValueError):
        convert.largest([])


def test_missing_clock_edge_fails():
    with pytest.raises(ValueError, match="25 comparator clock edges"):
        convert.repeat_drift(columns_of("convert_drift_short.txt"))


def test_garbled_number_fails():
    with pytest.raises(ValueError):
        convert.repeat_drift(columns_of("convert_drift_garbled.txt"))


def test_missing_top_plate_fails():
    columns = columns_of("convert_drift.txt")
    del columns["v(xadc.topn)"]
    with pytest.raises(ValueError, match="topn"):
        convert.repeat_drift(columns)


def test_no_conversion_fails():
    columns = columns_of("convert_drift.txt")
    columns["v(drdy)"] = columns["v(drdy)"] * 0
    with pytest.raises(ValueError):
        convert.repeat_drift(columns)


# CONVERSIONS OF EACH LENGTH
# Synthetic tables on a quarter-cycle grid: conversion k starts at cycle 8 + k (16 + R), samples for
# six cycles, compares in the low phase of cycles 6 to 15 + R, and raises DRDY as the next one starts.
CLOCK = 156.25e-9
QUARTER = CLOCK / 4
VDD = 1.8
INPUTS = [-460.7, -255.7, -0.7, 0.3, 255.7, 460.7]


def conversion_table(repeats, words, step_cycle=2.75, inputs=INPUTS):
    """Columns of a convert table, each input stepping at step_cycle of its own conversion (negative: of the one before)."""
    cycles = 16 + repeats
    first = 8 * 4
    length = 4 * cycles
    size = first + length * (len(words) + 1) + 40
    index = np.arange(size)
    low = lambda start, stop: (index >= start) & (index < stop)
    columns = {"time": index * QUARTER}
    sample = np.ones(size)
    drdy = np.zeros(size)
    clkc = np.ones(size)
    bits = np.zeros((14, size))
    applied = np.full(size, inputs[0])
    for number, word in enumerate(words):
        start = first + number * length
        sample[low(start + 24, start + length)] = 0
        drdy[low(start + length, start + length + 4)] = 1
        for cycle in range(6, cycles):
            clkc[low(start + 4 * cycle + 2, start + 4 * cycle + 4)] = 0
        for bit in range(14):
            bits[bit, index >= start + length] = word >> bit & 1
        if number > 0:
            applied[index >= start + round(4 * step_cycle)] = inputs[number]
    columns |= {"v(srcp)": 0.9 + applied * LSB / 2, "v(srcn)": 0.9 - applied * LSB / 2}
    columns |= {"v(sample)": VDD * sample, "v(clkc)": VDD * clkc, "v(drdy)": VDD * drdy, "v(ovr)": np.zeros(size)}
    columns |= {"v(xadc.topp)": np.full(size, 0.9), "v(xadc.topn)": np.full(size, 0.9)}
    columns |= {f"v(dout{bit})": VDD * bits[bit] for bit in range(14)}
    return columns


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")
    return path


def words_of(outputs):
    return [round((value + 512) * 16) for value in outputs]


@pytest.mark.parametrize("repeats", [0, 8, 16, 48])
def test_conversions_of_each_length(tmp_path, repeats):
    outputs = [1.02 * value + 0.5 for value in INPUTS]
    outputs[2] += 1.5
    path = write_table(tmp_path / "convert_waves.txt", conversion_table(repeats, words_of(outputs)))
    columns = waves.read_table(path)
    applied, converted = convert.measure(columns, repeats, still=True)
    assert applied == pytest.approx(INPUTS, abs=1e-6)
    assert converted == pytest.approx(outputs, abs=1 / 32)
    edges = convert.comparator_edges(columns, repeats)
    assert [len(inside) for inside in edges] == [10 + repeats] * 6
    assert edges[1][0] - edges[0][0] == pytest.approx((16 + repeats) * CLOCK, abs=1e-12)
    result = convert.figures(applied, converted)
    assert result["gain"] == pytest.approx(1.02, abs=0.01)
    # 1.5 LSB off on the third input leaves 1.25 LSB there and 0.25 LSB on the first after the fit
    assert result["dc_err_lsb"] == pytest.approx(1.25, abs=0.05)
    assert result["wake_err_lsb"] == pytest.approx(0.25, abs=0.05)


@pytest.mark.parametrize("repeats, read_as", [(0, 8), (8, 0), (16, 48), (48, 16), (8, 16)])
def test_length_of_another_count_fails(tmp_path, repeats, read_as):
    columns = waves.read_table(write_table(tmp_path / "w.txt", conversion_table(repeats, words_of(INPUTS))))
    with pytest.raises(ValueError, match=f"not {16 + read_as}"):
        convert.measure(columns, read_as)


@pytest.mark.parametrize("count", [5, 7])
def test_wrong_count_of_conversions_fails(tmp_path, count):
    inputs = (INPUTS * 2)[:count]
    columns = waves.read_table(write_table(tmp_path / "w.txt", conversion_table(8, words_of(inputs), inputs=inputs)))
    with pytest.raises(ValueError, match=f"{count} conversions finished, not 6"):
        convert.measure(columns, 8)


def test_garbled_table_fails(tmp_path):
    path = write_table(tmp_path / "w.txt", conversion_table(0, words_of(INPUTS)))
    lines = path.read_text().splitlines()
    lines[300] = lines[300].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        convert.measure(waves.read_table(path), 0)


def test_unknown_count_fails():
    with pytest.raises(SystemExit):
        convert.main(["--repeats", "12"])


def test_input_moving_in_a_conversion_fails_when_still(tmp_path):
    # each input steps in cycle 20 of the conversion before, inside its repeats
    columns = conversion_table(16, words_of(INPUTS), step_cycle=-12)
    applied, _ = convert.measure(columns, 16)
    assert applied == pytest.approx(INPUTS, abs=1e-6)
    with pytest.raises(ValueError, match="before its result"):
        convert.measure(columns, 16, still=True)


def test_input_stepping_just_before_the_opening_fails():
    # 0.75 cycles before the switch opens, inside the two cycles that the input must be still
    columns = conversion_table(8, words_of(INPUTS), step_cycle=5.25)
    with pytest.raises(ValueError, match="2 cycles before it"):
        convert.measure(columns, 8)


def test_no_drift_without_repeats():
    with pytest.raises(ValueError, match="no repeats"):
        convert.repeat_drift(conversion_table(0, words_of(INPUTS)), 0)


def test_drift_at_eight_repeats():
    columns = conversion_table(8, words_of(INPUTS))
    # the P plate rises by 0.5 LSB between the first and the last repeat of the third conversion
    start = (8 + 2 * 24) * 4
    index = np.arange(len(columns["time"]))
    columns["v(xadc.topp)"] = 0.9 + LSB * 0.5 * np.clip((index - (start + 17 * 4)) / (6 * 4), 0, 1) * (index < start + 24 * 4)
    drifts, changes = convert.repeat_drift(columns, 8)
    assert drifts == pytest.approx([0, 0, 0.5, 0, 0, 0], abs=0.02)
    assert changes == pytest.approx([0] * 6)


# ANALOG POWER
def supply_table(repeats, count=6, sign=1.0, tail=10):
    """VDDA draws 2 uA and 1 pC in cycle 0 of each conversion, VREF 3 pC at the same time."""
    cycles = 16 + repeats
    time = [0.0]
    for number in range(1, count + 1):
        edge = (8 + number * cycles) * CLOCK
        time += [edge - 1e-9, edge, edge + 0.1e-9, edge + 1.9e-9, edge + 2e-9, edge + 3e-9]
    time.append((8 + count * cycles + tail) * CLOCK)
    time = np.array(time)
    vdda = np.full(time.size, -2e-6)
    vref = np.zeros(time.size)
    drdy = np.zeros(time.size)
    for number in range(1, count + 1):
        edge = (8 + number * cycles) * CLOCK
        pulse = (time >= edge + 0.1e-9) & (time <= edge + 1.9e-9)
        vdda[pulse] -= 1e-12 / 1.9e-9     # trapezoid of 1.8 ns top and 0.1 ns edges holds 1.9 ns x height
        vref[pulse] -= 3e-12 / 1.9e-9
        drdy[(time >= edge) & (time < edge + 3e-9)] = VDD
    return {"time": time, "v(drdy)": drdy, "v(vdda)": np.full(time.size, VDD), "v(vref)": np.full(time.size, 1.2),
            "vdda#branch": sign * vdda, "vref#branch": sign * vref}


@pytest.mark.parametrize("repeats", [0, 8, 16, 48])
def test_power_known_answer(repeats):
    period = (16 + repeats) * CLOCK
    expected = VDD * 2e-6 + (VDD * 1e-12 + 1.2 * 3e-12) / period
    assert convert.analog_power(supply_table(repeats), repeats) == pytest.approx(expected, rel=1e-6)


def test_power_sign():
    power = convert.analog_power(supply_table(8, sign=-1.0), 8)
    assert power == pytest.approx(-(VDD * 2e-6 + (VDD * 1e-12 + 1.2 * 3e-12) / (24 * CLOCK)), rel=1e-6)


def test_power_needs_six_conversions():
    with pytest.raises(ValueError, match="5 conversions finished, not 6"):
        convert.analog_power(supply_table(16, count=5), 16)


def test_power_window_past_the_run_fails():
    with pytest.raises(ValueError, match="power window"):
        convert.analog_power(supply_table(16, tail=2), 16)


def test_power_of_another_length_fails():
    with pytest.raises(ValueError, match="not 24"):
        convert.analog_power(supply_table(16), 8)


def test_power_missing_supply_fails():
    columns = supply_table(16)
    del columns["vref#branch"]
    with pytest.raises(ValueError, match="vref#branch"):
        convert.analog_power(columns, 16)
