"""Command bench agree: the converter's transistors against the model without noise, compared as code plus residue."""

import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import CLOCK_PERIOD, LSB, behaviour, decks, model, table, waves

DECK = "bench/agree.sp"
RESET_DECK = "bench/agree_reset.sp"
CONTROLLER = "bench/rumle_controller.inc"
WAVES_FILE = "agree_waves.txt"

TARGETS = (-460.0, -255.0, -0.5, 0.5, 255.0, 460.0)
TEST_TARGET = 0.5
MARGIN_LSB = 0.2

# (TEST_EN, CAP_SEL) of each conversion, in the deck's order
SEQUENCE = [(0, 0)] * 6 + [(1, 0)] * 2 + [(1, 4)] * 2

RELEASE_CYCLES = 6.4         # first release
FIRST_DECISION = 6
FIRST_SEARCH = 11
FIRST_REPEAT = 16
CYCLES = 32
WORD_MASK = (1 << 14) - 1

# Levels are read this long before a clock edge, where the 5 ns grid holds only settled points.
READ_BEFORE = 10e-9
STILL_V = 1e-6

SIGNALS = ["v(srcp)", "v(srcn)", "v(xadc.topp)", "v(xadc.topn)", "v(q)", "v(sample)", "v(clk)", "v(drdy)",
           "v(ovr)", "v(tph)"] + [f"v(dout{bit})" for bit in range(13, -1, -1)]

SimulationError = decks.SimulationError


# INPUTS

def level_distance(input_lsb, gain):
    """Distance of the final residue from the nearest decision level, in code LSB: every level lies on a whole code."""
    code = input_lsb * gain
    return abs(code - round(code))


def choose_input(target, gain, margin=MARGIN_LSB):
    """The input near target, to 0.01 LSB, whose final residue lies midway between two decision levels."""
    chosen = round((math.floor(target * gain) + 0.5) / gain, 2)
    if level_distance(chosen, gain) < margin:
        raise ValueError(f"no input near {target} LSB keeps {margin} LSB from a decision level at gain {gain}")
    return chosen


def choose_inputs(gain, targets=TARGETS, margin=MARGIN_LSB):
    if not (math.isfinite(gain) and 0.5 < gain < 2):
        raise ValueError(f"gain {gain} is not a converter's")
    return [choose_input(target, gain, margin) for target in targets]


# CONVERSIONS

@dataclass(frozen=True)
class Conversion:
    test_en: int
    cap_sel: int
    tph: int
    code: int            # 10-bit code, or the 5-bit search code in test mode
    ones: int
    input_lsb: float
    first: float         # residue at the first repeat, code LSB, positive where the P side is higher
    last: float          # the same at the last repeat

    @property
    def value(self):
        """Code plus residue: the input in code LSB, or in test mode the level after the swap."""
        return self.code - (15.5 if self.test_en else 511.5) + self.first


def excess(residue):
    """How far a residue lies beyond 0.5 LSB, which only a wrong decision leaves."""
    return max(0.0, abs(residue) - 0.5)


def conversion_difference(transistor, model):
    return abs(transistor.value - model.value) + excess(transistor.first)


def pair_difference(transistor, model):
    """transistor and model are each (P-side test, N-side test); a pair reads N minus P."""
    (tp, tn), (mp, mn) = transistor, model
    return abs((tn.value - tp.value) - (mn.value - mp.value)) + excess(tp.first) + excess(tn.first)


@dataclass
class Agreement:
    conversions: list    # (transistor, model, difference) of each normal conversion
    pairs: list          # ((P, N) transistor, (P, N) model, difference) of each test pair

    @property
    def max_diff(self):
        return max(difference for *_, difference in self.conversions)

    @property
    def test_diff(self):
        return max(difference for *_, difference in self.pairs)

    @property
    def drift(self):
        return max((transistor.last - transistor.first for transistor, *_ in self.conversions), key=abs)


