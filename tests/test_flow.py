import os
import subprocess
import sys
from pathlib import Path

import pytest

from rumle import flow

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def case(name):
    return (CASES / name).read_text()


# SLACK

@pytest.mark.parametrize("name", ["flow_timing.log", "flow_timing_order.log"])
def test_worst_slack_of_every_group(name):
    log = case(name)
    assert flow.worst_slack(flow.section(log, "setup")) == pytest.approx(0.713, abs=1e-9)
    assert flow.worst_slack(flow.section(log, "hold")) == pytest.approx(0.350, abs=1e-9)


def test_violated_slack_keeps_its_sign():
    assert flow.worst_slack(flow.section(case("flow_timing_violated.log"), "setup")) == pytest.approx(-0.412, abs=1e-9)


def test_garbled_slack_fails():
    with pytest.raises(flow.FlowError, match="unread line"):
        flow.worst_slack(flow.section(case("flow_timing_garbled.log"), "hold"))


def test_missing_section_fails():
    with pytest.raises(flow.FlowError, match="hold"):
        flow.section(case("flow_timing_no_hold.log"), "hold")


def test_empty_report_fails():
    with pytest.raises(flow.FlowError, match="no slack table"):
        flow.worst_slack("No paths found.\n")


# VIOLATIONS

def test_antennas():
    assert flow.antenna_violations(flow.section(case("flow_timing.log"), "antennas")) == 0
    with pytest.raises(flow.FlowError):
        flow.antenna_violations("[INFO ANT-0001] Found 0 pin violations.\n")


def test_drc_markers_agree_with_the_router():
    assert flow.drc_violations(case("flow_drc.rpt"), case("flow_route.log")) == 2
    assert flow.drc_violations("", "[INFO DRT-0199]   Number of violations = 0.\n") == 0


def test_drc_disagreement_fails():
    with pytest.raises(flow.FlowError, match="differs"):
        flow.drc_violations("", case("flow_route.log"))


def test_garbled_drc_report_fails():
    with pytest.raises(flow.FlowError, match="marker"):
        flow.drc_violations(case("flow_drc_garbled.rpt"), case("flow_route.log"))


def test_route_log_without_count_fails():
    with pytest.raises(flow.FlowError, match="count"):
        flow.drc_violations(case("flow_drc.rpt"), "[INFO DRT-0198] Complete detail routing.\n")


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.read_text(tmp_path / "5_route_drc.rpt")


# POWER

def test_power_total():
    internal, switching, leakage, total = flow.total_power(case("flow_power.log"))
    assert total == pytest.approx(63.31079e-6, rel=1e-6)
    assert leakage == pytest.approx(4.169534e-9, rel=1e-6)
    assert flow.activity_annotation(case("flow_power.log")) == (3553, 0)


def test_power_total_that_is_not_the_sum_fails():
    with pytest.raises(flow.FlowError, match="sum"):
        flow.total_power(case("flow_power_garbled.log"))


def test_power_without_total_fails():
    text = "".join(line for line in case("flow_power.log").splitlines(keepends=True) if not line.startswith("Total"))
    with pytest.raises(flow.FlowError, match="Total"):
        flow.total_power(text)
    with pytest.raises(flow.FlowError, match="annotation"):
        flow.activity_annotation(text.replace("unannotated", "left"))


# CONFIGURATION AND COMMAND

def test_corner_libraries():
    libraries = flow.corner_libraries((ROOT / "flow/config.mk").read_text())
    assert libraries == {"slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib", "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}
    with pytest.raises(flow.FlowError):
        flow.corner_libraries("export SLOW_LIB_FILES = $(KIT_LIB)/nokit_ss.lib\n")


def test_bench_without_a_flow_prints_no_figure(tmp_path):
    environment = {**os.environ, "PYTHONPATH": str(ROOT), "SIGNOFF_DIR": str(tmp_path / "run"), "PDK_ROOT": str(tmp_path)}
    result = subprocess.run([sys.executable, "-m", "rumle.flow"], cwd=tmp_path, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout
