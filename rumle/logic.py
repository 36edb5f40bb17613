"""Command bench logic: the controller's self-checking testbench on the model and its reset test,
each on the RTL and on the routed netlist, compiled and run in Icarus."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from . import table

NETLIST = "build/flow/rumle_ctrl.v"
KIT_MODELS = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
RTL = ["rtl/rumle_ctrl.sv"]
BENCH = ["model/rumle_logic_bench.sv", "model/rumle_analog_model.sv", "model/rumle_ctrl_reference.sv"]
RESET_BENCH = ["model/rumle_reset_bench.sv"]

# Unit delays on the kit's flops keep the event order of a clock edge as in silicon.
GATE_DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]

BENCH_LINE = ("logic_bench", re.compile(r"logic_bench checks=(\d+) failures=(\d+)"))
RESET_LINE = ("reset_test", re.compile(r"reset_test samples=(\d+) unknowns=(\d+)"))


class BenchError(RuntimeError):
    pass


def read_summary(text, line_format):
    """(count, failed) from the one summary line of a run's output, e.g. 'logic_bench checks=5238 failures=0'.

    The count must be positive, so that a run that checked nothing can never read as clean.
    """
    tag, pattern = line_format
    lines = [line.strip() for line in text.splitlines() if line.startswith(tag)]
    if len(lines) != 1:
        raise BenchError(f"{len(lines)} '{tag}' lines in the output, not one")
    found = pattern.fullmatch(lines[0])
    if not found:
        raise BenchError(f"cannot read '{lines[0]}'")
    count, failed = int(found[1]), int(found[2])
    if count == 0:
        raise BenchError(f"'{lines[0]}' reports nothing checked")
    return count, failed


def read_log(path, line_format):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    return read_summary(path.read_text(errors="replace"), line_format)


def table_lines(tables):
    """One line for each REP setting: the setting, its count of repeats and T(0) to T(count)."""
    if sorted(tables) != sorted(table.REPEAT_COUNTS):
        raise BenchError(f"tables for REP {sorted(tables)}, not {sorted(table.REPEAT_COUNTS)}")
    lines = []
    for setting, entries in sorted(tables.items()):
        if table.REPEAT_COUNTS.get(setting) != len(entries) - 1:
            raise BenchError(f"REP {setting} has {len(entries)} table entries")
        lines.append(" ".join(str(value) for value in [setting, len(entries) - 1, *entries]))
    return "\n".join(lines) + "\n"


def run(command, log, cwd):
    """Runs a command with its output in log; a non-zero exit is an error."""
    with open(log, "w") as out:
        done = subprocess.run([str(part) for part in command], cwd=cwd, stdout=out, stderr=subprocess.STDOUT)
    if done.returncode:
        raise BenchError(f"{Path(command[0]).name} exited with {done.returncode}; see {log}")


def kit_models():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set")
    folder = Path(pdk) / KIT_MODELS
    models = [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]
    if missing := [str(path) for path in models if not path.is_file()]:
        raise BenchError(f"kit cell models missing: {', '.join(missing)}")
    return models


def logic(root, folder, netlist):
    """({design: (bench checks, failures)}, {design: unknown bits}) of one run in folder."""
    root, folder = Path(root).resolve(), Path(folder).resolve()
    netlist = root / netlist
    sources = [root / name for name in RTL + BENCH + RESET_BENCH]
    if missing := [str(path) for path in sources + [netlist] if not path.is_file()]:
        raise BenchError(f"missing: {', '.join(missing)}")
    models = kit_models()

    table_file = folder / "logic_tables.txt"
    table_file.write_text(table_lines(table.controller_tables()))

    # compile from the project in root, so that a patched copy is what runs; the reference reads the
    # table from rtl/ too
    compile_base = ["iverilog", "-g2012", "-I", root / "rtl"]
    programs = {
        "bench_rtl": compile_base + ["-o", folder / "bench_rtl.vvp"] + [root / name for name in BENCH + RTL],
        "bench_gates": compile_base + [*GATE_DEFINES, "-o", folder / "bench_gates.vvp",
                                       *[root / name for name in BENCH], *models, netlist],
        "reset_rtl": compile_base + ["-o", folder / "reset_rtl.vvp"] + [root / name for name in RESET_BENCH + RTL],
        "reset_gates": ["iverilog", "-g2012", *GATE_DEFINES, "-o", folder / "reset_gates.vvp",
                        *[root / name for name in RESET_BENCH], *models, netlist],
    }
    for name, command in programs.items():
        run(command, folder / f"{name}_compile.log", folder)

    checks, unknowns = {}, {}
    for design in ("rtl", "gates"):
        log = folder / f"bench_{design}.log"
        run(["vvp", "-n", folder / f"bench_{design}.vvp", f"+tables={table_file}"], log, folder)
        checks[design] = read_log(log, BENCH_LINE)
        log = folder / f"reset_{design}.log"
        run(["vvp", "-n", folder / f"reset_{design}.vvp"], log, folder)
        unknowns[design] = read_log(log, RESET_LINE)[1]
    if checks["rtl"][0] != checks["gates"][0]:
        raise BenchError(f"the bench made {checks['rtl'][0]} checks on the RTL and {checks['gates'][0]} on the netlist")
    return checks, unknowns


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default=NETLIST, help="gate-level netlist of rumle_ctrl, from the project root")
    parser.add_argument("--out", type=Path, default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder, $SIGNOFF_DIR by default")
    args = parser.parse_args(argv)
    if not args.out or not Path(args.out).is_dir():
        print("logic failed: no run folder (set SIGNOFF_DIR or --out)", file=sys.stderr)
        return 1

    try:
        checks, unknowns = logic(Path.cwd(), args.out, args.netlist)
    except (BenchError, OSError) as error:
        print(f"logic failed: {error}", file=sys.stderr)
        return 1
    for design, name in (("rtl", "the RTL"), ("gates", args.netlist)):
        print(f"* {name}: {checks[design][0]} checks on the model, {checks[design][1]} failed; "
              f"{unknowns[design]} unknown output bits after reset")
    print(f"failures = {checks['rtl'][1] + checks['gates'][1]}")
    print(f"reset_unknowns = {unknowns['rtl'] + unknowns['gates']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
