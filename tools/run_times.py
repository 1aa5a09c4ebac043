#!/usr/bin/env python3
"""Run times of a sign-off."""

import argparse
import sys
from collections import defaultdict
from pathlib import Path

COMMANDS = ("run.log.cmd", "command.log.cmd")


class TimesError(Exception):
    pass


def run_folders(root):
    """Every folder spec/BENCH/CORNER in which signoff started a simulation or a command bench.

    Other logs with the same names, such as a fault's own sign-off run, are no bench run.
    """
    found = set()
    for name in COMMANDS:
        found.update(path.parent for path in root.rglob(name) if path.parent.parent.parent.name == "spec")
    return sorted(found)


def duration(folder):
    """Seconds from the command's start to the last file that the run wrote."""
    starts = [(folder / name).stat().st_mtime for name in COMMANDS if (folder / name).is_file()]
    ends = [path.stat().st_mtime for path in folder.iterdir() if path.is_file()]
    return max(ends) - min(starts)


def key_of(root, folder):
    """Configuration, the fault that ran it or 'sign-off', and bench."""
    parts = folder.relative_to(root).parts
    if len(parts) < 4:
        raise TimesError(f"{folder} lies in no configuration's folder")
    phase = parts[parts.index("faults") + 1] if "faults" in parts else "sign-off"
    return parts[0], phase, parts[-2]


def summarise(root):
    root = Path(root)
    if not root.is_dir():
        raise TimesError(f"{root} is not a folder")
    folders = run_folders(root)
    if not folders:
        raise TimesError(f"{root} holds no run")
    table = defaultdict(list)
    for folder in folders:
        table[key_of(root, folder)].append(duration(folder))
    return {key: (len(times), sum(times), max(times)) for key, times in sorted(table.items())}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("root", help="the folder that holds one sign-off folder per configuration")
    args = parser.parse_args(argv)
    try:
        rows = summarise(args.root)
    except (TimesError, OSError) as error:
        print(f"run_times: {error}", file=sys.stderr)
        return 1
    print(f"{'configuration':<20} {'phase':<28} {'bench':<12} {'runs':>5} {'minutes':>9} {'longest':>9}")
    for (config, phase, bench), (runs, total, longest) in rows.items():
        print(f"{config:<20} {phase:<28} {bench:<12} {runs:>5} {total / 60:>9.1f} {longest / 60:>9.1f}")
    print(f"run_times: {len(rows)} benches, {sum(row[0] for row in rows.values())} runs, "
          f"{sum(row[1] for row in rows.values()) / 60:.1f} run minutes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
