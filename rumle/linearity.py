"""Command bench linearity: the die of one seed goes through the tester's procedure, then converts a
slow ramp beyond both ends of the code range, and the code density gives its DNL and INL."""

import argparse
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from rumle import LSB, model, tester

CODES = 1024


def code_density(counts):
    """DNL and INL in LSB of codes 1 to 1022 from a histogram of a uniform ramp. The end codes collect
    the overrange and are left out, so the INL is taken between the end points."""
    counts = np.asarray(counts, dtype=float)
    if counts.shape != (CODES,) or np.any(counts < 0):
        raise ValueError(f"a histogram needs {CODES} counts that are not negative")
    inner = counts[1:-1]
    if inner.sum() == 0:
        raise ValueError("the histogram holds no conversion inside the end codes")
    dnl = inner / inner.mean() - 1
    inl = np.cumsum(dnl) - dnl / 2
    return dnl, inl - np.linspace(inl[0], inl[-1], inl.size)


RAMP_LSB = 520.0
RAMP_CONVERSIONS = 131072


def ramp_part(arguments):
    parameters, seed, words, inputs, folder, stream = arguments
    lines = ["mode 0 0", "errors " + " ".join(map(str, words))] + [f"dc {value:.6f} 1" for value in inputs]
    records = model.simulate(parameters, lines, folder, seed, noise_stream=stream).records
    if len(records) != len(inputs) or any(record.test_en for record in records):
        raise model.SimulationError(f"{folder}: {len(records)} conversions, not {len(inputs)} in normal mode")
    return [record.dout >> 4 for record in records]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--conversions", type=int, default=RAMP_CONVERSIONS)
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    if args.seed < 1 or args.jobs < 1 or args.conversions < 16 * CODES:
        parser.error(f"seed and jobs must be positive, and the ramp at least {16 * CODES} conversions")
    if not os.environ.get("SIGNOFF_DIR") or not Path(os.environ["SIGNOFF_DIR"]).is_dir():
        raise SystemExit("SIGNOFF_DIR is not set to a folder")
    folder = Path(os.environ["SIGNOFF_DIR"])

    try:
        parameters, _ = model.measure_blocks(folder / "blocks", jobs=args.jobs)

        # The model bench's own procedure, whose short sine record is not used here.
        calibration = model.convert_die(parameters, args.seed, folder / "calibration", model.Options(conversions=64))
        if calibration.saturated:
            raise model.SimulationError(f"calibration of seed {args.seed} saturated: {calibration.saturated}")

        inputs = np.linspace(-RAMP_LSB, RAMP_LSB, args.conversions)
        parts = np.array_split(inputs, args.jobs)
        jobs = [(parameters, args.seed, calibration.words, part, folder / f"ramp{index}", 4 + index)
                for index, part in enumerate(parts)]
        with ProcessPoolExecutor(max_workers=args.jobs) as pool:
            codes = np.concatenate(list(pool.map(ramp_part, jobs)))
    except (model.SimulationError, ValueError) as error:
        print(f"linearity run failed: {error}", file=sys.stderr)
        return 1

    counts = np.bincount(codes, minlength=CODES)
    (folder / "codes.txt").write_text("".join(f"{code} {count}\n" for code, count in enumerate(counts)))
    dnl, inl = code_density(counts)
    words = " ".join(f"{word / tester.STEPS_PER_LSB:+.3f}" for word in calibration.words)
    print(f"* seed {args.seed}: words {words} LSB, offset {calibration.offset_lsb:+.2f} LSB, "
          f"{calibration.accepted} pairs, {calibration.rejected} rejected")
    summary = {
        "seed": args.seed,
        "conversions": args.conversions,
        "ramp_lsb": RAMP_LSB,
        "dnl_min": dnl.min(),
        "dnl_max": dnl.max(),
        "inl_min": inl.min(),
        "inl_max": inl.max(),
        "missing_codes": int(np.sum(counts[1:-1] == 0)),
        "alpha": model.alpha(parameters),
        "noise_lsb": parameters["noise_v"] / LSB,
    }
    for name, value in summary.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
