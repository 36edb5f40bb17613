"""Production test of the top five capacitors: offset centring, dithered test pairs and the halving recursion."""

import argparse
import functools
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import table

CAPACITORS = 5                 # C8 to C4, CAP_SEL 0 to 4
CENTRING_CONVERSIONS = 16
PAIRS = 16                     # pairs a capacitor
DITHER_SPAN_LSB = 4.0
WORD_BITS = 14
STEPS_PER_LSB = 16
ERROR_WORD = (-128, 127)       # signed 8-bit, 1/16 LSB
SEARCH_CODES = 32


class SaturatedError(ValueError):
    """Every pair of a capacitor ended its search at a limit with every repeat equal."""

    def __init__(self, cap_sels):
        self.cap_sels = sorted(cap_sels)
        names = ", ".join(f"C{8 - cap_sel}" for cap_sel in self.cap_sels)
        super().__init__(f"every test pair of {names} saturated the search: the test input is off centre")


@dataclass
class Plan:
    repeats: int               # repeat count of every conversion of the procedure
    pairs: list                # (CAP_SEL, differential input in LSB) of each pair


@dataclass
class Solution:
    repeats: int
    words: list                # ERR9 .. ERR5, 1/16 LSB
    errors_lsb: list           # the same before rounding
    pair_means_lsb: list       # N-side minus P-side result, averaged, C8 .. C4
    accepted: list             # pairs a capacitor
    rejected: list


def check_word(word):
    if isinstance(word, bool) or not isinstance(word, (int, np.integer)) or not 0 <= word < 1 << WORD_BITS:
        raise ValueError(f"{word!r} is not a {WORD_BITS}-bit output word")
    return int(word)


def signed_result(dout):
    """A test-mode DOUT in LSB: the top-plate difference after the swap, two's complement in 1/16 LSB."""
    word = check_word(dout)
    if word >= 1 << (WORD_BITS - 1):
        word -= 1 << WORD_BITS
    return word / STEPS_PER_LSB


def centring_offset(words):
    """The converter's offset in LSB, the mean output of the zero-input normal conversions."""
    words = [check_word(word) for word in words]
    if len(words) != CENTRING_CONVERSIONS:
        raise ValueError(f"centring takes {CENTRING_CONVERSIONS} conversions, got {len(words)}")
    return float(np.mean(words)) / STEPS_PER_LSB - 512.0


def dither(pairs=PAIRS, span=DITHER_SPAN_LSB):
    """Input steps shared by the pairs of every capacitor, evenly over `span` and centred on zero."""
    if pairs < 1:
        raise ValueError("a capacitor needs at least one pair")
    return [span * ((index + 0.5) / pairs - 0.5) for index in range(pairs)]


def plan(offset_lsb, pairs=PAIRS, repeats=table.REPEATS):
    """The pairs at a repeat count, the input centred on minus the offset."""
    if not math.isfinite(offset_lsb):
        raise ValueError(f"offset {offset_lsb} is not finite")
    return Plan(table.checked_repeats(repeats),
                [(cap_sel, -offset_lsb + step) for cap_sel in range(CAPACITORS) for step in dither(pairs)])


@functools.cache
def possible_results(repeats):
    """Every DOUT that a test conversion can give at a repeat count: 16 s - 248 - T(n), two's complement."""
    entries = table.controller_table(table.checked_repeats(repeats))
    return frozenset((16 * search - 248 - entry) % (1 << WORD_BITS) for search in range(SEARCH_CODES) for entry in entries)


def rounded_word(error_lsb):
    """An error in LSB as a signed 8-bit word, rounded half away from zero and clipped."""
    steps = math.copysign(math.floor(abs(error_lsb) * STEPS_PER_LSB + 0.5), error_lsb)
    return int(min(max(steps, ERROR_WORD[0]), ERROR_WORD[1]))


def share_errors(caps_p, caps_n):
    """True bit errors of C8 to C4 in LSB from the capacitors of each side (C0 to C8 and the dummy, in units).

    An error is the capacitor's deviation from its nominal share of its own side's array, summed over
    both sides. A scale common to every unit is gain, which test mode cannot see.
    """
    errors = []
    for caps in (caps_p, caps_n):
        caps = np.asarray(caps, dtype=float)
        if caps.shape != (10,) or not np.all(np.isfinite(caps)) or np.any(caps <= 0):
            raise ValueError("each side needs ten positive capacitors, C0 to C8 and the dummy")
        nominal = np.array([2.0 ** (index + 1) for index in range(9)] + [2.0])
        # two units make one LSB capacitor
        errors.append((caps - nominal * caps.sum() / nominal.sum()) / 2)
    total = errors[0] + errors[1]
    return [float(total[index]) for index in range(8, 3, -1)]


