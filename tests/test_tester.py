import numpy as np
import pytest

from rumle import table, tester

ROOT = __import__("pathlib").Path(__file__).parents[1]
NOMINAL = [2.0 ** (index + 1) for index in range(9)] + [2.0]    # C0 to C8 and the dummy, units


TABLES = {repeats: table.controller_table(repeats) for repeats in table.REPEAT_COUNTS.values()}


def ideal_test(caps_p, caps_n, cap_sel, vin, side, repeats=16):
    """Noise-free test conversion of one side, as DOUT and OVR: the top-plate difference after the swap
    read as the search level plus the table entry nearest its residue."""
    k = 8 - cap_sel
    caps = np.asarray(caps_p if side == 0 else caps_n, dtype=float)
    swing = 512 * (caps[:k].sum() + caps[9] - caps[k]) / caps.sum()
    value = vin + (swing if side == 0 else -swing)
    search = int(min(max(np.floor(value + 16), 0), 31))
    entries = TABLES[repeats]
    residue = 16 * (search - 15.5 - value)
    ones = min(range(repeats + 1), key=lambda count: abs(entries[count] - residue))
    word = (16 * search - 248 - entries[ones]) % (1 << 14)
    return (cap_sel, side, word, int((search, ones) in ((0, 0), (31, repeats))))


def pair_results(caps_p, caps_n, vin_lsb=0.4, cap_sels=range(5), pairs=4, repeats=16):
    results = []
    for cap_sel in cap_sels:
        for step in tester.dither(pairs):
            results += [ideal_test(caps_p, caps_n, cap_sel, vin_lsb + step, side, repeats) for side in (0, 1)]
    return results


def test_signed_result():
    assert tester.signed_result(32) == 2.0
    assert tester.signed_result(16383) == -1 / 16
    assert tester.signed_result(8191) == 511.9375
    with pytest.raises(ValueError):
        tester.signed_result(16384)
    with pytest.raises(ValueError):
        tester.signed_result(3.0)


def test_c8_pair_of_two_lsb_is_plus_sixteen():
    # R2: the N-side test minus the P-side test, so a cap above its share gives a positive word
    results = [(0, 0, 0, 0), (0, 1, 32, 0)] + [(cap_sel, side, 0, 0) for cap_sel in range(1, 5) for side in (0, 1)]
    solution = tester.solve(results)
    assert solution.words == [16, -8, -4, -2, -1]
    assert solution.errors_lsb[0] == pytest.approx(1.0)


def test_swapped_sides_give_the_opposite_sign():
    results = [(0, 0, 32, 0), (0, 1, 0, 0)] + [(cap_sel, side, 0, 0) for cap_sel in range(1, 5) for side in (0, 1)]
    assert tester.solve(results).words[0] == -16


def test_share_errors():
    larger_p = list(NOMINAL)
    larger_p[8] += 2
    # C8 at 514 of 1026 units against a share of 513, one unit or half an LSB
    assert tester.share_errors(larger_p, NOMINAL)[0] == pytest.approx(0.5)
    assert tester.share_errors(NOMINAL, larger_p)[0] == pytest.approx(0.5)
    smaller_n = list(NOMINAL)
    smaller_n[8] -= 2
    # 510 of 1022 units against a share of 511 on the N side cancels it
    assert tester.share_errors(larger_p, smaller_n)[0] == pytest.approx(0.0, abs=1e-12)
    with pytest.raises(ValueError):
        tester.share_errors(NOMINAL[:9], NOMINAL)


def test_common_scale_gives_zero_words():
    # R21: one percent more on every unit is gain, which test mode cannot see
    scaled = [1.01 * cap for cap in NOMINAL]
    assert tester.share_errors(scaled, scaled) == pytest.approx([0.0] * 5, abs=1e-12)
    assert tester.solve(pair_results(scaled, scaled)).words == [0] * 5


@pytest.mark.parametrize("order", [1, -1])
def test_planted_errors_of_both_signs(order):
    caps_p, caps_n = list(NOMINAL), list(NOMINAL)
    caps_p[8] += 3
    caps_n[6] -= 2
    caps_p[4] += 1.5
    caps_n[7] += 1
    expected = [tester.rounded_word(error) for error in tester.share_errors(caps_p, caps_n)]
    assert expected[0] > 0 and expected[2] < 0
    results = pair_results(caps_p, caps_n)
    pairs = [results[index:index + 2] for index in range(0, len(results), 2)]
    solution = tester.solve([result for pair in pairs[::order] for result in pair])
    assert all(abs(word - want) <= 1 for word, want in zip(solution.words, expected)), (solution.words, expected)
    assert solution.accepted == [4] * 5 and solution.rejected == [0] * 5


def test_saturated_pair_is_rejected_not_averaged():
    results = pair_results(NOMINAL, NOMINAL)
    # the search at either end with every repeat agreeing
    results[0:2] = [(0, 0, 16123, 1), (0, 1, 261, 1)]
    solution = tester.solve(results)
    assert solution.rejected[0] == 1 and solution.accepted[0] == 3
    assert solution.words == [0] * 5


def test_off_centre_input_is_reported():
    # R10: a steady 21 LSB input saturates every test of every pair
    with pytest.raises(tester.SaturatedError) as caught:
        tester.solve(pair_results(NOMINAL, NOMINAL, vin_lsb=21.0))
    assert caught.value.cap_sels == [0, 1, 2, 3, 4]


