import math
from pathlib import Path

import numpy as np
import pytest

from rumle import LSB, comparator, decks, noise, stress

CASES = Path(__file__).parent / "cases"

# the case's sensitivity: 5e14 V/C on DP and -4e14 V/C on LP over eleven instants 0.4 ns apart,
# which the trapezoid rule integrates over 4.4 ns
ON_TIME = 4.4e-9
H_D, H_L = 5e14, -4e14
GAIN = 0.02 / 0.000234375


def case_sensitivity():
    return noise.sensitivity(CASES / "noise_read.txt", CASES / "noise_charge.txt")


def test_sensitivity_of_the_case():
    found = case_sensitivity()
    assert found.gain == pytest.approx(GAIN)
    assert found.integrating.max() == pytest.approx(H_D)
    assert found.latch.min() == pytest.approx(H_L)
    # zero latch difference 0.03 V / gain below the 0.1 LSB reference input
    assert found.trip_v == pytest.approx(0.000234375 - 0.03 / GAIN)
    assert found.read_time == pytest.approx(10e-9)


def test_white_channel_on_the_integrating_node():
    # a pair device from DP to its source: S/2 H^2 T, referred by the gain
    found = case_sensitivity()
    density = np.full(found.times.size, 1e-24)
    variance = noise.input_variance(found.times, noise.channel_weight("dp", "xpair.src", found), density)
    assert variance == pytest.approx(1e-24 / 2 * H_D**2 * ON_TIME)
    sigma = noise.input_sigma([variance], found.gain)
    assert sigma == pytest.approx(H_D * math.sqrt(1e-24 / 2 * ON_TIME) / GAIN)


def test_doubled_density_doubles_variance():
    found = case_sensitivity()
    weight = noise.channel_weight("dp", "xpair.src", found)
    once = noise.input_variance(found.times, weight, np.full(found.times.size, 1e-24))
    twice = noise.input_variance(found.times, weight, np.full(found.times.size, 2e-24))
    assert twice == pytest.approx(2 * once)


def test_channel_between_two_sensitive_nodes():
    # The latch NMOS of DP's branch runs from LN to DP: the charge leaves LN (-H_L) for DP (H_D).
    found = case_sensitivity()
    weight = noise.channel_weight("ln", "dp", found)
    assert weight.max() == pytest.approx(H_D + H_L)
    # both orders of a channel give the same variance, and a device on DN the same as its twin on DP
    density = np.full(found.times.size, 1e-24)
    forward = noise.input_variance(found.times, weight, density)
    assert noise.input_variance(found.times, noise.channel_weight("dp", "ln", found), density) == pytest.approx(forward)
    assert noise.input_variance(found.times, noise.channel_weight("lp", "dn", found), density) == pytest.approx(forward)
    # a sign swapped between the pairs would read H_D - H_L
    assert abs(weight.max()) < abs(H_D - H_L)


def test_nodes_outside_the_latch_carry_no_weight():
    found = case_sensitivity()
    assert not np.any(noise.channel_weight("xpair.src", "vdda", found))
    assert noise.channel_weight("lp", "vdda", found).max() == pytest.approx(-H_L)


def test_variances_add():
    assert noise.input_sigma([3e-12, 1e-12], 2.0) == pytest.approx(1e-6)
    assert noise.input_sigma([1e-12, 3e-12], -2.0) == pytest.approx(1e-6)


def test_bad_inputs_rejected():
    times = np.array([0.0, 1e-9, 2e-9])
    with pytest.raises(ValueError):
        noise.input_variance(times, np.ones(3), np.array([1e-24, -1e-24, 1e-24]))
    with pytest.raises(ValueError):
        noise.input_variance(times[::-1], np.ones(3), np.full(3, 1e-24))
    with pytest.raises(ValueError):
        noise.input_variance(times, np.array([1.0, math.nan, 1.0]), np.full(3, 1e-24))
    with pytest.raises(ValueError):
        noise.input_variance(times, np.ones(2), np.full(3, 1e-24))
    with pytest.raises(ValueError):
        noise.input_sigma([], 1.0)
    with pytest.raises(ValueError):
        noise.input_sigma([1e-12], 0.0)


