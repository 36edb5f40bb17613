"""Real-number model of RUMLE: block runs at the corner, the model in Icarus, and its command bench."""

import argparse
import math
import os
import statistics
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import CLOCK_PERIOD, LSB, SINE_FREQUENCY, comparator, decks, fit, spectrum, table, tester, waves
from .noise import read_figure

ROOT = Path(__file__).parents[1]
PROGRAM = ROOT / "build" / "model" / "rumle_model.vvp"
SOURCES = [ROOT / "model" / "rumle_analog_model.sv", ROOT / "model" / "rumle_model.sv", ROOT / "rtl" / "rumle_ctrl.sv"]

KELVIN = 273.15

def sample_rate(repeats=table.REPEATS):
    """Conversions a second at a repeat count."""
    return 1 / (table.conversion_cycles(repeats) * CLOCK_PERIOD)


SAMPLE_RATE = sample_rate()

# Every parameter that the model reads, in SI units.
PARAMETERS = {
    "noise_v": "comparator input-referred rms noise on every comparison; 0 turns it and kT/C off",
    "offset_sigma_v": "sigma of the comparator offset drawn for each die",
    "offset_v": "comparator offset added to the drawn one",
    "mismatch": "relative sigma of every unit capacitor",
    "c_unit_f": "unit capacitor",
    "c_top_f": "top-plate capacitance of one side beside its array, the open switch's coupling included",
    "c_feed_f": "coupling from a side's input to its top plate through the open switch",
    "vref": "DAC reference",
    "temp_k": "temperature of kT/C",
    "a2": "second-order term of the held differential sample, 1/V",
    "a3": "third-order term of the held differential sample, 1/V^2",
    "memory_v": "shift of the comparator trip point toward its last decision",
}
# Optional: vcm, the input common mode (0.9 V unless given), and extra_units_SIDE INDEX (for
# example extra_units_p8 = 4), units planted on one cap of one side, split over its two halves.

# The specification's unit-capacitor sigma.
MISMATCH = 0.03

# Comparator offset sigma of the comparator_offset row: the offset bench over its 8 mismatch samples
# at tt on the extracted core, 13.0 mV in signoff. It is the one parameter that no block run of this
# bench gives, because a mismatch run takes a bench of its own.
OFFSET_SIGMA_V = 13.0e-3

SEEDS = 20
JOBS = 4
CONVERSIONS = 1024
TEST_AMPLITUDE_LSB = 1.0 / LSB          # 2.0 Vpp differential


SimulationError = decks.SimulationError


# RUN INTERFACE

@dataclass(frozen=True)
class Record:
    test_en: int
    cap_sel: int
    tph: int
    dout: int
    ovr: int
    vin_lsb: float                      # differential input at the switch opening
    code: int                           # 10-bit code, or the 5-bit search code in test mode
    ones: int                           # repeats that found the P side higher
    top_first_v: float                  # V(TOPP) - V(TOPN) without noise at the first repeat
    top_last_v: float                   # the same at the last repeat; both at the last decision without repeats


@dataclass(frozen=True)
class Die:
    offset_v: float
    c_top_f: float
    caps_p: np.ndarray                  # C0 to C8 and the dummy, both halves together, F
    caps_n: np.ndarray


@dataclass(frozen=True)
class Run:
    records: list
    die: Die


def alpha(parameters):
    """Top-plate attenuation: the array's share of its side's capacitance. The converter's gain is 1 / alpha."""
    array = 1024 * parameters["c_unit_f"]
    return array / (array + parameters["c_top_f"])


def build(program=PROGRAM):
    program = Path(program)
    program.parent.mkdir(parents=True, exist_ok=True)
    done = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "rtl"), "-o", str(program), *map(str, SOURCES)],
                          capture_output=True, text=True)
    if done.returncode:
        raise SimulationError(f"iverilog failed: {done.stderr.strip()}")
    return program


