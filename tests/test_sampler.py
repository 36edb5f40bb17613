from pathlib import Path

import numpy as np
import pytest

from rumle import LSB, SINE_FREQUENCY, sampler, stress, waves

CASES = Path(__file__).parent / "cases"
HELD = ["v(topp)", "v(topn)"]
PROBE = ["v(ronin)", "v(ronout)", "v(above)"]


def write(path, names, time, *columns):
    lines = [" ".join(["time", *names])]
    lines += [" ".join(f"{value:.12e}" for value in row) for row in zip(time, *columns)]
    path.write_text("\n".join(lines) + "\n")


def held_waveform(error):
    # the top plates step to each held value at the opening and keep it for the period
    time = np.arange(0, 160e-6, 10e-9)
    index = np.minimum((time - sampler.OPENING) // sampler.PERIOD, 31).astype(int)
    hold = np.maximum(index, 0) * sampler.PERIOD + sampler.OPENING
    differential = 0.98 * np.sin(2 * np.pi * SINE_FREQUENCY * hold + 0.4) + 0.01
    differential = differential + error[np.maximum(index, 0)]
    return time, 0.9 + differential / 2, 0.9 - differential / 2


def probe_waveform(resistance):
    time = np.arange(0, 65e-6, 10e-9)
    level = sampler.PROBE_LEVELS[np.minimum(((time + 2e-6) // sampler.PERIOD).astype(int), 12)]
    current = 0.1 / (2 * sampler.PROBE_RESISTOR + resistance)
    switch_in = level + current * sampler.PROBE_RESISTOR
    return time, switch_in, switch_in + current * resistance, level + 0.1


CORE_LINE = "Xcore vinp vinn topp topn sample clkc pd outp outn vdda 0 rumle_core\n"


def write_stress(folder, spike_index):
    # every core net at 0 V with VDDA at 1.8 V, and one 2.5 V spike on a switch's cascode node
    (folder / sampler.DECK_FILE).write_text("sampler stand-in\n" + CORE_LINE)
    devices = stress.instance_devices(CORE_LINE, "xcore")
    names = sorted({name for device in devices for name in device.vectors.values() if name != stress.GROUND})
    time = np.arange(0, 160e-6, 50e-9)
    columns = [np.where(np.arange(time.size) == spike_index, 2.5, 0.0) if name == "v(xcore.xswp.cascode)"
               else np.full(time.size, 1.8 if name == "v(vdda)" else 0.0) for name in names]
    write(folder / sampler.STRESS_FILE, names, time, *columns)


def test_main_prints_known_figures(tmp_path, monkeypatch, capsys):
    error = 0.5 * LSB * (-1.0) ** np.arange(32)  # orthogonal to the fit, rms 0.5 LSB
    write(tmp_path / sampler.HELD_FILE, HELD, *held_waveform(error))
    write(tmp_path / sampler.PROBE_FILE, PROBE, *probe_waveform(150.0))
    write_stress(tmp_path, 2000)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    assert sampler.main() == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(figures["fit_err_lsb"]) == pytest.approx(0.5, rel=1e-3)
    assert float(figures["gain"]) == pytest.approx(0.98, rel=1e-5)
    assert float(figures["offset_lsb"]) == pytest.approx(0.01 / LSB, rel=1e-4)
    assert float(figures["ron_max_ohm"]) == pytest.approx(150.0, rel=1e-3)
    assert float(figures["ron_ratio"]) == pytest.approx(1.0, abs=1e-3)
    assert float(figures["stress_v"]) == pytest.approx(2.5)


def test_stress_needs_every_core_net(tmp_path):
    write_stress(tmp_path, 2000)
    lines = (tmp_path / sampler.STRESS_FILE).read_text().splitlines()
    header = lines[0].split()
    drop = header.index("v(xcore.xswn.gate)")
    cut = [" ".join(word for index, word in enumerate(line.split()) if index != drop) for line in lines]
    (tmp_path / sampler.STRESS_FILE).write_text("\n".join(cut) + "\n")
    with pytest.raises(ValueError, match="xswn.gate"):
        sampler.core_stress(tmp_path)


def test_held_samples_read_one_cycle_after_opening():
    # a ramp of 1 V/us on TOPP turns each read value into its read time in us
    time = np.array([0.0, 160e-6])
    columns = {"time": time, "v(topp)": time * 1e6, "v(topn)": np.zeros(2)}
    _, held = sampler.held_samples(columns)
    assert held[0] == pytest.approx(1.09375, abs=1e-9)
    assert np.allclose(np.diff(held), 5.0)


def test_probe_worst_resistance_in_both_orders(tmp_path):
    rising = np.linspace(100, 130, 13)
    for resistance, worst in ((rising, 130.0), (rising[::-1], 130.0)):
        time = np.arange(0, 65e-6, 10e-9)
        step = np.minimum(((time + 2e-6) // sampler.PERIOD).astype(int), 12)
        level = sampler.PROBE_LEVELS[step]
        current = 0.1 / (2 * sampler.PROBE_RESISTOR + resistance[step])
        switch_in = level + current * sampler.PROBE_RESISTOR
        columns = dict(zip(["time", *PROBE], [time, switch_in, switch_in + current * resistance[step], level + 0.1]))
        _, measured = sampler.probe_resistance(columns)
        assert measured.max() == pytest.approx(worst, rel=1e-6)
        assert measured[0] == pytest.approx(resistance[0], rel=1e-6)


def test_probe_rejects_open_switch():
    time = np.arange(0, 65e-6, 10e-9)
    columns = {"time": time, "v(ronin)": np.full(time.size, 0.3), "v(ronout)": np.full(time.size, 0.4),
               "v(above)": np.full(time.size, 0.4)}
    with pytest.raises(ValueError):
        sampler.probe_resistance(columns)


@pytest.mark.parametrize("case", ["sampler_garbled_held.txt", "sampler_short_held.txt",
                                  "sampler_swapped_held.txt", "sampler_missing_held.txt"])
def test_bad_held_files_raise(case):
    with pytest.raises((ValueError, FileNotFoundError)):
        sampler.held_samples(waves.read_table(CASES / case, HELD))


def test_missing_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit):
        sampler.main()
