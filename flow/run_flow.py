#!/usr/bin/env python3
"""Sequencer place and route flow."""

import math
import os
import re
import resource
import shutil
import signal
import subprocess
import sys
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
PDK = Path(os.environ.get("PDK_ROOT", "")) / "sky130A"
LIBERTY = PDK / "libs.ref" / "sky130_fd_sc_hd" / "lib"
RULES = PDK / "libs.tech" / "openlane"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", ""))
DESIGN = "tsense_seq"
FLOW_TIMEOUT_S = 1800
STA_TIMEOUT_S = 300

# Slow cells with maximum RC and fast cells with minimum RC, as sign-off pairs them
CORNERS = {
    "slow": ("sky130_fd_sc_hd__ss_100C_1v60.lib", "rules.openrcx.sky130A.max.calibre"),
    "fast": ("sky130_fd_sc_hd__ff_n40C_1v95.lib", "rules.openrcx.sky130A.min.calibre"),
}

STEP = re.compile(r"^Running (\S+), stage (\S+)")
VIOLATIONS = re.compile(r"Number of violations = (\d+)\.")
SLACK = re.compile(r"^corner slack setup (\S+) hold (\S+)$", re.M)


class FlowError(Exception):
    pass


def work_home():
    signoff = os.environ.get("SIGNOFF_DIR")
    return (Path(signoff) / "flow") if signoff else ROOT / "build" / "flow"


def sdc_helpers():
    """signoff's SDC procedures, which the constraints source for their port budgets."""
    command = shutil.which("signoff")
    if not command:
        raise FlowError("signoff is not on PATH")
    helpers = Path(command).resolve().parents[1] / "sdc.tcl"
    if not helpers.is_file():
        raise FlowError(f"signoff has no sdc.tcl beside {Path(command).resolve().parent}")
    return helpers


def tools():
    """Environment of every flow and timing step."""
    if not os.environ.get("PDK_ROOT") or not PDK.is_dir():
        raise FlowError("PDK_ROOT does not hold sky130A")
    if not os.environ.get("FLOW_HOME") or not (FLOW_HOME / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the stock flow")
    return dict(os.environ, TMPDIR="/tmp", FLOW_HOME=str(FLOW_HOME), PDK_ROOT=str(PDK.parent),
                SIGNOFF_SDC_HELPERS=str(sdc_helpers()))


def run_make(work):
    """Run the stock flow to the end, printing each step as it starts."""
    environment = tools()
    command = ["make", "-f", str(FLOW_HOME / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
               f"WORK_HOME={work}", "NUM_CORES=2"]
    log = work / "make.log"
    with open(log, "w", encoding="utf-8") as handle:
        process = subprocess.Popen(command, cwd=work, env=environment, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True, start_new_session=True)

        # Stop the whole make tree if it runs too long
        timer = threading.Timer(FLOW_TIMEOUT_S, os.killpg, (process.pid, signal.SIGKILL))
        timer.start()
        started = time.monotonic()
        for line in process.stdout:
            handle.write(line)
            step = STEP.match(line)
            if step:
                print(f"  step {step.group(2)} ({time.monotonic() - started:.0f} s)", flush=True)
        status = process.wait()
        timer.cancel()
    if status != 0:
        raise FlowError(f"make stopped with status {status}; see {log}")


def route_violations(results, logs):
    """Return the router's last violation count, which is its final check."""
    log = logs / "5_2_route.log"
    if not (results / "6_final.odb").exists() or not log.exists():
        raise FlowError("the flow left no 6_final.odb or no route log")
    counts = VIOLATIONS.findall(log.read_text(encoding="utf-8", errors="replace"))
    if not counts:
        raise FlowError(f"no violation count in {log}")
    return int(counts[-1])


def corner_slack(work, odb, corner):
    """Return (setup, hold) slack in ns from one openroad session with one corner loaded."""
    liberty, rules = CORNERS[corner]
    environment = dict(tools(), CORNER_LIBERTY=str(LIBERTY / liberty), CORNER_RULES=str(RULES / rules),
                       CORNER_SPEF=str(work / f"{corner}.spef"), FINAL_ODB=str(odb),
                       SEQUENCER_SDC=str(FLOW / "tsense_seq.sdc"))
    log = work / f"slack_{corner}.log"
    try:
        done = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "2", "-exit",
                               str(FLOW / "corner_slack.tcl")], cwd=work, env=environment,
                              capture_output=True, text=True, timeout=STA_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise FlowError(f"timing at the {corner} corner ran over {STA_TIMEOUT_S} s")
    log.write_text(done.stdout + done.stderr, encoding="utf-8")
    found = SLACK.findall(done.stdout)
    if done.returncode != 0 or len(found) != 1:
        raise FlowError(f"timing at the {corner} corner failed; see {log}")
    setup, hold = (float(value) for value in found[0])
    if not all(math.isfinite(value) and abs(value) < 1e6 for value in (setup, hold)):
        raise FlowError(f"no constrained path at the {corner} corner; see {log}")
    return setup, hold


def main():
    started = time.monotonic()
    work = work_home()

    # Start from an empty work folder
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    results = work / "results" / "sky130hd" / DESIGN / "base"
    logs = work / "logs" / "sky130hd" / DESIGN / "base"

    try:
        # Run the flow
        print(f"running the stock flow in {work}", flush=True)
        run_make(work)

        # Read the router's final count
        violations = route_violations(results, logs)
        print(f"  routed, last check with {violations} violations", flush=True)

        # Time each corner alone
        # The final odb is extracted afresh at each corner and timed with the committed SDC, one
        # Liberty at a time, as sign-off does; the flow's own reports mix both corners in one session.
        slacks = {}
        for corner in CORNERS:
            slacks[corner] = corner_slack(work, results / "6_final.odb", corner)
            print(f"  {corner}: setup slack {slacks[corner][0]:.3f} ns, hold slack {slacks[corner][1]:.3f} ns",
                  flush=True)
    except FlowError as error:
        print(f"error: {error}", flush=True)
        return 1

    # Report
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"elapsed {time.monotonic() - started:.0f} s, CPU {used.ru_utime + used.ru_stime:.0f} s", flush=True)
    print(f"setup_slack_ns = {min(setup for setup, _ in slacks.values()):.4f}", flush=True)
    print(f"hold_slack_ns = {min(hold for _, hold in slacks.values()):.4f}", flush=True)
    print(f"route_violations = {violations}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
