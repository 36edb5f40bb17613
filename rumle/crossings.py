"""Figures of the block benches at the crossings, gathered from the logs of `signoff sim`."""

import argparse
import re
import sys
from pathlib import Path

FIGURES = {
    "sampler": ["stress_v", "fit_err_lsb", "ron_min_ohm", "ron_max_ohm", "ron_ratio"],
    "comparator": ["noise_lsb", "trip_mv", "t_resolve_ns", "energy_fj", "stress_v"],
    "offset": ["offset_mv"],
    "settling": ["err_lsb"],
    "powercell": ["reset_delay_ns", "rail_ns", "rail_margin_ns"],
}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_figures(text, bench, corner):
    """The figures of the summary line that `signoff sim` prints, e.g. 'sampler ff_cold: a=1, b=2'.

    A figure printed more than once shows as a range (a=0.1..0.3) and is kept as text.
    """
    lines = [line for line in text.splitlines() if line.startswith(f"{bench} {corner}: ")]
    if len(lines) != 1:
        raise ValueError(f"{bench} at {corner}: {len(lines)} figure lines in the log")
    figures = {}
    for item in lines[0].split(": ", 1)[1].split(", "):
        name, equals, value = item.strip().partition("=")
        if not equals or not re.fullmatch(r"\w+", name):
            raise ValueError(f"{bench} at {corner}: cannot read '{item}'")
        figures[name] = float(value) if re.fullmatch(NUMBER, value) else value
    return figures


def bench_corners(corners, benches, comparator_corners=()):
    """The crossings of each bench: every bench at `corners`, the comparator at its own ones too."""
    return {bench: list(corners) + ([c for c in comparator_corners if c not in corners] if bench == "comparator" else [])
            for bench in benches}


def gather(folder, corners, benches, comparator_corners=()):
    """Figures by bench and corner, from folder/CORNER.BENCH.log. Every listed figure must be there."""
    found = {}
    missing = []
    for bench, its_corners in bench_corners(corners, benches, comparator_corners).items():
        if bench not in FIGURES:
            raise ValueError(f"no figure list for bench {bench}")
        for corner in its_corners:
            log = Path(folder) / f"{corner}.{bench}.log"
            if not log.exists():
                missing.append(f"{log.name} (no log)")
                continue
            try:
                figures = read_figures(log.read_text(), bench, corner)
            except ValueError as error:
                missing.append(str(error))
                continue
            missing += [f"{bench}.{name} at {corner}" for name in FIGURES[bench] if name not in figures]
            missing += [f"{bench}.{name} at {corner} reads '{figures[name]}'" for name in FIGURES[bench]
                        if isinstance(figures.get(name), str)]
            found[bench, corner] = figures
    return found, missing


def tables(found, corners, benches, comparator_corners=()):
    lines = []
    for bench, its_corners in bench_corners(corners, benches, comparator_corners).items():
        names = FIGURES[bench]
        lines += [f"## {bench}", "", "| Crossing | " + " | ".join(names) + " |",
                  "|---|" + "---|" * len(names)]
        for corner in its_corners:
            figures = found.get((bench, corner), {})
            cells = [f"{figures[name]:.4g}" if isinstance(figures.get(name), float) else "missing"
                     for name in names]
            lines.append(f"| {corner} | " + " | ".join(cells) + " |")
        lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder")
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--benches", nargs="+", required=True)
    parser.add_argument("--comparator-corners", nargs="*", default=[], help="crossings of the comparator bench alone")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    found, missing = gather(args.folder, args.corners, args.benches, args.comparator_corners)
    Path(args.out).write_text(tables(found, args.corners, args.benches, args.comparator_corners))
    if missing:
        for item in missing:
            print(f"missing: {item}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