@pytest.mark.parametrize("name", ["noise_charge_short.txt", "noise_charge_garbled.txt", "noise_charge_backwards.txt"])
def test_bad_charge_file_raises(name):
    with pytest.raises(ValueError):
        noise.sensitivity(CASES / "noise_read.txt", CASES / name)


def test_missing_files_raise(tmp_path):
    with pytest.raises(FileNotFoundError):
        noise.sensitivity(CASES / "noise_read.txt", CASES / "noise_absent.txt")
    (tmp_path / "read.txt").write_text("tfall_s = 5.1E-09\ncharge_c = 2E-18\n")
    with pytest.raises(ValueError, match="step_response_v"):
        noise.sensitivity(tmp_path / "read.txt", CASES / "noise_charge.txt")


# THE NOISE DECK'S DEVICES

def noise_deck_devices():
    return comparator.noise_devices((decks.ROOT / comparator.NOISE_DECK).read_text())


def test_devices_on_the_sensitive_nodes():
    found = {device.path: device for device in noise_deck_devices()}
    for name in ("xpair.xinp", "xpair.xinn", "xpair.xcp", "xpair.xcn", "xlnp", "xlnn", "xlpp", "xlpn",
                 "xrdp", "xrdn", "xrlp", "xrln"):
        assert f"xcore.xcmp.{name}" in found
    # the tail, the clock gate and the output buffers end on no integrating or latch node
    assert not any(path.split(".")[-1] in ("xtail", "xweak", "xdis", "xbnp1", "xbnn2", "xg3") for path in found)
    pair = found["xcore.xcmp.xpair.xinp"]
    assert pair.vectors == {"drain": "v(xcore.xcmp.dp)", "gate": "v(topp)", "source": "v(xcore.xcmp.xpair.src)", "body": "0"}
    assert {"w", "l"} <= set(pair.parameters)


def test_biases_from_the_reference(tmp_path):
    device = next(d for d in noise_deck_devices() if d.path == "xcore.xcmp.xlnp")
    reference = {"time": np.array([0.0, 2e-9]), "v(xcore.xcmp_ln)": np.array([1.8, 1.0]),
                 "v(xcore.xcmp_lp)": np.array([1.8, 1.4]), "v(xcore.xcmp_dp)": np.array([1.8, 0.6])}
    values = comparator.biases(device, reference, np.array([1e-9]))
    assert values["drain"] == pytest.approx([1.4]) and values["gate"] == pytest.approx([1.6])
    assert values["source"] == pytest.approx([1.2]) and values["body"] == pytest.approx([0.0])
    del reference["v(xcore.xcmp_dp)"]
    with pytest.raises(ValueError, match="xcmp_dp"):
        comparator.biases(device, reference, np.array([1e-9]))


def test_density_deck_copies_each_device():
    devices = noise_deck_devices()
    bias = {terminal: np.array([0.9, 1.0]) for terminal in stress.TERMINALS}
    text = comparator.density_deck("/kit/header.sp", devices, [bias] * len(devices))
    assert text.count("noise v(o") == 2 * len(devices)
    assert f"Xm0 i0 g0 s0 b0 {devices[0].model} " in text
    index = [device.path for device in devices].index("xcore.xcmp.xpair.xinp")
    copy = next(line for line in text.splitlines() if line.startswith(f"Xm{index} "))
    assert "l=1" in copy.split()


def test_densities_in_any_order(tmp_path):
    path = tmp_path / "densities.txt"
    path.write_text("1 0 2e-12\n0 1 3e-12\n0 0 1e-12\n1 1 4e-12\n")
    found = comparator.read_densities(path, 2, 2)
    assert found == pytest.approx(np.array([[1e-24, 9e-24], [4e-24, 16e-24]]))
    path.write_text("0 0 1e-12\n0 1 3e-12\n1 1 4e-12\n")
    with pytest.raises(ValueError, match="missing"):
        comparator.read_densities(path, 2, 2)
    path.write_text("0 0 1e-12\n0 0 3e-12\n0 1 3e-12\n1 0 1e-12\n1 1 4e-12\n")
    with pytest.raises(ValueError):
        comparator.read_densities(path, 2, 2)
    path.write_text("0 0 1e-12\n0 1 three\n")
    with pytest.raises(ValueError):
        comparator.read_densities(path, 1, 2)


def test_lsb_of_the_figure():
    assert LSB == pytest.approx(2.34375e-3)
