from pathlib import Path

import numpy as np
import pytest

from rumle import comparator, stress
from rumle.waves import read_table

CASES = Path(__file__).parent / "cases"


DECK = (CASES / "comparator_stress_run.sp").read_text()


def bench_folder(folder, nets="comparator_stress_nets.txt", rows=None):
    # both cores of the stand-in deck read the same voltages, each under its own names
    text = (CASES / nets).read_text()
    if rows is not None:
        lines = text.splitlines()
        text = "\n".join([lines[0]] + [lines[1 + row] for row in rows]) + "\n"
    for core, name in comparator.NET_FILES.items():
        (folder / name).write_text(text.replace("xcorep.", f"{core}."))
    return folder


def comparator_devices():
    return [device for device in stress.instance_devices(DECK, "xcorep") if device.path.startswith("xcorep.xcmp.")]


def test_quiet_reset_reads_the_supply(tmp_path):
    assert comparator.comparator_stress(bench_folder(tmp_path, rows=[0, 0]), DECK).volts == pytest.approx(1.8)


def test_overshoot_of_an_integrating_node(tmp_path):
    # DP at 2.05 V over a grounded pair source
    peak = comparator.comparator_stress(bench_folder(tmp_path, rows=[0, 1]), DECK)
    assert peak.volts == pytest.approx(2.05)
    assert peak.device == "xcorep.xcmp.xpair.xinp"


def test_buffer_node_below_ground(tmp_path):
    # BN 0.3 V below VSSA puts 2.1 V across the buffer PMOS, the largest of the file
    peak = comparator.comparator_stress(bench_folder(tmp_path), DECK)
    assert peak.volts == pytest.approx(2.1)
    assert peak.time == pytest.approx(2e-9)
    assert peak.device in ("xcorep.xcmp.xbnp1", "xcorep.xcmp.xbnp2")


def test_extracted_core_names(tmp_path):
    # on the extracted core the probes read v(xcorep.xcmp_dp) and so on
    folder = bench_folder(tmp_path)
    for name in comparator.NET_FILES.values():
        lines = (folder / name).read_text().splitlines()
        header = " ".join(stress.flat_name(word) for word in lines[0].split())
        (folder / name).write_text("\n".join([header] + lines[1:]) + "\n")
    assert "v(xcorep.xcmp_xpair_src)" in (folder / "comparator_nets.txt").read_text()
    assert comparator.comparator_stress(folder, DECK).volts == pytest.approx(2.1)


def test_nets_that_share_no_device(tmp_path):
    # GN at 1.9 V and TAIL at -0.2 V are 2.1 V apart but meet at no device
    assert comparator.comparator_stress(bench_folder(tmp_path, rows=[0, 3]), DECK).volts == pytest.approx(1.9)


def test_switches_are_left_out():
    paths = {device.path for device in comparator_devices()}
    assert "xcorep.xcmp.xpair.xinn" in paths and "xcorep.xcmp.xweak" in paths
    assert not any(".xswp." in path or ".xswn." in path for path in paths)


def test_every_comparator_net_is_in_the_case():
    columns = read_table(CASES / "comparator_stress_nets.txt")
    needed = {name for device in comparator_devices() for name in device.vectors.values() if name != stress.GROUND}
    assert needed <= set(columns)


def test_missing_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        comparator.comparator_stress(tmp_path, DECK)


def test_garbled_file_raises(tmp_path):
    with pytest.raises(ValueError):
        comparator.comparator_stress(bench_folder(tmp_path, "comparator_stress_garbled.txt"), DECK)


def test_missing_net_raises(tmp_path):
    with pytest.raises(ValueError, match="xcmp.dn"):
        comparator.comparator_stress(bench_folder(tmp_path, "comparator_stress_short.txt"), DECK)
