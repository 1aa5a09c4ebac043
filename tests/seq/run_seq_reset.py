#!/usr/bin/env python3
"""Sequencer reset test runner."""

import argparse
import os
import re
import subprocess
import sys
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "tests" / "seq" / "seq_reset.sv"
SOURCE = ROOT / "rtl" / "tsense_seq.sv"
TAG = "seq_reset "
TIMEOUT_S = 600

PATTERNS = {
    "case": re.compile(r"case (\w+) half (-?\d+) outputs ([01xz]+) at .*"),
    "done": re.compile(r"done (\w+) frames (\d+) unknown (\d+)"),
    "unknown": re.compile(r"unknown (\S+ ns) (\S+) ([01xz]) (\w+)"),
    "stall": re.compile(r"stall (\w+) .*"),
    "timeout": re.compile(r"timeout .*"),
    "end": re.compile(r"end checks (\d+) unknown (\d+) stalls (\d+)"),
}


def parse_line(line):
    """Return (kind, fields) for a line of the bench, or None for any other line.

    A line with the bench's tag that fits no pattern raises ValueError.
    """
    if not line.startswith(TAG):
        return None
    text = line[len(TAG):].strip()
    for kind, pattern in PATTERNS.items():
        match = pattern.fullmatch(text)
        if match:
            return kind, match.groups()
    raise ValueError(f"unreadable bench line: {line.strip()}")


def summarize(records):
    """Return (unknown outputs, problems) from the parsed bench lines.

    The count stands only if the run reached its end line, every case that
    started finished, and the cases' counts add up to the total.
    """
    problems = []
    started, finished = [], {}
    end = None
    stalls = 0
    for kind, fields in records:
        if kind == "case":
            started.append(fields[0])
        elif kind == "done":
            finished[fields[0]] = int(fields[2])
        elif kind == "stall":
            stalls += 1
        elif kind == "timeout":
            problems.append("the simulation hit its time limit")
        elif kind == "end":
            end = tuple(int(field) for field in fields)

    if end is None:
        problems.append("the simulation did not reach its end line")
        return sum(finished.values()), problems
    checks, unknown, end_stalls = end
    for case in started:
        if case not in finished:
            problems.append(f"case {case} did not finish")
    if not started:
        problems.append("no case ran")
    if checks == 0:
        problems.append("no output was checked")
    if sum(finished.values()) != unknown:
        problems.append(f"the cases count {sum(finished.values())} unknown bits, the end line {unknown}")
    if max(stalls, end_stalls):
        problems.append(f"{max(stalls, end_stalls)} waits for a frame start stalled")
    return unknown, problems


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", type=Path, default=SOURCE, help="sequencer source (default rtl/tsense_seq.sv)")
    args = parser.parse_args()
    rtl = args.rtl.resolve()
    build = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "seq_reset"
    build.mkdir(parents=True, exist_ok=True)
    image = build / "seq_reset.vvp"
    image.unlink(missing_ok=True)

    # Build
    print(f"building {BENCH.relative_to(ROOT)} with {rtl}", flush=True)
    built = subprocess.run(["iverilog", "-g2012", "-s", "seq_reset", "-o", str(image), str(BENCH), str(rtl)],
                           capture_output=True, text=True)
    sys.stdout.write(built.stdout + built.stderr)
    if built.returncode != 0 or not image.exists():
        print(f"iverilog failed with status {built.returncode}", flush=True)
        return 1

    # Run, echoing the bench's progress
    # The timer kills a run that stops printing as well as one that runs long.
    print("running vvp", flush=True)
    records, problems = [], []
    log = build / "seq_reset.log"
    with open(log, "w", encoding="utf-8") as handle:
        process = subprocess.Popen(["vvp", "-n", str(image)], cwd=build, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        timer = threading.Timer(TIMEOUT_S, process.kill)
        timer.start()
        for line in process.stdout:
            handle.write(line)
            print(line[len(TAG):] if line.startswith(TAG) else line, end="", flush=True)
            try:
                record = parse_line(line)
            except ValueError as error:
                problems.append(str(error))
                continue
            if record:
                records.append(record)
        status = process.wait()
        timer.cancel()
    if status != 0:
        problems.append(f"vvp ended with status {status}")

    # Judge the run
    unknown, found = summarize(records)
    problems += found
    for problem in problems:
        print(f"error: {problem}", flush=True)
    stalled_only = all("stalled" in problem for problem in problems)
    if not problems or (stalled_only and unknown > 0):
        print(f"unknown_outputs = {unknown}", flush=True)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
