import numpy as np
import pytest

from rumle import LSB, SINE_FREQUENCY, convert, sine, waves

VDD = 1.8


def write_waves(path, words, overflow=None, step=5e-9, period=5e-6, start=1e-6, inputs=None, drop=None):
    """A wrdata table with DRDY pulses, DOUT words, SAMPLE openings and source levels."""
    time = np.arange(0, start + period * (len(words) + 1), step)
    columns = {"time": time}
    drdy = np.zeros_like(time)
    sample = np.full_like(time, VDD)
    bits = np.zeros((14, time.size))
    over = np.zeros_like(time)
    srcp = np.full_like(time, 0.9)
    srcn = np.full_like(time, 0.9)
    for number, word in enumerate(words):
        opening = start + number * period + 937.5e-9
        ready = opening + 26 * 156.25e-9
        sample[(time >= opening) & (time < start + (number + 1) * period)] = 0
        drdy[(time >= ready) & (time < ready + 156.25e-9)] = VDD
        after = time >= ready
        for bit in range(14):
            bits[bit, after] = VDD * (word >> bit & 1)
        over[after] = VDD * bool(overflow and overflow[number])
        if inputs is not None:
            window = (time >= start + number * period - 1e-6) & (time < start + (number + 1) * period - 1e-6)
            srcp[window] = 0.9 + inputs[number] * LSB / 2
            srcn[window] = 0.9 - inputs[number] * LSB / 2
    columns |= {"v(srcp)": srcp, "v(srcn)": srcn, "v(sample)": sample, "v(drdy)": drdy, "v(ovr)": over}
    columns |= {f"v(dout{bit})": bits[bit] for bit in range(14)}
    if drop:
        del columns[drop]
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in data) + "\n")
    return path


def test_words_read_back(tmp_path):
    words = [0, 1, 8191, 16383, 4812, 10379]
    found = waves.output_words(waves.read_table(write_waves(tmp_path / "w.txt", words, overflow=[1, 0, 0, 1, 0, 0])))
    assert list(found.words) == words
    assert list(found.overflow) == [True, False, False, True, False, False]
    assert found.times[1] - found.times[0] == pytest.approx(5e-6, abs=6e-9)


def test_missing_column_fails(tmp_path):
    with pytest.raises(ValueError, match="dout3"):
        waves.output_words(waves.read_table(write_waves(tmp_path / "w.txt", [5, 6], drop="v(dout3)")))


def test_garbled_file_fails(tmp_path):
    path = write_waves(tmp_path / "w.txt", [5, 6])
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(ValueError):
        waves.read_table(path)


def test_short_row_fails(tmp_path):
    path = write_waves(tmp_path / "w.txt", [5, 6])
    path.write_text(path.read_text() + "1.0 2.0\n")
    with pytest.raises(ValueError):
        waves.read_table(path)


def test_no_conversion_fails(tmp_path):
    with pytest.raises(ValueError, match="DRDY"):
        waves.output_words(waves.read_table(write_waves(tmp_path / "w.txt", [])))


def test_crossing_edges():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 2.0, 2.0, 0.0])
    assert waves.crossings(time, values, 1.0, rising=True) == pytest.approx([0.5])
    assert waves.crossings(time, values, 1.0, rising=False) == pytest.approx([2.5])


def test_convert_reads_inputs_and_outputs(tmp_path):
    inputs = [-460.7, -255.7, -0.7, 0.3, 255.7, 460.7]
    words = [round((value + 512) * 16) for value in inputs]
    words[3] += 32  # 2 LSB off on the fourth
    applied, converted = convert.measure(waves.read_table(write_waves(tmp_path / "w.txt", words, inputs=inputs)))
    assert applied == pytest.approx(inputs, abs=1e-6)
    result = convert.figures(applied, converted)
    assert result["gain"] == pytest.approx(1.0, abs=0.01)
    assert 1.4 < result["dc_err_lsb"] < 2.0
    assert result["wake_err_lsb"] < 0.4


def test_wake_is_the_first_conversion():
    inputs = np.array([-460.7, -255.7, -0.7, 0.3, 255.7, 460.7])
    first, middle = inputs.copy(), inputs.copy()
    first[0] += 2.0
    middle[2] += 2.0
    # a 2 LSB step on the first point leaves 0.90 LSB after the fit, on the third 1.67 LSB
    assert convert.figures(inputs, first)["wake_err_lsb"] == pytest.approx(0.902, abs=0.01)
    assert convert.figures(inputs, first)["dc_err_lsb"] == pytest.approx(0.902, abs=0.01)
    assert convert.figures(inputs, middle)["wake_err_lsb"] == pytest.approx(0.334, abs=0.01)
    assert convert.figures(inputs, middle)["dc_err_lsb"] == pytest.approx(1.667, abs=0.01)


def test_convert_needs_six(tmp_path):
    with pytest.raises(ValueError, match="6"):
        convert.measure(waves.read_table(write_waves(tmp_path / "w.txt", [100, 200, 300], inputs=[0, 0, 0])))


def test_sine_error_of_a_known_sine():
    times = 1e-6 + np.arange(32) * 5e-6
    outputs = 400 * np.sin(2 * np.pi * SINE_FREQUENCY * times + 0.3) + 1.5
    outputs[7] += 0.9
    result = sine.figures(times, outputs)
    assert result["amplitude_lsb"] == pytest.approx(400, abs=0.1)
    # the fit takes up a few percent of a lone error
    assert 0.78 < result["max_err_lsb"] < 0.9
    outputs[7] -= 0.9
    outputs[20] -= 0.6
    assert 0.52 < sine.figures(times, outputs)["max_err_lsb"] < 0.6


def test_sine_takes_the_opening_before_each_result(tmp_path):
    words = [8192 + 16 * k for k in range(32)]
    columns = waves.read_table(write_waves(tmp_path / "w.txt", words))
    openings = waves.crossings(columns["time"], columns["v(sample)"], VDD / 2, rising=False)
    times, outputs = sine.measure(columns, openings)
    assert times[1] - times[0] == pytest.approx(5e-6, abs=6e-9)
    assert outputs[3] == pytest.approx(3.0)
    with pytest.raises(ValueError):
        sine.measure(columns, openings[::2])
