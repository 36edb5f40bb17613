import subprocess
from pathlib import Path

import pytest

from rumle import behaviour, table

ROOT = Path(__file__).parents[1]


def run_bench(tmp_path, vectors):
    program = tmp_path / "ctrl_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", ROOT / "rtl", "-o", program, ROOT / "tests/cases/ctrl_tb.sv", ROOT / "rtl/rumle_ctrl.sv"],
                   check=True)
    done = subprocess.run(["vvp", "-n", program, f"+vectors={vectors}"], capture_output=True, text=True, timeout=300)
    return done.returncode, [line.split() for line in done.stdout.splitlines() if line.startswith(("forced", "analog"))], done.stdout


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    code, lines, text = run_bench(tmp_path_factory.mktemp("ctrl"), ROOT / "tests/cases/ctrl_vectors.txt")
    assert code == 0, text
    return lines


def test_every_vector_ran(results):
    vectors = [line for line in (ROOT / "tests/cases/ctrl_vectors.txt").read_text().splitlines() if line.strip()]
    assert len(results) == len(vectors)


def test_output_sum_and_overflow(results):
    entries = table.table(table.SIGMA_COMPARATOR_LSB / table.ALPHA, table.BOUND_LSB)
    forced = [list(map(int, line[1:])) for line in results if line[0] == "forced"]
    assert forced
    for code, ones, *rest in forced:
        errors, dout, ovr = rest[:5], rest[5], rest[6]
        assert (dout, bool(ovr)) == behaviour.output_word(code, ones, errors, entries), (code, ones, errors)


def test_twelve_ones_raise_the_output(results):
    # the residue is DAC minus input: more ones than half means the input is above the DAC level
    by_count = {int(line[2]): int(line[8]) for line in results if line[0] == "forced" and line[1] == "300"}
    assert by_count[12] > by_count[8] > by_count[4]
    assert by_count[8] == 16 * 300 + 8


def test_noise_free_conversion_tracks_the_input(results):
    analog = [(float(line[1]), int(line[2]), int(line[3])) for line in results if line[0] == "analog"]
    inside = [(vin, dout) for vin, dout, ovr in analog if abs(vin) < 500]
    assert len(inside) >= 6
    for vin, dout in inside:
        assert dout / 16 - 512 == pytest.approx(vin, abs=0.85)
    assert all(ovr for vin, dout, ovr in analog if abs(vin) > 511)


def test_garbled_vectors_fail(tmp_path):
    bad = tmp_path / "bad.txt"
    bad.write_text("1 300 x\n")
    code, _, _ = run_bench(tmp_path, bad)
    assert code != 0


def test_missing_vectors_fail(tmp_path):
    code, _, _ = run_bench(tmp_path, tmp_path / "absent.txt")
    assert code != 0
