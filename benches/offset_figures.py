#!/usr/bin/env python3
"""Offset bench figures."""

import sys

import numpy as np

import figures

COLUMNS = ["v(tout_pin)", "v(frame_pin)", "v(ph_pin)", "v(rst_pin)", "v(xdut.e1)", "v(xdut.e2)",
           "v(xdut.xtim.ph_d)", "v(xdut.vint)"]


def compute(run):
    wave = figures.read_wave(run.directory / "wave.txt", COLUMNS)
    groups = figures.zero_groups(wave, run.vdd)
    e1, e2 = figures.dc_emitters(wave, run.vdd, groups.release)
    slopes = figures.ramp_slopes(wave, run.vdd, groups)
    cs_units, _ = figures.count_units(run.directory)
    cint_units = figures.count_integrating_units(run.directory)

    # Refer the zero group's excess to C_S
    # A DC input V on C_S adds C_S V (2/I+ + 2/I-) to a group, and C_int times each ramp is its
    # current. The excess of sub-cycles 3 and 4 is the whole excess, since the groups switch C_S
    # alike before them.
    t_off, t_zero = groups.tails()
    weight = 2 * (1 / abs(slopes[1]) + 1 / abs(slopes[-1]))
    residual = (t_zero - t_off) * cint_units / (cs_units * weight)

    return [
        ("residual_uv", abs(residual) * 1e6),
        ("residual_signed_uv", residual * 1e6),
        ("t_off_tail_us", t_off * 1e6),
        ("t_zero_tail_us", t_zero * 1e6),
        ("t_zero_us", float(groups.tout[1] - groups.tout[0]) * 1e6),
        ("ramp_plus_v_per_us", slopes[1] * 1e-6),
        ("ramp_minus_v_per_us", slopes[-1] * 1e-6),
        ("dvbe_mv", (e2 - e1) * 1e3),
        ("period_max_us", float(np.max(groups.subcycles())) * 1e6),
    ]


if __name__ == "__main__":
    sys.exit(figures.main(compute))
