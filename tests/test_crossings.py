import shutil
from pathlib import Path

import pytest

from rumle import crossings

CASES = Path(__file__).parent / "cases"


def place(folder, case, corner, bench="powercell"):
    shutil.copy(CASES / case, folder / f"{corner}.{bench}.log")


def test_table_holds_the_logged_figures(tmp_path):
    place(tmp_path, "crossings_powercell.log", "ff_cold")
    out = tmp_path / "table.md"
    assert crossings.main([str(tmp_path), "--corners", "ff_cold", "--benches", "powercell", "--out", str(out)]) == 0
    text = out.read_text()
    assert "| Crossing | reset_delay_ns | rail_ns | rail_margin_ns |" in text
    assert "| ff_cold | 341 | 41.99 | 299 |" in text


def test_missing_figure_fails(tmp_path, capsys):
    place(tmp_path, "crossings_short.log", "ss_hot")
    out = tmp_path / "table.md"
    assert crossings.main([str(tmp_path), "--corners", "ss_hot", "--benches", "powercell", "--out", str(out)]) == 1
    assert "powercell.rail_ns at ss_hot" in capsys.readouterr().err
    assert "| ss_hot | 797.9 | missing | 729.2 |" in out.read_text()


def test_garbled_value_fails(tmp_path):
    place(tmp_path, "crossings_garbled.log", "ss_hot")
    found, missing = crossings.gather(tmp_path, ["ss_hot"], ["powercell"])
    assert missing == ["powercell.reset_delay_ns at ss_hot reads '797.89 ns'"]
    with pytest.raises(ValueError, match="cannot read"):
        crossings.read_figures("powercell ss_hot: rail_ns 68.7", "powercell", "ss_hot")


def test_repeated_figure_is_kept_as_text():
    figures = crossings.read_figures("comparator ff_cold: vt_k=0.00056..0.129, noise_lsb=0.381", "comparator",
                                     "ff_cold")
    assert figures == {"vt_k": "0.00056..0.129", "noise_lsb": 0.381}


def test_log_of_another_crossing_fails(tmp_path):
    # the ff_cold log filed under ss_hot
    place(tmp_path, "crossings_powercell.log", "ss_hot")
    found, missing = crossings.gather(tmp_path, ["ss_hot"], ["powercell"])
    assert not found
    assert missing == ["powercell at ss_hot: 0 figure lines in the log"]


def test_missing_log_and_unknown_bench_fail(tmp_path):
    _, missing = crossings.gather(tmp_path, ["ff_cold"], ["sampler"])
    assert missing == ["ff_cold.sampler.log (no log)"]
    with pytest.raises(ValueError):
        crossings.gather(tmp_path, ["ff_cold"], ["sine"])


def test_comparator_alone_at_its_own_crossings(tmp_path):
    shutil.copy(CASES / "crossings_powercell.log", tmp_path / "ff_cold.powercell.log")
    (tmp_path / "ff_cold.comparator.log").write_text(
        "comparator ff_cold: t_resolve_ns=5.2, energy_fj=493, stress_v=2.0, noise_lsb=0.316, trip_mv=0.06\n")
    (tmp_path / "tt_low_hot.comparator.log").write_text(
        "comparator tt_low_hot: t_resolve_ns=7.9, energy_fj=520, stress_v=1.9, noise_lsb=0.544, trip_mv=0.12\n")
    out = tmp_path / "table.md"
    arguments = [str(tmp_path), "--corners", "ff_cold", "--benches", "comparator", "powercell", "--out", str(out)]
    assert crossings.main(arguments + ["--comparator-corners", "tt_low_hot"]) == 0
    comparator_part, powercell_part = out.read_text().split("## powercell")
    assert "| tt_low_hot | 0.544 | 0.12 | 7.9 | 520 | 1.9 |" in comparator_part
    assert "| ff_cold | 0.316 | 0.06 | 5.2 | 493 | 2 |" in comparator_part
    assert "tt_low_hot" not in powercell_part
    # a comparator crossing without its log fails
    assert crossings.main(arguments + ["--comparator-corners", "tt_low_hot", "ss_high_cold"]) == 1