def compare(transistor, model, input_tolerance=0.01):
    if len(transistor) != len(model):
        raise ValueError(f"{len(transistor)} transistor conversions against {len(model)} of the model")
    if not transistor:
        raise ValueError("no conversions to compare")
    conversions, tests = [], []
    for number, (one, other) in enumerate(zip(transistor, model)):
        if (one.test_en, one.cap_sel) != (other.test_en, other.cap_sel):
            raise ValueError(f"conversion {number}: mode {one.test_en} {one.cap_sel} against the model's {other.test_en} {other.cap_sel}")
        if abs(one.input_lsb - other.input_lsb) > input_tolerance:
            raise ValueError(f"conversion {number}: input {one.input_lsb:.4f} LSB against the model's {other.input_lsb:.4f} LSB")
        for record in (one, other):
            if not all(map(math.isfinite, (record.first, record.last, record.input_lsb))):
                raise ValueError(f"conversion {number} holds a value that is not finite")
        if one.test_en:
            tests.append((one, other))
        else:
            conversions.append((one, other, conversion_difference(one, other)))
    if len(tests) % 2:
        raise ValueError(f"{len(tests)} test conversions do not make pairs")
    pairs = []
    for (tp, mp), (tn, mn) in zip(tests[0::2], tests[1::2]):
        if tp.cap_sel != tn.cap_sel or (tp.tph, tn.tph) != (0, 1) or (mp.tph, mn.tph) != (0, 1):
            raise ValueError(f"a test pair on CAP_SEL {tp.cap_sel} is not a P-side test followed by an N-side test")
        pairs.append(((tp, tn), (mp, mn), pair_difference((tp, tn), (mp, mn))))
    if not conversions or not pairs:
        raise ValueError("the comparison needs normal conversions and test pairs")
    return Agreement(conversions, pairs)


# TRANSISTOR WAVEFORMS

def expected_word(conversion, estimates):
    """DOUT of a conversion with every error word at 0."""
    if conversion.test_en:
        return (16 * conversion.code - 248 - estimates[conversion.ones]) & WORD_MASK
    return behaviour.output_word(conversion.code, conversion.ones, [0] * 5, estimates)[0]


