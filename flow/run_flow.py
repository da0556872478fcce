#!/usr/bin/env python3
"""Sequencer flow bench"""

import math
import os
import re
import resource
import shutil
import signal
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PLATFORM = "ihp-sg13g2"
DESIGN = "cds_sequencer"
WORK = ROOT / "build" / "flow"
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
CORES = 2

FLOW_SECONDS = 20 * 60
TIMING_SECONDS = 3 * 60

CORNER_LIBS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
STRAP_LAYER = "TopMetal1"
STRAP_PITCH = "22.68"

# OpenSTA reports 1e30 where no path is constrained
LARGEST_SLACK = 1e6

TIMING_TCL = """\
if {{[catch {{
  read_liberty {lib}
  read_db {odb}
  read_spef {spef}

  # Source the SDC with the tree built, so the port delays take the
  # reference pin of this corner
  set ::clock_tree_built 1
  read_sdc {sdc}

  # Read the parasitics again, because a load set after them is timed wrongly
  read_spef {spef}
  set_propagated_clock [all_clocks]
  set_timing_derate -early 0.95
  set_timing_derate -late 1.05

  puts "constraint check begins"
  check_setup -verbose
  puts "constraint check ends"
  puts "setup_slack [worst_slack -max]"
  puts "hold_slack [worst_slack -min]"

  report_checks -path_delay max -format full_clock_expanded
  report_checks -path_delay min -format full_clock_expanded
}} message]}} {{
  puts "error: $message"
  exit 1
}}
"""


class FlowError(Exception):
    pass


def read_text(path, what):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise FlowError(f"cannot read the {what} {path}: {error.strerror}") from None


def set_strap_pitch(pdn_text, layer, pitch):
    """Return the grid script with the stripes of one layer at a new pitch."""
    pattern = re.compile(r"(add_pdn_stripe\b[^\n]*-layer \{" + re.escape(layer) + r"\}[^\n]*-pitch \{)([^}]*)(\})")
    text, count = pattern.subn(lambda match: match.group(1) + pitch + match.group(3), pdn_text)
    if count != 1:
        raise FlowError(f"expected one {layer} stripe in the platform's grid script, found {count}")
    return text


def route_violations(log_text):
    """Return the violation count of the router's last pass."""
    lines = [line for line in log_text.splitlines() if "DRT-0199" in line]
    if not lines:
        raise FlowError("the route log has no DRT-0199 line")
    match = re.search(r"Number of violations = (\d+)\.?\s*$", lines[-1])
    if not match:
        raise FlowError(f"cannot read the violation count in: {lines[-1].strip()}")
    return int(match.group(1))


def corner_slacks(output):
    """Return the setup and hold slack printed by the timing script."""
    lines = output.splitlines()
    if "constraint check begins" not in lines or "constraint check ends" not in lines:
        raise FlowError("the timing output has no constraint check")
    begin = lines.index("constraint check begins")
    end = lines.index("constraint check ends")
    warnings = [line.strip() for line in lines[begin + 1:end] if line.strip()]
    if warnings:
        raise FlowError("the constraints leave paths unchecked: " + "; ".join(warnings))

    slacks = {}
    for check in ("setup", "hold"):
        found = [line for line in lines if line.startswith(f"{check}_slack ")]
        if len(found) != 1:
            raise FlowError(f"expected one {check} slack line in the timing output, found {len(found)}")
        text = found[0].split(maxsplit=1)[1].strip()
        try:
            value = float(text)
        except ValueError:
            raise FlowError(f"cannot read the {check} slack: {text}") from None
        if not math.isfinite(value) or abs(value) >= LARGEST_SLACK:
            raise FlowError(f"the {check} slack {text} means no constrained path")
        slacks[check] = value
    return slacks["setup"], slacks["hold"]


def worse(setup, hold):
    return min(setup, hold)


def run(command, log_path, seconds, cwd=None):
    """Run a command with its output in a log, and stop it at a time-out."""
    log_path.parent.mkdir(parents=True, exist_ok=True)
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT, cwd=cwd, start_new_session=True)
        try:
            code = process.wait(timeout=seconds)
        except subprocess.TimeoutExpired:
            stop(process)
            raise FlowError(f"{command[0]} timed out after {seconds} s, see {log_path}") from None
    if code != 0:
        raise FlowError(f"{command[0]} exited with {code}, see {log_path}")


def stop(process):
    # End the whole process group, since make leaves its tools running
    for sent in (signal.SIGTERM, signal.SIGKILL):
        try:
            os.killpg(process.pid, sent)
        except ProcessLookupError:
            return
        try:
            process.wait(timeout=10)
            return
        except subprocess.TimeoutExpired:
            continue


def run_flow():
    platform_pdn = FLOW_HOME / "platforms" / PLATFORM / "pdn.tcl"
    pdn_text = read_text(platform_pdn, "platform's grid script")

    # Start from an empty run folder, so no earlier result is read
    if WORK.exists():
        shutil.rmtree(WORK)
    WORK.mkdir(parents=True)

    # Write the grid with straps that fit the core
    (WORK / "pdn.tcl").write_text(set_strap_pitch(pdn_text, STRAP_LAYER, STRAP_PITCH))

    log_path = WORK / "flow.log"
    print(f"flow: running ORFS on {DESIGN}, log in {log_path.relative_to(ROOT)}", flush=True)
    run(["make", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}", f"NUM_CORES={CORES}"],
        log_path, FLOW_SECONDS)


def read_corner(corner, results):
    script = WORK / f"timing_{corner}.tcl"
    script.write_text(TIMING_TCL.format(
        lib=FLOW_HOME / "platforms" / PLATFORM / "lib" / CORNER_LIBS[corner],
        odb=results / "6_final.odb",
        spef=results / "6_final.spef",
        sdc=SDC,
    ))
    log_path = WORK / f"timing_{corner}.log"
    run(["openroad", "-exit", "-no_init", "-threads", str(CORES), str(script)], log_path, TIMING_SECONDS, cwd=ROOT)
    return corner_slacks(read_text(log_path, f"{corner} timing log"))


def main():
    try:
        run_flow()

        logs = WORK / "logs" / PLATFORM / DESIGN / "base"
        results = WORK / "results" / PLATFORM / DESIGN / "base"
        for name in ("6_final.odb", "6_final.spef"):
            if not (results / name).is_file():
                raise FlowError(f"the flow left no {results / name}")

        violations = route_violations(read_text(logs / "5_2_route.log", "route log"))
        print(f"flow: {violations} routing violations", flush=True)

        slacks = {}
        for corner in CORNER_LIBS:
            setup, hold = read_corner(corner, results)
            print(f"flow: {corner} corner, setup slack {setup:.4f} ns, hold slack {hold:.4f} ns", flush=True)
            slacks[corner] = worse(setup, hold)
    except FlowError as error:
        print(f"flow: FAILED: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {violations}")
    print(f"slack_slow_ns = {slacks['slow']:.4f}")
    print(f"slack_fast_ns = {slacks['fast']:.4f}")

    # print the CPU time of the flow and the timing runs
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
