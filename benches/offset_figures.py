#!/usr/bin/env python3
"""Offset bench figures."""

import sys

import numpy as np

import figures

COLUMNS = ["v(tout_pin)", "v(frame_pin)", "v(ph_pin)", "v(rst_pin)", "v(xdut.e1)", "v(xdut.e2)"]


def compute(run):
    wave = figures.read_wave(run.directory / "wave.txt", COLUMNS)
    cycle = figures.measured_cycle(wave, run.vdd)
    e1, e2 = figures.dc_emitters(wave, run.vdd, cycle.release)

    # Refer the zero group's excess to the input through delta-V_BE
    t_zero, t_dbe, t_off = cycle.groups()
    dvbe = e2 - e1
    residual = dvbe * figures.ratio(t_zero - t_off, t_dbe - t_zero, "the residual offset")

    return [
        ("residual_uv", abs(residual) * 1e6),
        ("residual_signed_uv", residual * 1e6),
        ("t_off_us", t_off * 1e6),
        ("t_zero_us", t_zero * 1e6),
        ("t_dbe_us", t_dbe * 1e6),
        ("dvbe_mv", dvbe * 1e3),
        ("period_max_us", float(np.max(cycle.subcycles())) * 1e6),
        ("chop_period_us", cycle.chop_period() * 1e6),
    ]


if __name__ == "__main__":
    sys.exit(figures.main(compute))
