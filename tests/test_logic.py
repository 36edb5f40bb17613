import subprocess
from pathlib import Path

import pytest

from rumle import logic, table

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"


def test_failures_read_from_the_summary_line():
    assert logic.read_log(CASES / "logic_bench_three.log", logic.BENCH_LINE) == (5238, 3)


def test_unknown_bits_read_from_the_reset_line():
    assert logic.read_log(CASES / "logic_reset_gates.log", logic.RESET_LINE) == (895, 59)


def test_garbled_line_fails():
    with pytest.raises(logic.BenchError, match="cannot read"):
        logic.read_log(CASES / "logic_bench_garbled.log", logic.BENCH_LINE)


def test_missing_line_fails():
    # a bench that stopped short prints no summary
    with pytest.raises(logic.BenchError, match="0 'logic_bench' lines"):
        logic.read_log(CASES / "logic_bench_short.log", logic.BENCH_LINE)


def test_line_of_the_other_run_fails():
    with pytest.raises(logic.BenchError):
        logic.read_log(CASES / "logic_reset_gates.log", logic.BENCH_LINE)


def test_missing_file_fails(tmp_path):
    with pytest.raises(logic.BenchError, match="missing"):
        logic.read_log(tmp_path / "logic_bench.log", logic.BENCH_LINE)


def test_nothing_checked_fails():
    with pytest.raises(logic.BenchError, match="nothing checked"):
        logic.read_summary("logic_bench checks=0 failures=0\n", logic.BENCH_LINE)


def test_two_summary_lines_fail():
    with pytest.raises(logic.BenchError, match="2 'reset_test' lines"):
        logic.read_summary("reset_test samples=9 unknowns=0\nreset_test samples=9 unknowns=0\n", logic.RESET_LINE)


def test_figures_printed(monkeypatch, tmp_path, capsys):
    # failures and unknown bits of the RTL and the netlist add up
    checks = {"rtl": (5238, 3), "gates": (5238, 7)}
    monkeypatch.setattr(logic, "logic", lambda root, folder, netlist: (checks, {"rtl": 2, "gates": 59}))
    assert logic.main(["--out", str(tmp_path)]) == 0
    figures = [line for line in capsys.readouterr().out.splitlines() if "=" in line]
    assert figures == ["failures = 10", "reset_unknowns = 61"]


def test_missing_netlist_prints_no_figure(tmp_path, capsys):
    assert logic.main(["--out", str(tmp_path), "--netlist", "build/absent/rumle_ctrl.v"]) == 1
    captured = capsys.readouterr()
    assert "=" not in captured.out
    assert "build/absent/rumle_ctrl.v" in captured.err


def test_wrong_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(logic.BenchError, match="kit cell models missing"):
        logic.kit_models()
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(logic.BenchError, match="PDK_ROOT"):
        logic.kit_models()


def test_failed_run_fails(tmp_path):
    with pytest.raises(logic.BenchError, match="exited with 1"):
        logic.run(["false"], tmp_path / "false.log", tmp_path)


def test_missing_run_folder_fails(tmp_path, capsys):
    assert logic.main(["--out", str(tmp_path / "absent")]) == 1
    assert capsys.readouterr().out == ""


# TABLES

def test_table_lines_hold_every_setting():
    lines = logic.table_lines(table.controller_tables()).splitlines()
    assert [line.split()[:2] for line in lines] == [["0", "16"], ["1", "0"], ["2", "8"], ["3", "48"]]
    assert lines[1] == "1 0 0"
    assert [len(line.split()) for line in lines] == [19, 3, 11, 51]


def test_table_lines_in_setting_order():
    tables = {3: [1] * 49, 0: [2] * 17, 2: [3] * 9, 1: [0]}
    assert [line.split()[0] for line in logic.table_lines(tables).splitlines()] == ["0", "1", "2", "3"]


def test_table_of_the_wrong_length_fails():
    tables = table.controller_tables()
    tables[2] = tables[0]
    with pytest.raises(logic.BenchError, match="REP 2 has 17 table entries"):
        logic.table_lines(tables)


def test_missing_setting_fails():
    tables = table.controller_tables()
    del tables[3]
    with pytest.raises(logic.BenchError, match="tables for REP"):
        logic.table_lines(tables)


@pytest.fixture(scope="module")
def bench_program(tmp_path_factory):
    folder = tmp_path_factory.mktemp("logic_bench")
    program = folder / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", ROOT / "rtl", "-o", program, *[ROOT / name for name in logic.BENCH + logic.RTL]],
                   check=True)
    return program


@pytest.mark.parametrize("text, message", [
    ("0 16 13 8 6\n", "holds 3 entries for REP 0"),
    ("1 0 0\n", "line 1 does not start with REP 0"),
    ("0 16" + " 0" * 17 + "\n1 0 0\n2 8" + " 0" * 9 + "\n3 48" + " 0" * 49 + "\n7\n", "more than 4 tables"),
])
def test_bench_refuses_a_garbled_table(bench_program, tmp_path, text, message):
    tables = tmp_path / "tables.txt"
    tables.write_text(text)
    done = subprocess.run(["vvp", "-n", bench_program, f"+tables={tables}"], capture_output=True, text=True, timeout=60)
    assert "logic_bench checks" not in done.stdout
    assert message in done.stdout + done.stderr


def test_bench_without_tables_stops(bench_program):
    done = subprocess.run(["vvp", "-n", bench_program], capture_output=True, text=True, timeout=60)
    assert "logic_bench checks" not in done.stdout
    assert "usage" in done.stdout + done.stderr
