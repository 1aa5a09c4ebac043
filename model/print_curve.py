#!/usr/bin/env python3
"""Print a model error curve."""

import sys
from pathlib import Path

import numpy as np

STEP_C = 5.0


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: print_curve.py error_curve.txt")
    path = Path(sys.argv[1])
    if not path.is_file():
        raise SystemExit(f"missing {path}")
    rows = np.loadtxt(path, ndmin=2)
    if rows.shape[1] != 3 or rows.shape[0] < 2:
        raise SystemExit(f"{path} is not a curve of temperature, reading and error")

    # Print every 5 C and the worst point
    print(f"{'true C':>8} {'read C':>10} {'error C':>9}")
    for temp, computed, error in rows:
        if abs(temp / STEP_C - round(temp / STEP_C)) < 1e-9:
            print(f"{temp:8.1f} {computed:10.4f} {error:+9.4f}")
    worst = int(np.argmax(np.abs(rows[:, 2])))
    print(f"worst {abs(rows[worst, 2]):.4f} C at {rows[worst, 0]:g} C")


if __name__ == "__main__":
    main()
