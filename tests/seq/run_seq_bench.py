#!/usr/bin/env python3
"""Sequencer testbench runner."""

import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build" / "seq_bench"
SOURCE = ROOT / "rtl" / "tsense_seq.sv"
SEED = 1729


def count_failures(records, cases):
    """Return (failures, unfinished cases) from the case records.

    A case without a record did not finish, and counts as one failure.
    """
    done = {record["case"]: record for record in records}
    unfinished = [case for case in cases if case not in done]
    failures = sum(int(record["misses"]) for record in done.values()) + len(unfinished)
    return failures, unfinished


def read_records(path):
    if not path.exists():
        return []
    with open(path, encoding="utf-8") as handle:
        return [json.loads(line) for line in handle if line.strip()]


def main():
    try:
        from cocotb_tools.runner import get_runner
    except ImportError:
        print("cocotb is not installed (python3 -m pip install cocotb)", file=sys.stderr)
        return 2
    sys.path.insert(0, str(Path(__file__).resolve().parent))
    from seq_cases import CASES

    BUILD.mkdir(parents=True, exist_ok=True)
    record_path = BUILD / "cases.jsonl"
    record_path.unlink(missing_ok=True)

    # Build and run in Icarus
    print(f"building {SOURCE.relative_to(ROOT)} in Icarus", flush=True)
    runner = get_runner("icarus")
    runner.build(sources=[SOURCE], hdl_toplevel="tsense_seq", build_dir=BUILD, always=True)
    try:
        runner.test(test_module="seq_cases", hdl_toplevel="tsense_seq", build_dir=BUILD,
                    test_dir=BUILD, seed=SEED, extra_env={"SEQ_RECORD": str(record_path)})
    except SystemExit as error:
        print(f"the simulation stopped with status {error.code}", flush=True)

    # Sum the misses of every case
    failures, unfinished = count_failures(read_records(record_path), CASES)
    for case in unfinished:
        print(f"case {case} did not finish", flush=True)
    print(f"failures = {failures}", flush=True)
    return 1 if unfinished else 0


if __name__ == "__main__":
    sys.exit(main())
