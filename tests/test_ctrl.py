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
    return done.returncode, [line.split() for line in done.stdout.splitlines() if line.startswith(("forced", "analog", "test"))], done.stdout


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    code, lines, text = run_bench(tmp_path_factory.mktemp("ctrl"), ROOT / "tests/cases/ctrl_vectors.txt")
    assert code == 0, text
    return lines


def test_every_vector_ran(results):
    vectors = [line.split() for line in (ROOT / "tests/cases/ctrl_vectors.txt").read_text().splitlines() if line.strip()]
    assert len(results) == sum(2 if vector[0] == "2" else 1 for vector in vectors)


@pytest.fixture(scope="module")
def forced(results):
    """(REP, code, ones, error words, DOUT, OVR) of every forced conversion."""
    lines = [list(map(int, line[1:])) for line in results if line[0] == "forced"]
    return [(setting, code, ones, rest[:5], rest[5], rest[6]) for setting, code, ones, *rest in lines]


def test_every_setting_forced(forced):
    assert {setting for setting, *_ in forced} == set(table.REPEAT_COUNTS)


def test_output_sum_and_overflow(forced):
    # each REP setting reads its own table
    tables = table.controller_tables()
    for setting, code, ones, errors, dout, ovr in forced:
        expected = behaviour.output_word(code, ones, errors, tables[setting])
        assert (dout, bool(ovr)) == expected, (setting, code, ones, errors)


def test_no_repeats_adds_only_the_error_words(forced):
    # with no repeats the estimate is zero: 681 has bits 9, 7 and 5 set
    words = {code: (dout, ovr) for setting, code, ones, errors, dout, ovr in forced if setting == 1}
    assert words[300] == (16 * 300 + 8, 0)
    assert words[681] == (16 * 681 + 8 + 16 + 8 + 4, 0)
    assert words[1] == (24, 0)
    assert words[1023][1] == 1


def test_twelve_ones_raise_the_output(forced):
    # the residue is DAC minus input: more ones than half means the input is above the DAC level
    by_count = {ones: dout for setting, code, ones, errors, dout, ovr in forced if setting == 0 and code == 300}
    assert by_count[12] > by_count[9] > by_count[8] > by_count[4]
    assert by_count[8] == 16 * 300 + 8


def test_counts_of_the_other_settings_move_the_output(forced):
    # half of the repeats is the middle of each table; 8 and 48 repeats reach the same bound
    by_count = {(setting, ones): dout for setting, code, ones, errors, dout, ovr in forced if code == 300}
    assert by_count[(2, 4)] == by_count[(0, 8)] == 16 * 300 + 8
    assert by_count[(3, 24)] == 16 * 300 + 8
    assert by_count[(2, 8)] > by_count[(2, 4)] > by_count[(2, 0)]
    assert by_count[(3, 47)] > by_count[(3, 24)] > by_count[(3, 0)]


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


def test_unknown_setting_fails(tmp_path):
    bad = tmp_path / "bad.txt"
    bad.write_text("1 4 300 8 0 0 0 0 0\n")
    code, _, _ = run_bench(tmp_path, bad)
    assert code != 0


def test_missing_vectors_fail(tmp_path):
    code, _, _ = run_bench(tmp_path, tmp_path / "absent.txt")
    assert code != 0


# TEST MODE

UNITS = [2 ** index for index in range(9)] + [1]      # half weights of C0 to C8 and the dummy


def swap_charge(cap_sel, error_units):
    """Top-plate difference in LSB that the swap of a P-side and an N-side test leaves, with the
    planted error on each half of C8 of the P side."""
    if cap_sel > 4:
        return 0.0, 0.0
    k = 8 - cap_sel
    halves_p = UNITS[:]
    halves_p[8] += error_units
    lower_p = 2 * (sum(halves_p[:k]) + halves_p[9])
    lower_n = 2 * (sum(UNITS[:k]) + UNITS[9])
    total_p, total_n = 2 * sum(halves_p), 2 * sum(UNITS)
    return 512 * (lower_p - 2 * halves_p[k]) / total_p, -512 * (lower_n - 2 * UNITS[k]) / total_n


def search_scale(line):
    # An N-side test searches on the P side, whose steps shrink with its planted error.
    error_units = int(line[3])
    return 1024 / (1024 + 2 * error_units) if line[4] == "1" else 1.0


def moved(line):
    return (int(line[7]) - 15.5) * search_scale(line) + float(line[9])


def signed(word):
    return word - (1 << 14) if word >= 1 << 13 else word


@pytest.fixture(scope="module")
def pairs(results):
    tests = [line for line in results if line[0] == "test"]
    assert len(tests) % 2 == 0
    return [(tests[index], tests[index + 1]) for index in range(0, len(tests), 2)]


def test_pairs_alternate_sides(pairs):
    assert len(pairs) == 9
    assert all(first[4] == "0" and second[4] == "1" for first, second in pairs)


def test_word_is_search_level_minus_estimate(pairs):
    entries = table.controller_table()
    for pair in pairs:
        for line in pair:
            dout, search, ones = int(line[5]), int(line[7]), int(line[8])
            assert signed(dout) == 16 * search - 248 - entries[ones], line


def test_search_follows_the_swapped_charge(pairs):
    # the search level plus what is left on the top plates is the input plus the test charge
    for first, second in pairs:
        cap_sel, vin, error_units = int(first[1]), float(first[2]), int(first[3])
        if abs(vin) > 16:
            continue
        charge_p, charge_n = swap_charge(cap_sel, error_units)
        for line, charge in ((first, charge_p), (second, charge_n)):
            assert abs(float(line[9])) <= 0.5 + 1e-6, line
            assert moved(line) == pytest.approx(vin + charge, abs=1e-4), line
            assert line[6] == "0"


def test_pair_reads_twice_the_error_word(pairs):
    # +2 units on each half of C8 of the P side is +1 LSB on ERR9 (R21), read as 2 LSB by the C8 pair
    # and cancelled in the C7 pair by C7's own share
    readings = {}
    for first, second in pairs:
        key = (int(first[1]), float(first[2]), int(first[3]))
        readings[key] = moved(second) - moved(first)
    assert readings[(0, -0.4, 2)] == pytest.approx(2 * 1024 / 1028, abs=1e-4)
    assert readings[(0, 5.2, -3)] == pytest.approx(-3 * 1024 / 1018, abs=1e-4)
    assert readings[(1, 0.3, 2)] == pytest.approx(0.0, abs=1e-4)
    assert readings[(0, 0.3, 0)] == pytest.approx(0.0, abs=1e-4)
    assert readings[(5, 2.6, 0)] == pytest.approx(0.0, abs=1e-4)


def test_saturated_search_is_flagged(pairs):
    for first, second in pairs:
        vin = float(first[2])
        expected = "1" if abs(vin) > 16 else "0"
        assert first[6] == expected and second[6] == expected, (first, second)


def test_normal_mode_after_test_mode(results):
    last = results[-1]
    assert last[0] == "analog" and float(last[1]) == -255.7
    assert int(last[2]) / 16 - 512 == pytest.approx(-255.7, abs=0.85)
