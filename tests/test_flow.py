import os
import subprocess
import sys
from pathlib import Path

import pytest

from measure import flow

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def read_case(name):
    return (CASES / name).read_text()


def test_clean_layout_reads_zero():
    total, counts = flow.violations(read_case("flow_violations_clean.log"))
    assert total == 0 and set(counts) == set(flow.VIOLATIONS)


def test_violations_are_summed():
    total, counts = flow.violations(read_case("flow_violations_dirty.log"))
    assert counts == {"drc_markers": 3, "antenna_nets": 1, "unrouted_nets": 2}
    assert total == 6


def test_check_cut_short_fails():
    with pytest.raises(flow.FlowError, match="unrouted_nets"):
        flow.violations(read_case("flow_violations_cut.log"))


def test_unreadable_count_fails():
    with pytest.raises(flow.FlowError, match="unreadable"):
        flow.violations("drc_markers many\nantenna_nets 0\nunrouted_nets 0\n")


def test_slacks_of_one_corner():
    assert flow.worst_slacks(read_case("flow_timing_slow.log")) == (13.3438, 0.0989)
    assert flow.worst_slacks(read_case("flow_timing_negative.log")) == (-0.25, -0.01)


def test_unconstrained_design_fails():
    with pytest.raises(flow.FlowError, match="no path is timed"):
        flow.worst_slacks(read_case("flow_timing_unconstrained.log"))


def test_report_without_hold_fails():
    with pytest.raises(flow.FlowError, match="without"):
        flow.worst_slacks(read_case("flow_timing_no_hold.log"))


def test_settings_need_every_value():
    text = read_case("flow_settings.log")
    settings = flow.flow_settings(text, ["RESULTS_DIR", "SLOW_LIB_FILES"])
    assert settings["RESULTS_DIR"] == "./results/ihp-sg13g2/trim_search/base"
    with pytest.raises(flow.FlowError, match="FAST_LIB_FILES"):
        flow.flow_settings(text, ["RESULTS_DIR", "FAST_LIB_FILES"])


def test_flow_runs_in_the_run_folder():
    command = flow.make_command("/flow", "finish")
    assert command[:3] == ["make", "-f", "/flow/Makefile"]
    assert "WORK_HOME=." in command and "NUM_CORES=1" in command and command[-1] == "finish"


def test_failed_step_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="exit 2"):
        flow.run_logged([sys.executable, "-c", "import sys; sys.exit(2)"], str(tmp_path), "step.log", 1)


def test_without_run_folder_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF")}
    result = subprocess.run([sys.executable, "-m", "measure.flow"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0 and "violations" not in result.stdout


def test_tools_keep_their_files_in_the_run(tmp_path):
    environment = flow.tool_environment(str(tmp_path), FLOW_SDC="c.sdc")
    assert environment["HOME"].startswith(str(tmp_path))
    assert environment["XDG_RUNTIME_DIR"].startswith(str(tmp_path)) and environment["FLOW_SDC"] == "c.sdc"
    assert os.path.isdir(environment["XDG_RUNTIME_DIR"])
