"""Command bench flow: the routed controller's violations, its slack at the slow and fast corners, and its power."""

import os
import re
import subprocess
import sys
from pathlib import Path

from rumle import logic, table

FLOW = Path("build/flow")
ODB = FLOW / "rumle_ctrl.odb"
NETLIST = FLOW / "rumle_ctrl.v"
SPEF = FLOW / "rumle_ctrl.spef"
ROUTE_LOG = FLOW / "logs/sky130hd/rumle_ctrl/base/5_2_route.log"
DRC_REPORT = FLOW / "reports/sky130hd/rumle_ctrl/base/5_route_drc.rpt"
CONFIG = Path("flow/config.mk")
SDC = Path("flow/constraint.sdc")
TESTBENCH = Path("flow/rumle_ctrl_activity.sv")

KIT = "sky130A/libs.ref/sky130_fd_sc_hd"
TYPICAL_LIBRARY = "sky130_fd_sc_hd__tt_025C_1v80.lib"
DERATE = 0.05
TESTBENCH_TOP = "rumle_ctrl_activity"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


# READERS

def corner_libraries(config):
    """{corner: Liberty file name} from the flow's configuration, slow and fast."""
    found = dict(re.findall(r"(?m)^export\s+(SLOW|FAST)_LIB_FILES\s*=\s*\$\(KIT_LIB\)/(\S+\.lib)\s*$", config))
    if set(found) != {"SLOW", "FAST"}:
        raise FlowError("the flow's configuration does not name one slow and one fast library")
    return {"slow": found["SLOW"], "fast": found["FAST"]}


def section(log, name):
    """Text between the marker '== name' and the next marker."""
    match = re.search(rf"(?ms)^== {re.escape(name)}\n(.*?)(?=^== |\Z)", log)
    if not match:
        raise FlowError(f"no section '{name}' in the timing log")
    return match[1]


def worst_slack(text):
    """Worst slack over the path groups of a 'report_checks -format slack_only' table, in ns."""
    table = re.search(r"(?m)^Group\s+Slack\s*\n-+\n((?:[^\n]+\n?)+)", text)
    if not table:
        raise FlowError("no slack table")
    slacks = []
    for line in table[1].splitlines():
        match = re.fullmatch(rf"(\S.*?)\s+({NUMBER})", line.strip())
        if not match:
            raise FlowError(f"unread line in the slack table: {line!r}")
        slacks.append(float(match[2]))
    return min(slacks)


def antenna_violations(text):
    """Nets that break the antenna rule, from check_antennas."""
    nets = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations", text)
    pins = re.findall(r"\[INFO ANT-0001\] Found (\d+) pin violations", text)
    if len(nets) != 1 or len(pins) != 1:
        raise FlowError("check_antennas did not report exactly once")
    return int(nets[0])


def drc_violations(report, route_log):
    """Markers in the detailed router's DRC report, which must agree with the router's last count."""
    markers = len(re.findall(r"(?m)^\s*violation type:", report))
    if report.strip() and not markers:
        raise FlowError("the DRC report holds no marker that can be read")
    counts = re.findall(r"Number of violations = (\d+)", route_log)
    if not counts:
        raise FlowError("the routing log gives no count of violations")
    if int(counts[-1]) != markers:
        raise FlowError(f"the router's last count ({counts[-1]}) differs from the report ({markers})")
    return markers


def total_power(text):
    """Internal, switching, leakage and total power in W from report_power's Total row."""
    rows = re.findall(rf"(?m)^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+100\.0%\s*$", text)
    if len(rows) != 1:
        raise FlowError("report_power has no single Total row")
    internal, switching, leakage, total = (float(value) for value in rows[0])
    if min(internal, switching, leakage) < 0 or abs(internal + switching + leakage - total) > 1e-3 * total:
        raise FlowError("the power report's total is not the sum of its parts")
    return internal, switching, leakage, total


def activity_annotation(text):
    """Pins annotated from the VCD and pins left out."""
    annotated = re.findall(r"(?m)^vcd\s+(\d+)\s*$", text)
    left = re.findall(r"(?m)^unannotated\s+(\d+)\s*$", text)
    if len(annotated) != 1 or len(left) != 1:
        raise FlowError("no activity annotation in the power log")
    return int(annotated[0]), int(left[0])


# SESSIONS

def run(command, log, cwd=None):
    with open(log, "w") as stream:
        status = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, cwd=cwd).returncode
    if status:
        raise FlowError(f"{command[0]} failed, see {log}")
    return read_text(log)


def openroad(script_text, name, work):
    script = work / f"{name}.tcl"
    script.write_text(script_text)
    return run(["openroad", "-exit", "-no_init", "-threads", "1", str(script)], work / f"{name}.log")


def load_design(library, root):
    return "\n".join([
        f"read_liberty {library}",
        f"read_db {root / ODB}",
        f"read_sdc {root / SDC}",
        "set_propagated_clock [all_clocks]",
        f"read_spef {root / SPEF}",
        "",
    ])


def timing(corner, library, root, work):
    script = load_design(library, root) + "\n".join([
        f"set_timing_derate -early {1 - DERATE}",
        f"set_timing_derate -late {1 + DERATE}",
        'puts "== setup"',
        "report_checks -path_delay max -format slack_only -digits 3",
        'puts "== hold"',
        "report_checks -path_delay min -format slack_only -digits 3",
        'puts "== antennas"',
        "check_antennas",
        'puts "== paths"',
        "report_checks -path_delay min_max -group_path_count 3 -digits 3",
        "",
    ])
    log = openroad(script, f"timing_{corner}", work)
    return worst_slack(section(log, "setup")), worst_slack(section(log, "hold")), antenna_violations(section(log, "antennas"))


def compile_activity(root, work):
    program = work / "activity.vvp"
    # The kit's models put the unit delay on the flops alone, so the activity has no glitches.
    try:
        models = logic.kit_models()
    except logic.BenchError as error:
        raise FlowError(str(error)) from None
    run(["iverilog", "-g2012", *logic.GATE_DEFINES, "-o", str(program), str(root / TESTBENCH), str(root / NETLIST),
         *map(str, models)], work / "activity_compile.log")
    return program


def power(root, work, kit, program, setting):
    """Power at tt over one conversion at a REP setting, from the routed netlist's activity."""
    vcd = work / f"activity_rep{setting}.vcd"
    simulation = run(["vvp", "-n", str(program), f"+vcd={vcd}", f"+rep={setting}"], work / f"activity_rep{setting}.log")
    repeats = table.REPEAT_COUNTS[setting]
    if not re.search(rf"(?m)^repeats = {repeats} dout = \d+ ovr = [01]$", simulation) or not vcd.is_file():
        raise FlowError(f"the gate-level conversion with {repeats} repeats did not finish")

    script = load_design(kit / "lib" / TYPICAL_LIBRARY, root) + "\n".join([
        f"read_vcd -scope {TESTBENCH_TOP}/dut {vcd}",
        "report_activity_annotation",
        "report_power -digits 6",
        "",
    ])
    log = openroad(script, f"power_tt_rep{setting}", work)
    annotated, left = activity_annotation(log)
    if left or not annotated:
        raise FlowError(f"{left} pins have no activity from the conversion")
    return total_power(log)


def main():
    root = Path.cwd()
    if "PDK_ROOT" not in os.environ:
        raise FlowError("PDK_ROOT is not set")
    kit = Path(os.environ["PDK_ROOT"]) / KIT
    work = Path(os.environ.get("SIGNOFF_DIR", root / "build/flow/bench")).resolve()
    work.mkdir(parents=True, exist_ok=True)

    # The flow runs only when its inputs have changed since the last build.
    run(["make", "--no-print-directory", str(NETLIST)], work / "make.log", cwd=root)
    for path in (ODB, NETLIST, SPEF):
        if not (root / path).is_file():
            raise FlowError(f"{path} is missing")

    libraries = corner_libraries(read_text(root / CONFIG))
    figures = {}
    antennas = None
    for corner, name in libraries.items():
        setup, hold, found = timing(corner, kit / "lib" / name, root, work)
        figures[f"{corner}_setup_ns"] = setup
        figures[f"{corner}_hold_ns"] = hold
        antennas = found if antennas is None else max(antennas, found)
    drc = drc_violations(read_text(root / DRC_REPORT), read_text(root / ROUTE_LOG))
    program = compile_activity(root, work)
    powers = {setting: power(root, work, kit, program, setting) for setting in table.REPEAT_COUNTS}
    internal, switching, leakage, total = powers[0]

    print(f"drc_violations = {drc}")
    print(f"antenna_violations = {antennas}")
    print(f"violations = {drc + antennas}")
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    print(f"controller_internal_uw = {internal * 1e6:.3f}")
    print(f"controller_switching_uw = {switching * 1e6:.3f}")
    print(f"controller_leakage_uw = {leakage * 1e6:.5f}")
    print(f"controller_power_uw = {total * 1e6:.3f}")
    for setting, repeats in table.REPEAT_COUNTS.items():
        if repeats != table.REPEATS:
            print(f"controller_power_{repeats or 'none'}_uw = {powers[setting][3] * 1e6:.3f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
