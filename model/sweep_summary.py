#!/usr/bin/env python3
"""Summarise a model sweep."""

import re
import sys
from pathlib import Path

FIGURE = re.compile(r"(?m)^(temp_error_c|temp_error_body_c|temp_error_at_c|trim_c) = (\S+)$")
LIMIT_C = 1.5


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: sweep_summary.py RUNS_FOLDER")
    folder = Path(sys.argv[1])
    runs = sorted(path for path in folder.iterdir() if (path / "command.log").is_file()) if folder.is_dir() else []
    if not runs:
        raise SystemExit(f"no model runs under {folder}")

    # Read each run's figures, and count a run without them as failed
    failed, worst = [], {}
    print(f"{'run':<22} {'worst C':>8} {'at C':>6} {'body C':>7} {'trim C':>8}")
    for run in runs:
        found = dict(FIGURE.findall((run / "command.log").read_text(errors="replace")))
        if len(found) != 4:
            failed.append(run.name)
            print(f"{run.name:<22} no figures (see {run / 'command.log'})")
            continue
        values = {name: float(value) for name, value in found.items()}
        corner = run.name.split("_sample_")[0]
        worst[corner] = max(worst.get(corner, 0.0), values["temp_error_c"])
        print(f"{run.name:<22} {values['temp_error_c']:8.4f} {values['temp_error_at_c']:6.0f} "
              f"{values['temp_error_body_c']:7.4f} {values['trim_c']:+8.4f}")

    for corner, value in sorted(worst.items()):
        print(f"{corner}: worst {value:.4f} C, {'met' if value <= LIMIT_C else 'missed'} against {LIMIT_C} C")
    if failed:
        print(f"{len(failed)} runs gave no figures: {', '.join(failed)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
