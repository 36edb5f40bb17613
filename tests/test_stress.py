from pathlib import Path

import numpy as np
import pytest

from rumle import stress

CASES = Path(__file__).parent / "cases"


def block_devices():
    return stress.instance_devices((CASES / "stress_deck.sp").read_text(), "xdut", [CASES / "stress_block.sp"])


def columns(**values):
    # every net of the block at its quiet level, then the given nets overridden
    time = np.array([0.0, 1e-9, 2e-9])
    quiet = {"v(a)": 0.0, "v(b)": 0.9, "v(boost)": 0.9, "v(vdd)": 1.8, "v(xdut.mid)": 0.9}
    table = {name: np.full(time.size, level) for name, level in quiet.items()}
    for name, wave in values.items():
        table[f"v({name})"] = np.asarray(wave, dtype=float)
    table["time"] = time
    return table


def test_devices_follow_the_hierarchy():
    found = {device.path: device for device in block_devices()}
    assert sorted(found) == ["xdut.xinv.xn", "xdut.xinv.xp", "xdut.xpass"]
    assert found["xdut.xinv.xp"].vectors == {"drain": "v(xdut.mid)", "gate": "v(a)", "source": "v(vdd)", "body": "v(vdd)"}
    assert found["xdut.xinv.xn"].vectors["source"] == stress.GROUND


def test_boosted_gate_to_source():
    # gate at 2.9 V over a 0.9 V source: 2.0 V gate-source on the pass device
    peak = stress.largest(columns(boost=[0.9, 2.9, 0.9]), block_devices())
    assert peak.volts == pytest.approx(2.0)
    assert peak.device == "xdut.xpass"
    assert peak.time == pytest.approx(1e-9)


def test_gate_to_body_is_not_bounded():
    # 2.6 V gate over a 2.0 V channel is 2.6 V to the grounded body, which the kit does not bound
    table = columns(boost=[0.9, 2.6, 0.9], b=[0.9, 2.0, 0.9])
    table["v(xdut.mid)"] = np.array([0.9, 2.0, 0.9])
    assert stress.largest(table, block_devices()).volts == pytest.approx(2.0)


def test_junction_of_the_lower_diffusion():
    # an nfet source 0.3 V below its body, and a pfet drain 0.3 V above its body
    levels = {"d": np.array([1.0]), "g": np.array([0.5]), "s": np.array([-0.3]), "b": np.array([0.0])}
    nfet = stress.Device("n", "sky130_fd_pr__nfet_01v8", dict(zip(stress.TERMINALS, "dgsb")))
    assert stress.terminal_voltages(nfet, levels.get)[("body", "source")][0] == pytest.approx(0.3)
    levels = {"d": np.array([2.1]), "g": np.array([0.0]), "s": np.array([1.0]), "b": np.array([1.8])}
    pfet = stress.Device("p", "sky130_fd_pr__pfet_01v8", dict(zip(stress.TERMINALS, "dgsb")))
    voltages = stress.terminal_voltages(pfet, levels.get)
    assert voltages[("body", "source")][0] == pytest.approx(0.3)
    assert voltages[("drain", "source")][0] == pytest.approx(1.1)
    assert voltages[("gate", "drain")][0] == pytest.approx(2.1)


def test_worst_in_either_order():
    first = stress.largest(columns(boost=[2.9, 2.7, 0.9]), block_devices())
    second = stress.largest(columns(boost=[2.7, 2.9, 0.9]), block_devices())
    assert first.volts == second.volts == pytest.approx(2.0)
    assert (first.time, second.time) == (0.0, 1e-9)


def test_extracted_names():
    # the flat extracted core joins the levels below the top instance with '_'
    assert stress.flat_name("v(xcore.xcmp.xpair.src)") == "v(xcore.xcmp_xpair_src)"
    assert stress.flat_name("v(xcore.xcmp_dp)") == "v(xcore.xcmp_dp)"
    assert stress.flat_name("v(xdut.mid)") == "v(xdut.mid)"
    assert stress.flat_name("v(vdda)") == "v(vdda)"


def test_missing_net_raises():
    table = columns()
    del table["v(xdut.mid)"]
    with pytest.raises(ValueError, match="xdut.mid"):
        stress.largest(table, block_devices())


def test_garbled_line_raises():
    with pytest.raises(ValueError, match="cannot read"):
        stress.read_netlists([CASES / "stress_garbled.sp"])


def test_unknown_model_raises():
    subcircuits = stress.read_netlists([CASES / "stress_unknown.sp"])
    with pytest.raises(ValueError, match="unknown model"):
        stress.devices(subcircuits, "stress_block", "xdut", ["v(a)", "v(b)", "v(boost)", "v(vdd)", "0"])


def test_missing_file_raises():
    with pytest.raises(FileNotFoundError):
        stress.read_netlists([CASES / "stress_absent.sp"])
