"""Flow bench parsing"""

import importlib.util
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "flow" / "run_flow.py"
spec = importlib.util.spec_from_file_location("run_flow", SCRIPT)
run_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_flow)
FlowError = run_flow.FlowError

ROUTE_LOG = """\
[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 76.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 18.
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = 3.
Total wire length = 5808 um.
"""

TIMING_OUTPUT = """\
[INFO ORD-0030] Using 2 thread(s).
constraint check begins
constraint check ends
setup_slack 9.191353716066448
hold_slack 0.27055602968247955
Startpoint: ph_tb (rising edge-triggered flip-flop clocked by clk)
"""

PDN = """\
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -pitch {7.56} -offset {0} -followpins \\
  -extend_to_core_ring
add_pdn_stripe -grid {grid} -layer {TopMetal1} -width {2.200} -pitch {75.6} -offset {13.600} \\
  -extend_to_core_ring
add_pdn_stripe -grid {grid} -layer {TopMetal2} -width {2.200} -pitch {75.6} -offset {13.600} \\
  -extend_to_core_ring
"""


# Route violations
def test_last_pass_counts():
    count = run_flow.route_violations(ROUTE_LOG)
    print(f"route violations: {count}")
    assert count == 3


def test_clean_route():
    log = ROUTE_LOG.replace("= 3.", "= 0.")
    assert run_flow.route_violations(log) == 0


def test_route_line_missing():
    log = "\n".join(line for line in ROUTE_LOG.splitlines() if "DRT-0199" not in line)
    with pytest.raises(FlowError, match="no DRT-0199"):
        run_flow.route_violations(log)


def test_route_count_garbled():
    with pytest.raises(FlowError, match="cannot read"):
        run_flow.route_violations(ROUTE_LOG.replace("= 3.", "= 3O."))


def test_route_log_missing(tmp_path):
    with pytest.raises(FlowError, match="cannot read the route log"):
        run_flow.read_text(tmp_path / "5_2_route.log", "route log")


# Corner slack
def test_corner_slacks():
    setup, hold = run_flow.corner_slacks(TIMING_OUTPUT)
    print(f"setup {setup:.4f} ns, hold {hold:.4f} ns")
    assert setup == pytest.approx(9.19135, abs=1e-5)
    assert hold == pytest.approx(0.27056, abs=1e-5)


def test_negative_slack_is_read():
    output = TIMING_OUTPUT.replace("hold_slack 0.27055602968247955", "hold_slack -0.0312")
    assert run_flow.corner_slacks(output)[1] == pytest.approx(-0.0312)


def test_worse_of_setup_and_hold():
    assert run_flow.worse(9.19, 0.27) == 0.27
    assert run_flow.worse(0.27, 9.19) == 0.27
    assert run_flow.worse(-0.05, 0.11) == -0.05
    assert run_flow.worse(0.11, -0.05) == -0.05


@pytest.mark.parametrize("check", ["setup", "hold"])
def test_slack_line_missing(check):
    output = "\n".join(line for line in TIMING_OUTPUT.splitlines() if not line.startswith(check))
    with pytest.raises(FlowError, match=f"one {check} slack line"):
        run_flow.corner_slacks(output)


def test_slack_garbled():
    output = TIMING_OUTPUT.replace("hold_slack 0.27055602968247955", "hold_slack 0.27O5")
    with pytest.raises(FlowError, match="cannot read the hold slack"):
        run_flow.corner_slacks(output)


def test_slack_of_no_path():
    output = TIMING_OUTPUT.replace("setup_slack 9.191353716066448", "setup_slack 1e+30")
    with pytest.raises(FlowError, match="no constrained path"):
        run_flow.corner_slacks(output)


def test_constraint_warning_fails():
    output = TIMING_OUTPUT.replace(
        "constraint check ends",
        "Warning: There are 6 unconstrained endpoints.\n  ph_rst\nconstraint check ends")
    with pytest.raises(FlowError, match="unchecked"):
        run_flow.corner_slacks(output)


def test_constraint_check_missing():
    output = TIMING_OUTPUT.replace("constraint check begins\n", "")
    with pytest.raises(FlowError, match="no constraint check"):
        run_flow.corner_slacks(output)


# Grid copy
def test_strap_pitch():
    text = run_flow.set_strap_pitch(PDN, "TopMetal1", "22.68")
    lines = [line for line in text.splitlines() if "-pitch" in line]
    assert "-pitch {22.68}" in lines[1]
    assert "-pitch {75.6}" in lines[2]
    assert "-pitch {7.56}" in lines[0]


def test_strap_layer_missing():
    with pytest.raises(FlowError, match="found 0"):
        run_flow.set_strap_pitch(PDN, "nolayer", "22.68")


# Commands and figures
def test_failing_command(tmp_path):
    command = [sys.executable, "-c", "import sys; sys.exit(3)"]
    with pytest.raises(FlowError, match="exited with 3"):
        run_flow.run(command, tmp_path / "run.log", 60)


def test_command_time_out(tmp_path):
    command = [sys.executable, "-c", "import time; time.sleep(60)"]
    with pytest.raises(FlowError, match="timed out"):
        run_flow.run(command, tmp_path / "run.log", 1)


def test_failed_flow_prints_no_figure(monkeypatch, capsys):
    def failed_flow():
        raise FlowError("make exited with 2")

    monkeypatch.setattr(run_flow, "run_flow", failed_flow)
    assert run_flow.main() != 0
    captured = capsys.readouterr()
    assert " = " not in captured.out
    assert "make exited with 2" in captured.err


def test_missing_results_print_no_figure(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(run_flow, "run_flow", lambda: None)
    monkeypatch.setattr(run_flow, "WORK", tmp_path)
    assert run_flow.main() != 0
    captured = capsys.readouterr()
    assert " = " not in captured.out
    assert "6_final.odb" in captured.err
