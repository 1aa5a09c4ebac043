#!/usr/bin/env python3
"""Dynamic element matching bench figures."""

import sys

import numpy as np

import figures

CYCLES = 9
COLUMNS = ["v(tout_pin)", "v(frame_pin)", "v(ph_pin)", "v(rst_pin)", "v(xdut.e1)", "v(xdut.e2)",
           *(f"v(sel{unit}_pin)" for unit in range(figures.SELECT_PINS))]


def compute(run):
    wave = figures.read_wave(run.directory / "wave.txt", COLUMNS)
    cs_units, cbe_units = figures.count_units(run.directory)
    cycles = figures.measured_cycles(wave, run.vdd, CYCLES)
    e1, e2 = figures.dc_emitters(wave, run.vdd, cycles[0].release)
    x_dc = figures.ratio(cs_units * (e2 - e1), cbe_units * e2, "the DC ratio")

    # Ratio of each cycle, with the unit on e1 through its V_BE and delta-V_BE groups
    ratios, units = [], []
    for number, cycle in enumerate(cycles, start=1):
        t_be, t_dbe, t_off = cycle.groups()
        ratios.append(figures.ratio(t_dbe - t_off, t_be - t_off, f"the ratio of cycle {number}"))
        units.append(figures.unit_on_e1(wave, run.vdd, cycle.tout[0] + figures.EDGE_TOLERANCE,
                                        cycle.tout[2] - figures.EDGE_TOLERANCE))
        figures.progress(f"cycle {number}: unit {units[-1]} on e1, x {ratios[-1]:.6f}")

    # Check that the cycles cover every unit once
    if sorted(units) != list(range(figures.SELECT_PINS)):
        figures.fail(f"the {CYCLES} cycles put units {units} on e1, not each unit once")

    x_mean = float(np.mean(ratios))
    results = []
    for number, (unit, x) in enumerate(zip(units, ratios), start=1):
        results += [(f"unit_{number:02d}", unit), (f"x_{number:02d}", x),
                    (f"ratio_error_{number:02d}_pct", 100 * (x / x_dc - 1))]
    results += [
        ("x_mean", x_mean),
        ("x_dc", x_dc),
        ("ratio_error_mean_pct", 100 * (x_mean / x_dc - 1)),
        ("x_spread_pct", 100 * (max(ratios) - min(ratios)) / x_dc),
        ("cs_units", cs_units),
        ("cbe_units", cbe_units),
        ("vbe_v", e2),
        ("dvbe_mv", (e2 - e1) * 1e3),
    ]
    return results


if __name__ == "__main__":
    sys.exit(figures.main(compute))