def test_pairs_out_of_order_fail():
    results = pair_results(NOMINAL, NOMINAL)
    results[0], results[1] = results[1], results[0]
    with pytest.raises(ValueError):
        tester.solve(results)
    with pytest.raises(ValueError):
        tester.solve(pair_results(NOMINAL, NOMINAL, cap_sels=range(4)))


def test_centring_and_plan():
    offset = tester.centring_offset([8172] * 16)
    assert offset == pytest.approx(-1.25)
    steps = tester.plan(offset)
    entries = steps.pairs
    assert steps.repeats == 16 and tester.plan(offset, repeats=48).repeats == 48
    assert len(entries) == 5 * tester.PAIRS
    for cap_sel in range(5):
        inputs = [value for select, value in entries if select == cap_sel]
        assert np.mean(inputs) == pytest.approx(1.25)
        assert max(inputs) - min(inputs) == pytest.approx(4.0 * 15 / 16)
    with pytest.raises(ValueError):
        tester.centring_offset([8172] * 15)
    with pytest.raises(ValueError):
        tester.plan(float("nan"))
    for repeats in (4, 17, True):
        with pytest.raises(ValueError):
            tester.plan(offset, repeats=repeats)


# REPEAT COUNTS

def test_words_each_count_can_give():
    # without repeats T is 0, so every result is a whole search level, 16 s - 248
    assert tester.possible_results(0) == {(16 * search - 248) % (1 << 14) for search in range(32)}
    for repeats in (8, 16, 48):
        entries = TABLES[repeats]
        assert (16 * 20 - 248 - entries[1]) % (1 << 14) in tester.possible_results(repeats)
    # 15 mod 16 needs T = -7 or 9, which only the 48-repeat table holds
    assert 16383 in tester.possible_results(48) and 16383 not in tester.possible_results(16)


@pytest.mark.parametrize("repeats", [0, 8, 48])
def test_solves_at_every_count(repeats):
    caps_p, caps_n = list(NOMINAL), list(NOMINAL)
    caps_p[8] += 3
    caps_n[6] -= 2
    expected = [tester.rounded_word(error) for error in tester.share_errors(caps_p, caps_n)]
    # without repeats each test is a whole level, so a finer dither averages it
    pairs = 64 if repeats == 0 else 8
    solution = tester.solve(pair_results(caps_p, caps_n, pairs=pairs, repeats=repeats), repeats)
    assert solution.repeats == repeats
    assert all(abs(word - want) <= 1 for word, want in zip(solution.words, expected)), (solution.words, expected)


def test_results_of_another_count_fail():
    # a 16-repeat log read as one without repeats, and a 48-repeat word read at sixteen
    with pytest.raises(ValueError, match="not a test result at 0 repeats"):
        tester.solve(pair_results(NOMINAL, NOMINAL), 0)
    results = pair_results(NOMINAL, NOMINAL)
    results[0] = (0, 0, 16383, 0)
    with pytest.raises(ValueError, match="at 16 repeats"):
        tester.solve(results)
    assert tester.solve(pair_results(NOMINAL, NOMINAL, repeats=48), 48).words == [0] * 5
    with pytest.raises(ValueError):
        tester.solve(pair_results(NOMINAL, NOMINAL), 12)


# LOG

def test_log_and_command_line(tmp_path, capsys):
    repeats, normal, tests = tester.read_log(ROOT / "tests/cases/tester_log.txt")
    assert repeats == 16 and len(normal) == 16 and len(tests) == 10
    words = tmp_path / "words.txt"
    assert tester.main([str(ROOT / "tests/cases/tester_log.txt"), "--out", str(words)]) == 0
    assert words.read_text().splitlines()[0] == "ERR9 = 16"
    out = capsys.readouterr().out
    assert "repeats = 16" in out and "offset_lsb = -1.2500" in out


def test_log_without_repeats(tmp_path, capsys):
    # C7's pair reads -2 LSB: C7 is 1 LSB under its share, and the lower caps take it back by halves
    words = tmp_path / "words.txt"
    assert tester.main([str(ROOT / "tests/cases/tester_log_none.txt"), "--out", str(words)]) == 0
    assert words.read_text().splitlines() == ["ERR9 = 0", "ERR8 = -16", "ERR7 = 8", "ERR6 = 4", "ERR5 = 2"]
    out = capsys.readouterr().out
    assert "repeats = 0" in out and "offset_lsb = -1.5000" in out


@pytest.mark.parametrize("name", ["tester_garbled.txt", "tester_no_count.txt"])
def test_garbled_or_uncounted_log_fails(name):
    with pytest.raises(ValueError):
        tester.read_log(ROOT / "tests/cases" / name)


def test_log_of_another_count_fails(tmp_path):
    with pytest.raises(ValueError, match="at 0 repeats"):
        tester.main([str(ROOT / "tests/cases/tester_wrong_count.txt"), "--out", str(tmp_path / "words.txt")])
    assert not (tmp_path / "words.txt").exists()


def test_missing_or_empty_log_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        tester.read_log(tmp_path / "absent.txt")
    (tmp_path / "empty.txt").write_text("# nothing converted\n")
    with pytest.raises(ValueError):
        tester.read_log(tmp_path / "empty.txt")