def halving(pair_means):
    """Bit errors from the pair readings, C8 first: a pair reads twice its own error plus the higher ones."""
    errors = []
    for reading in pair_means:
        errors.append((reading - sum(errors)) / 2)
    return errors


def solve(results, repeats=table.REPEATS):
    """Error words from test conversions (cap_sel, tph, dout, ovr) at a repeat count, taken in pairs in the order converted.

    A pair is a P-side test (TPH 0) followed by an N-side test (TPH 1) of the same capacitor. A pair
    with a saturated conversion is rejected. Pairs of CAP_SEL 5 to 7 measure the offset alone and are
    not used. A word that the count cannot give fails, so that a log taken at another count is not solved.
    """
    possible = possible_results(repeats)
    results = list(results)
    if len(results) % 2:
        raise ValueError(f"{len(results)} test conversions do not form pairs")
    differences = {cap_sel: [] for cap_sel in range(CAPACITORS)}
    rejected = [0] * CAPACITORS
    for index in range(0, len(results), 2):
        first, second = results[index], results[index + 1]
        if len(first) != 4 or len(second) != 4:
            raise ValueError(f"conversion {index}: expected (cap_sel, tph, dout, ovr)")
        if first[0] != second[0] or (first[1], second[1]) != (0, 1):
            raise ValueError(f"conversions {index} and {index + 1} are not a P-side and an N-side test of one capacitor")
        cap_sel = first[0]
        if cap_sel not in range(8):
            raise ValueError(f"conversion {index}: CAP_SEL {cap_sel!r}")
        for number, result in ((index, first), (index + 1, second)):
            if check_word(result[2]) not in possible:
                raise ValueError(f"conversion {number}: DOUT {result[2]} is not a test result at {repeats} repeats")
        if cap_sel >= CAPACITORS:
            continue
        positive, negative = signed_result(first[2]), signed_result(second[2])
        if first[3] or second[3]:
            rejected[cap_sel] += 1
            continue
        differences[cap_sel].append(negative - positive)

    missing = [cap_sel for cap_sel in range(CAPACITORS) if not differences[cap_sel] and not rejected[cap_sel]]
    if missing:
        raise ValueError(f"no test pair of {', '.join(f'C{8 - cap_sel}' for cap_sel in missing)}")
    saturated = [cap_sel for cap_sel in range(CAPACITORS) if not differences[cap_sel]]
    if saturated:
        raise SaturatedError(saturated)

    means = [float(np.mean(differences[cap_sel])) for cap_sel in range(CAPACITORS)]
    errors = halving(means)
    return Solution(
        repeats=repeats,
        words=[rounded_word(error) for error in errors],
        errors_lsb=errors,
        pair_means_lsb=means,
        accepted=[len(differences[cap_sel]) for cap_sel in range(CAPACITORS)],
        rejected=rejected,
    )


def read_log(path):
    """Repeat count, normal-mode words and test conversions of a tester log.

    The first line names the count, `repeats R`; then lines are `normal DOUT OVR` and
    `test CAP_SEL TPH DOUT OVR`. Blank lines and lines starting with # are skipped.
    """
    path = Path(path)
    repeats = None
    normal, tests = [], []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        try:
            values = [int(field) for field in fields[1:]]
        except ValueError:
            raise ValueError(f"{path}:{number}: unreadable number") from None
        if repeats is None:
            if fields[0] != "repeats" or len(values) != 1:
                raise ValueError(f"{path}:{number}: the log must first name its count, 'repeats R'")
            repeats = table.checked_repeats(values[0])
        elif fields[0] == "normal" and len(values) == 2 and values[1] in (0, 1):
            normal.append(values[0])
        elif fields[0] == "test" and len(values) == 4 and values[1] in (0, 1) and values[3] in (0, 1):
            tests.append(tuple(values))
        else:
            raise ValueError(f"{path}:{number}: not a tester line: {line.strip()}")
    if repeats is None:
        raise ValueError(f"{path} holds no conversion")
    return repeats, normal, tests


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", type=Path)
    parser.add_argument("--out", type=Path, required=True, help="file for ERR9 to ERR5")
    args = parser.parse_args(argv)
    repeats, normal, tests = read_log(args.log)
    print(f"repeats = {repeats}")
    if normal:
        print(f"offset_lsb = {centring_offset(normal):.4f}")
    try:
        solution = solve(tests, repeats)
    except SaturatedError as error:
        print(f"saturated: {error}", file=sys.stderr)
        return 2
    lines = [f"ERR{9 - index} = {word}" for index, word in enumerate(solution.words)]
    args.out.write_text("\n".join(lines) + "\n")
    for index, (word, accepted, rejected) in enumerate(zip(solution.words, solution.accepted, solution.rejected)):
        print(f"ERR{9 - index} = {word}    ({accepted} pairs, {rejected} rejected)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