def read_conversions(columns, alpha, estimates, sequence=SEQUENCE):
    """The conversions of the agree deck, decoded from Q at the clock edges and checked against DOUT and TPH."""
    missing = [name for name in SIGNALS if name not in columns]
    if missing:
        raise ValueError(f"the waveforms lack {', '.join(missing)}")
    time = columns["time"]
    high = float(np.max(columns["v(clk)"]))
    if high < 1.0:
        raise ValueError("CLK never rose")
    rising = waves.crossings(time, columns["v(clk)"], high / 2, rising=True)
    falling = waves.crossings(time, columns["v(clk)"], high / 2, rising=False)
    words = waves.output_words(columns)
    if len(words.words) != len(sequence):
        raise ValueError(f"{len(words.words)} conversions finished, not {len(sequence)}")
    sample = columns["v(sample)"]
    openings = waves.openings_before(words.times, waves.crossings(time, sample, np.max(sample) / 2, rising=False))
    differential = columns["v(srcp)"] - columns["v(srcn)"]
    top = columns["v(xadc.topp)"] - columns["v(xadc.topn)"]

    def level(name, at):
        return bool(np.interp(at, time, columns[name]) > high / 2)

    found = []
    for number, ((test_en, cap_sel), result, opening, word) in enumerate(zip(sequence, words.times, openings, words.words)):
        # cycle c starts at rising[start + c]
        start = int(np.argmin(np.abs(rising - opening))) - FIRST_DECISION
        if start < 0 or abs(opening - rising[start + FIRST_DECISION]) > 5e-9:
            raise ValueError(f"conversion {number}: the switch opening at {opening:.4g} s follows no clock edge")
        if start + CYCLES >= len(rising) or abs(result - rising[start + CYCLES]) > 5e-9:
            raise ValueError(f"conversion {number}: DRDY at {result:.4g} s is not 26 cycles after the opening")

        # decisions and repeats, each registered at the edge that ends its cycle
        def decision(cycle):
            return int(level("v(q)", rising[start + cycle + 1] - READ_BEFORE))

        def residue(cycle):
            edge = falling[np.searchsorted(falling, rising[start + cycle])]
            return float(np.interp(edge - READ_BEFORE, time, top)) / (alpha * LSB)

        first_bit = FIRST_SEARCH if test_en else FIRST_DECISION
        code = sum(decision(cycle) << (FIRST_REPEAT - 1 - cycle) for cycle in range(first_bit, FIRST_REPEAT))
        ones = sum(decision(cycle) for cycle in range(FIRST_REPEAT, CYCLES))

        window = (time >= opening - 3 * CLOCK_PERIOD) & (time <= result)
        if np.ptp(differential[window]) > STILL_V:
            raise ValueError(f"conversion {number}: the input moves between the end of tracking and the result")
        conversion = Conversion(test_en, cap_sel, int(level("v(tph)", result + 50e-9)), code, ones,
                                float(np.interp(opening, time, differential)) / LSB, residue(FIRST_REPEAT), residue(CYCLES - 1))
        if word != expected_word(conversion, estimates):
            raise ValueError(f"conversion {number}: DOUT {word} does not follow from code {code} and {ones} ones "
                             f"({expected_word(conversion, estimates)})")
        expected_tph = (number - sequence.index((test_en, cap_sel))) % 2 if test_en else 0
        if conversion.tph != expected_tph:
            raise ValueError(f"conversion {number}: TPH {conversion.tph}, expected {expected_tph}")
        found.append(conversion)
    return found


# MODEL

def model_conversions(records, alpha):
    found = []
    for record in records:
        values = [record.top_first_v, record.top_last_v, record.vin_lsb]
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
            raise ValueError(f"a model record holds a value that is not finite: {record}")
        found.append(Conversion(int(record.test_en), int(record.cap_sel), int(record.tph), int(record.code), int(record.ones),
                                float(record.vin_lsb), record.top_first_v / (alpha * LSB), record.top_last_v / (alpha * LSB)))
    return found


def stimulus(inputs, test_input):
    lines = ["mode 0 0", "errors 0 0 0 0 0"] + [f"dc {value:.4f} 1" for value in inputs]
    for test_en, cap_sel in dict.fromkeys(mode for mode in SEQUENCE if mode[0]):
        lines += [f"mode {test_en} {cap_sel}", f"dc {test_input:.4f} {SEQUENCE.count((test_en, cap_sel))}"]
    return lines


# DECKS

def fill_deck(template, values, header, netlist, root, folder):
    """The deck with the corner's header and cells, the project's includes made absolute and the controller inlined."""
    text = decks.fill(template, header, netlist, values, root)

    # ngspice lowers the case of a path in sim_args, so the controller's image is linked into the run folder.
    controller = (root / CONTROLLER).read_text()
    match = re.search(r'sim_args=\["\$ROOT/([^"]+)"\]', controller)
    if not match:
        raise ValueError(f"{CONTROLLER} names no controller image under $ROOT")
    image = folder / "rumle_cosim.vvp"
    image.unlink(missing_ok=True)
    image.symlink_to(root / match[1])
    controller = controller.replace(match[0], 'sim_args=["./rumle_cosim.vvp"]')
    return text.replace(f'.include "{root / CONTROLLER}"\n', controller)