def write_parameters(path, parameters):
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise ValueError(f"parameters lack {', '.join(missing)}")
    lines = []
    for name, value in parameters.items():
        value = float(value)
        if not math.isfinite(value):
            raise ValueError(f"parameter {name} is {value}")
        lines.append(f"{name} = {value:.12g}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    """A parameters file as a dict, every line `name = number`."""
    path = Path(path)
    parameters = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        name, equals, value = (line.split() + ["", "", ""])[:3]
        try:
            if equals != "=" or len(line.split()) != 3 or name in parameters:
                raise ValueError
            parameters[name] = float(value)
        except ValueError:
            raise ValueError(f"{path}:{number}: expected a new 'name = number', got {line.strip()!r}") from None
        if not math.isfinite(parameters[name]):
            raise ValueError(f"{path}:{number}: {name} is not finite")
    return parameters


def read_log(path):
    """Records of a model log, one line per conversion."""
    path = Path(path)
    records = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if len(fields) != 10:
            raise ValueError(f"{path}:{number}: expected 10 fields, got {len(fields)}")
        try:
            record = Record(*(int(field) for field in fields[:5]), float(fields[5]), int(fields[6]), int(fields[7]),
                            float(fields[8]), float(fields[9]))
        except ValueError:
            raise ValueError(f"{path}:{number}: unreadable number") from None
        if not all(map(math.isfinite, (record.vin_lsb, record.top_first_v, record.top_last_v))):
            raise ValueError(f"{path}:{number}: a value is not finite")
        records.append(record)
    return records


def read_die(path):
    path = Path(path)
    caps = {"p": np.zeros(10), "n": np.zeros(10)}
    found = set()
    scalars = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        try:
            if len(fields) == 2 and fields[0] in ("offset_v", "c_top_f"):
                scalars[fields[0]] = float(fields[1])
            elif len(fields) == 4 and fields[0] in caps and fields[1] in ("a", "b") and fields[2].isdigit():
                caps[fields[0]][int(fields[2])] += float(fields[3])
                found.add((fields[0], fields[1], int(fields[2])))
            else:
                raise ValueError
        except (ValueError, IndexError):
            raise ValueError(f"{path}:{number}: not a die line: {line.strip()}") from None
    if len(found) != 40 or set(scalars) != {"offset_v", "c_top_f"}:
        raise ValueError(f"{path}: expected 40 half capacitors, the offset and the top capacitance")
    return Die(scalars["offset_v"], scalars["c_top_f"], caps["p"], caps["n"])


def true_words(die, c_unit_f):
    """True errors of C8 to C4 in LSB, each against its nominal share of its own side's array."""
    return tester.share_errors(die.caps_p / c_unit_f, die.caps_n / c_unit_f)


def simulate(parameters, stimulus_lines, folder, seed, noise_stream=0, program=PROGRAM):
    """Runs the model in `folder` and returns its records and the drawn die.

    The die follows the seed alone. `noise_stream` picks another draw of the noise for the same die,
    so that the steps of one die's procedure do not repeat each other's noise.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not Path(program).exists():
        raise SimulationError(f"{program} is not built")
    write_parameters(folder / "parameters.txt", parameters)
    (folder / "stimulus.txt").write_text("\n".join(stimulus_lines) + "\n")
    for name in ("log.txt", "die.txt"):
        (folder / name).unlink(missing_ok=True)
    command = ["vvp", "-n", str(program), f"+parameters={folder / 'parameters.txt'}", f"+stimulus={folder / 'stimulus.txt'}",
               f"+log={folder / 'log.txt'}", f"+seed={seed}", f"+noise_stream={noise_stream}", f"+die={folder / 'die.txt'}"]
    done = subprocess.run(command, capture_output=True, text=True)
    (folder / "vvp.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        message = next((line for line in (done.stdout + done.stderr).splitlines() if "FATAL" in line or "ERROR" in line),
                       f"exit code {done.returncode}")
        raise SimulationError(f"model failed in {folder}: {message.strip()}")
    return Run(read_log(folder / "log.txt"), read_die(folder / "die.txt"))


def run(parameters, stimulus_lines, folder, seed):
    """Records of the model run on `stimulus_lines` for the die of `seed`."""
    return simulate(parameters, stimulus_lines, folder, seed).records


# BLOCK RUNS

BLOCKS = {
    "sampling": "bench/model_sampling.sp",
    "hold": "bench/model_hold.sp",
}

SAMPLING_READ = CLOCK_PERIOD            # after each opening
SAMPLING_OPENINGS = 16


def write_deck(folder, name, header, netlist):
    return decks.write(Path(folder) / name / f"{name}.sp", BLOCKS[name], header, netlist)


def hold_figures(path):
    read = lambda name: read_figure(path, name)
    figures = {}
    for side in ("p", "n"):
        share, total, feed = read(f"share_{side}"), read(f"c_total_{side}_f"), read(f"feed_{side}")
        if not (0.3 < share < 0.5 and 1e-12 < total < 1e-10 and 0 <= feed < 0.01):
            raise ValueError(f"{path}: share {share}, capacitance {total} F or coupling {feed} of side {side} is implausible")
        figures[f"c_array_{side}_f"] = 2 * share * total
        figures[f"c_total_{side}_f"] = total
        figures[f"c_feed_{side}_f"] = feed * total
    return figures


def polynomial_fit(openings, held, phase):
    """Cubic of the held samples against the 2.0 Vpp input at the openings, and its rms error."""
    sampled = TEST_AMPLITUDE_LSB * LSB * np.sin(2 * np.pi * SINE_FREQUENCY * openings + phase)
    coefficients = np.polyfit(sampled, held, 3)
    return coefficients, float(np.sqrt(np.mean((held - np.polyval(coefficients, sampled)) ** 2)))


def sampling_figures(path):
    """Second- and third-order terms of the held samples against the input, and what is left."""
    columns = waves.read_table(path, ["v(topp)", "v(topn)", "v(sample)"])
    time = columns["time"]
    openings = waves.crossings(time, columns["v(sample)"], np.max(columns["v(sample)"]) / 2, rising=False)
    if len(openings) != SAMPLING_OPENINGS:
        raise ValueError(f"{path}: {len(openings)} switch openings, not {SAMPLING_OPENINGS}")
    reads = openings + SAMPLING_READ
    if reads[-1] > time[-1]:
        raise ValueError(f"{path} ends before the last held sample")
    held = np.interp(reads, time, columns["v(topp)"]) - np.interp(reads, time, columns["v(topn)"])

    # The input's phase at the openings carries the switch's delay. It is fitted together with the
    # polynomial, because with 16 phases a sine fit alone leans on the harmonics.
    guess = fit.fit_sine(openings, held, SINE_FREQUENCY).phase
    polynomial = lambda phase: polynomial_fit(openings, held, phase)
    low, high = guess - 0.05, guess + 0.05
    golden = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        left, right = high - golden * (high - low), low + golden * (high - low)
        if polynomial(left)[1] < polynomial(right)[1]:
            high = right
        else:
            low = left
    (cubic, square, linear, _), error = polynomial(0.5 * (low + high))
    return {
        "a2": square / linear**2,
        "a3": cubic / linear**3,
        "sampling_gain": linear,
        "sampling_fit_lsb": error / LSB,
    }


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VREF", "SIGNOFF_TEMP", "SIGNOFF_VCM"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"{', '.join(missing)} not set: the block runs take the corner from signoff")
    return {name: os.environ[name] for name in names}


def measure_blocks(folder, noise=True, jobs=JOBS):
    """Block runs at the corner in `folder`: the model's parameters and the block figures behind them."""
    settings = environment()
    folder = Path(folder)
    block_decks = [write_deck(folder, name, settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"]) for name in BLOCKS]
    with ProcessPoolExecutor(max_workers=max(1, min(jobs, len(block_decks) + (1 if noise else 0)))) as pool:
        runs = [pool.submit(decks.simulate, deck) for deck in block_decks]
        if noise:
            (folder / "noise").mkdir(parents=True, exist_ok=True)
            cells = comparator.cells_file(folder / "noise", settings["SIGNOFF_NETLIST"])
            estimate = pool.submit(comparator.noise_figures, folder / "noise", settings["SIGNOFF_HEADER"], cells)
        for run in runs:
            run.result()

    figures = hold_figures(folder / "hold" / "hold.txt") | sampling_figures(folder / "sampling" / "sampling_held.txt")
    if noise:
        measured, _notes = estimate.result()
        figures["noise_lsb"] = measured["noise_lsb"]
        figures["read_ns"] = measured["read_ns"]

    return block_parameters(figures, settings), figures


def block_parameters(figures, settings):
    """The model's parameters from the block figures and signoff's corner settings, the sides averaged."""
    array = 0.5 * (figures["c_array_p_f"] + figures["c_array_n_f"])
    total = 0.5 * (figures["c_total_p_f"] + figures["c_total_n_f"])
    return {
        "noise_v": figures["noise_lsb"] * LSB if "noise_lsb" in figures else 0.0,
        "offset_sigma_v": OFFSET_SIGMA_V,
        "offset_v": 0.0,
        "mismatch": MISMATCH,
        "c_unit_f": array / 1024,
        "c_top_f": total - array,
        "c_feed_f": 0.5 * (figures["c_feed_p_f"] + figures["c_feed_n_f"]),
        "vref": float(settings["SIGNOFF_VREF"]),
        "temp_k": float(settings["SIGNOFF_TEMP"]) + KELVIN,
        "a2": figures["a2"],
        "a3": figures["a3"],
        "memory_v": 0.0,
        "vcm": float(settings["SIGNOFF_VCM"]),
    }


def corner_parameters(folder, noise=True):
    """The model's parameters from block runs at signoff's corner, in `folder`.

    With noise=False the comparator's noise run is skipped and noise_v is 0.
    """
    return measure_blocks(folder, noise)[0]


# ONE DIE

@dataclass
class Options:
    test_input_lsb: float = None        # test pairs at this input, without centring
    conversions: int = CONVERSIONS      # of each sixteen-repeat record
    counts: tuple = (table.REPEATS,)   # repeat counts of the sine records
    calibration_repeats: int = table.REPEATS
    short_conversions: int = CONVERSIONS  # of the record at any other count


@dataclass
class DieResult:
    seed: int
    offset_lsb: float
    centring_lsb: float
    true_lsb: list
    words: list
    saturated: str = ""
    accepted: int = 0
    rejected: int = 0
    sndr: dict = field(default_factory=dict)   # by repeat count
    sndr_prime_db: float = math.nan

    @property
    def sndr_db(self):
        return self.sndr.get(table.REPEATS, math.nan)

    @property
    def error_lsb(self):
        return max(abs(word / tester.STEPS_PER_LSB - true) for word, true in zip(self.words, self.true_lsb))


def start_phase(seed):
    return float(np.random.default_rng([seed, 93750]).uniform(0, 2 * np.pi))


def sine_record(records, count, repeats=table.REPEATS):
    if len(records) != count or any(record.test_en for record in records):
        raise SimulationError(f"{len(records)} conversions of the sine, not {count} in normal mode")
    if any(record.ones > repeats for record in records):
        raise SimulationError(f"a conversion of the sine counts more than {repeats} repeats")
    return np.array([record.dout for record in records]) / tester.STEPS_PER_LSB - 512.0


def record_frequency(repeats, count):
    """The frequency nearest the test sine whose cycle count in `count` conversions is a prime, and its alias.

    At 48 repeats the test sine lies above the Nyquist frequency, so the record is undersampled and
    its SNDR is fitted at the alias.
    """
    rate = sample_rate(repeats)
    zone = round(SINE_FREQUENCY / rate)
    _, cycles = spectrum.coherent_frequency(abs(SINE_FREQUENCY - zone * rate), rate, count)
    alias = cycles * rate / count
    frequency = zone * rate + (alias if SINE_FREQUENCY >= zone * rate else -alias)
    return frequency, alias


def calibrate(parameters, seed, folder, options):
    """The tester's procedure on the die of `seed` at the options' repeat count."""
    folder = Path(folder)
    repeats = options.calibration_repeats

    # CENTRING
    centring = simulate(parameters, [f"repeats {repeats}", "mode 0 0", "errors 0 0 0 0 0",
                                     f"dc 0 {tester.CENTRING_CONVERSIONS}"],
                        folder / "centring", seed, noise_stream=1)
    die = centring.die
    if options.test_input_lsb is None:
        centre = tester.centring_offset([record.dout for record in centring.records])
    else:
        centre = -options.test_input_lsb

    # TEST PAIRS
    steps = tester.plan(centre, repeats=repeats)
    lines = [f"repeats {steps.repeats}"]
    selected = None
    for cap_sel, input_lsb in steps.pairs:
        if cap_sel != selected:
            lines.append(f"mode 1 {cap_sel}")
            selected = cap_sel
        lines.append(f"dc {input_lsb:.4f} 2")
    tests = simulate(parameters, lines, folder / "tests", seed, noise_stream=2).records
    results = [(record.cap_sel, record.tph, record.dout, record.ovr) for record in tests]

    truth = true_words(die, parameters["c_unit_f"])
    result = DieResult(seed, die.offset_v / LSB, centre, truth, [0] * 5)
    try:
        solution = tester.solve(results, repeats=steps.repeats)
        result.words = solution.words
        result.accepted, result.rejected = sum(solution.accepted), sum(solution.rejected)
    except tester.SaturatedError as error:
        result.saturated = str(error)
    return result


# Folder and noise stream of each count's sine run
SINE_RUNS = {16: ("sine", 3), 0: ("sine_none", 4), 8: ("sine_8", 5), 48: ("sine_48", 6)}


def convert_sine(parameters, seed, folder, words, repeats, options):
    """SNDR of the sine at a repeat count with the given error words, and at 16 repeats that of the prime record.

    Sixteen repeats convert the test sine and then the nearest prime cycle count, each over
    `conversions`. Any other count converts one record of `short_conversions` at its nearest prime.
    """
    phase = start_phase(seed)
    errors = " ".join(str(word) for word in words)
    lines = [f"repeats {repeats}", "mode 0 0", f"errors {errors}"]
    if repeats == table.REPEATS:
        count = options.conversions
        prime_frequency, _ = spectrum.coherent_frequency(SINE_FREQUENCY, SAMPLE_RATE, count)
        records = [(SINE_FREQUENCY, SINE_FREQUENCY), (prime_frequency, prime_frequency)]
    else:
        count = options.short_conversions
        records = [record_frequency(repeats, count)]
    lines += [f"sine {TEST_AMPLITUDE_LSB:.4f} {frequency:.6f} {phase:.6f} {count}" for frequency, _ in records]
    name, stream = SINE_RUNS[repeats]
    converted = simulate(parameters, lines, Path(folder) / name, seed, noise_stream=stream).records
    rate = sample_rate(repeats)
    return [spectrum.sndr(sine_record(converted[index * count:(index + 1) * count], count, repeats), alias, rate)
            for index, (_, alias) in enumerate(records)]


def keep_sine(result, repeats, figures):
    """Stores the SNDR figures of one count's sine run in the die's result."""
    result.sndr[repeats] = figures[0]
    if repeats == table.REPEATS:
        result.sndr_prime_db = figures[1]


def convert_die(parameters, seed, folder, options):
    """The tester's procedure on the die of `seed`, then the sine at each of the options' counts with the solved words."""
    result = calibrate(parameters, seed, folder, options)
    for repeats in options.counts:
        keep_sine(result, repeats, convert_sine(parameters, seed, folder, result.words, repeats, options))
    return result


def calibrate_job(arguments):
    return calibrate(*arguments)


def sine_job(arguments):
    return convert_sine(*arguments)


# COMMAND BENCH

def count_list(text):
    counts = tuple(int(value) for value in text.split(","))
    if len(set(counts)) != len(counts) or not set(counts) <= set(table.COUNTS):
        raise argparse.ArgumentTypeError(f"{text!r} is not a list of distinct counts from 0, 8, 16 and 48")
    return counts


def figure_name(repeats, suffix="db"):
    return {16: "sndr", 0: "sndr_none"}.get(repeats, f"sndr_{repeats}") + f"_{suffix}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seeds", type=int, default=SEEDS)
    parser.add_argument("--jobs", type=int, default=JOBS, help="simulations at a time")
    parser.add_argument("--noise-lsb", type=float, help="comparator noise forced to this, LSB rms at the comparator")
    parser.add_argument("--offset-sigmas", type=float, help="every die's comparator offset at this many sigma")
    parser.add_argument("--test-input-lsb", type=float, help="test pairs at this input, without centring")
    parser.add_argument("--conversions", type=int, default=CONVERSIONS, help="conversions of each sixteen-repeat record")
    parser.add_argument("--short-conversions", type=int, default=CONVERSIONS,
                        help="conversions of the record at any other count")
    parser.add_argument("--counts", type=count_list, default=table.COUNTS, help="repeat counts of the sine, for example 0,8,16,48")
    parser.add_argument("--calibration-repeats", type=int, default=table.REPEATS, choices=table.COUNTS,
                        help="repeat count of the tester's procedure")
    args = parser.parse_args(argv)
    if args.seeds < 1 or args.jobs < 1 or min(args.conversions, args.short_conversions) < 64:
        parser.error("seeds and jobs must be positive, and a record at least 64 conversions")

    folder = Path(os.environ.get("SIGNOFF_DIR") or "")
    if not os.environ.get("SIGNOFF_DIR") or not folder.is_dir():
        raise SystemExit("SIGNOFF_DIR is not set to a folder")

    try:
        parameters, figures = measure_blocks(folder / "blocks", noise=args.noise_lsb is None, jobs=args.jobs)
    except (SimulationError, ValueError) as error:
        print(f"block runs failed: {error}", file=sys.stderr)
        return 1
    options = Options(args.test_input_lsb, args.conversions, args.counts, args.calibration_repeats, args.short_conversions)
    if args.noise_lsb is not None:
        parameters["noise_v"] = args.noise_lsb * LSB
        figures["noise_lsb"] = args.noise_lsb
    if args.offset_sigmas is not None:
        parameters["offset_v"] = args.offset_sigmas * OFFSET_SIGMA_V
        parameters["offset_sigma_v"] = 0.0

    # Every die is calibrated once, and its words then convert the sine at each count.
    seeds = range(1, args.seeds + 1)
    die_folder = lambda seed: folder / f"seed{seed:02d}"
    try:
        with ProcessPoolExecutor(max_workers=args.jobs) as pool:
            results = list(pool.map(calibrate_job, [(parameters, seed, die_folder(seed), options) for seed in seeds]))
            # longest runs first, so that the pool ends evenly
            sines = [(parameters, result.seed, die_folder(result.seed), result.words, repeats, options)
                     for repeats in sorted(args.counts, reverse=True) for result in results]
            for (_, seed, _, _, repeats, _), figures_of_run in zip(sines, pool.map(sine_job, sines)):
                keep_sine(results[seed - 1], repeats, figures_of_run)
    except (SimulationError, ValueError) as error:
        print(f"model run failed: {error}", file=sys.stderr)
        return 1

    others = [repeats for repeats in sorted(args.counts) if repeats != table.REPEATS]
    for result in results:
        truth = " ".join(f"{value:+.3f}" for value in result.true_lsb)
        words = " ".join(f"{word / tester.STEPS_PER_LSB:+.3f}" for word in result.words)
        state = f"saturated ({result.saturated})" if result.saturated else f"{result.accepted} pairs, {result.rejected} rejected"
        modes = "".join(f"{f'{repeats} repeats' if repeats else 'none'} {result.sndr[repeats]:.2f} dB, " for repeats in others)
        sixteen = (f"SNDR {result.sndr_db:.2f} dB, prime {result.sndr_prime_db:.2f} dB"
                   if table.REPEATS in args.counts else "")
        print(f"* seed {result.seed:2d}: offset {result.offset_lsb:+6.2f} LSB, centred on {result.centring_lsb:+6.2f}, "
              f"words {words} against {truth} LSB, worst {result.error_lsb:.3f}, {state}, {modes}{sixteen}".rstrip(", "))

    summary = {
        "cal_err_lsb": max(result.error_lsb for result in results),
        "cal_saturated": sum(bool(result.saturated) for result in results),
        "cal_rejected": sum(result.rejected for result in results),
        "cal_repeats": args.calibration_repeats,
    }
    for repeats in sorted(args.counts, key=lambda count: (count != table.REPEATS, count)):
        values = [result.sndr[repeats] for result in results]
        summary[figure_name(repeats)] = statistics.median(values)
        summary[figure_name(repeats, "min_db")] = min(values)
        if repeats == table.REPEATS:
            summary["sndr_prime_db"] = statistics.median(result.sndr_prime_db for result in results)
    summary |= {
        "noise_lsb": figures["noise_lsb"],
        "alpha": alpha(parameters),
        "c_unit_ff": parameters["c_unit_f"] * 1e15,
        "c_top_ff": parameters["c_top_f"] * 1e15,
        "c_feed_ff": parameters["c_feed_f"] * 1e15,
        "a2": parameters["a2"],
        "a3": parameters["a3"],
        "sampling_fit_lsb": figures["sampling_fit_lsb"],
    }
    if "read_ns" in figures:
        summary["read_ns"] = figures["read_ns"]
    for name, value in summary.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