def reset_lag(folder, header, netlist):
    """Cycles from the first release to the edge that starts the first conversion: RSTN, then two flip-flops."""
    deck = decks.write(folder / "reset.sp", RESET_DECK, header, netlist, {"trel": f"{RELEASE_CYCLES * CLOCK_PERIOD:.6g}"})
    text = decks.simulate(deck, folder / "reset.log")
    match = re.search(r"(?m)^trstn\s*=\s*(\S+)", text)
    if not match:
        raise SimulationError(f"RSTN never rose; see {folder / 'reset.log'}")
    lag = math.floor(float(match[1]) / CLOCK_PERIOD) + 2 - RELEASE_CYCLES
    if not 2 <= lag <= 12:
        raise SimulationError(f"the first conversion would start {lag:.1f} cycles after release, outside the deck's sequence")
    return round(lag, 3)


# COMMAND

def report(agreement, distances):
    for (transistor, model, difference), distance in zip(agreement.conversions, distances):
        print(f"* input {transistor.input_lsb:8.2f} LSB, residue {distance:.2f} LSB from a level at the gain, "
              f"{0.5 - abs(model.first):.2f} in the model, {0.5 - abs(transistor.first):.2f} in the transistors: "
              f"transistors {transistor.value:9.3f} (residue {transistor.first:+.3f}, drift {transistor.last - transistor.first:+.4f}), "
              f"model {model.value:9.3f} (residue {model.first:+.3f}), difference {difference:.3f} LSB")
    for (tp, tn), (mp, mn), difference in agreement.pairs:
        print(f"* pair on C{8 - tp.cap_sel} at {tp.input_lsb:.2f} LSB: transistors {tp.value:+.3f} and {tn.value:+.3f} "
              f"(residues {tp.first:+.3f} {tn.first:+.3f}), model {mp.value:+.3f} and {mn.value:+.3f}, "
              f"N minus P {tn.value - tp.value:+.3f} against {mn.value - mp.value:+.3f}, difference {difference:.3f} LSB")
    print(f"max_diff_lsb = {agreement.max_diff:.6g}")
    print(f"test_diff_lsb = {agreement.test_diff:.6g}")
    print(f"drift_lsb = {abs(agreement.drift):.6g}")


def agreement(folder, header, netlist, root):
    # gain and inputs at the corner
    parameters = model.corner_parameters(folder / "blocks", noise=False)
    alpha = model.alpha(parameters)
    gain = 1 / alpha
    inputs = choose_inputs(gain)
    test_input = choose_input(TEST_TARGET, gain)
    print(f"* gain {gain:.5f} at the corner: inputs {' '.join(f'{value:.2f}' for value in inputs)} LSB, "
          f"test pairs at {test_input:.2f} LSB")

    # transistors
    lag = reset_lag(folder, header, netlist)
    print(f"* each first conversion starts {lag:g} cycles after its release")
    values = {f"x{number}": f"{value:.4f}" for number, value in enumerate(inputs, 1)}
    values |= {"xt": f"{test_input:.4f}", "rel1": f"{RELEASE_CYCLES:g}", "lag": f"{lag:g}"}
    deck = folder / "agree.sp"
    deck.write_text(fill_deck(root / DECK, values, header, netlist, root, folder))
    decks.simulate(deck, folder / "agree.log")
    transistor = read_conversions(waves.read_table(folder / WAVES_FILE), alpha, table.controller_table())

    # model without noise, offset or mismatch
    quiet = dict(parameters) | {"noise_v": 0.0, "offset_sigma_v": 0.0, "offset_v": 0.0, "mismatch": 0.0}
    records = model.run(quiet, stimulus(inputs, test_input), folder / "model", seed=1)
    return compare(transistor, model_conversions(records, alpha)), [level_distance(value, gain) for value in inputs]


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not Path(folder).is_dir():
        raise SystemExit("SIGNOFF_DIR is not set to a folder")
    try:
        found, distances = agreement(Path(folder), Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), Path.cwd())
    except (SimulationError, ValueError, OSError) as error:
        print(f"agree failed: {error}", file=sys.stderr)
        return 1
    report(found, distances)
    return 0


if __name__ == "__main__":
    sys.exit(main())
