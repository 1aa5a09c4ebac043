#!/usr/bin/env python3
"""Top bench figures."""

import sys

import numpy as np

import figures
from figures import fail, progress, us

COLUMNS = ["v(tout_pin)", "v(frame_pin)", "v(ph_pin)", "v(rst_pin)", "v(xdut.e1)", "v(xdut.e2)",
           "v(xdut.xtim.ph_d)", "i(vsup)"]

# The emitters are read this long before the plates move
SETTLE = 20e-9

# Halves (1 to 24) in which a capacitor is connected to each emitter. The measured cycle holds
# V_BE (halves 1 to 8), delta-V_BE (9 to 16) and the next frame's offset group (17 to 24), which
# uses neither emitter.
CONNECTED = {"e1": range(9, 17), "e2": range(1, 17)}


def emitter_errors(wave, cycle, vdd, dc):
    """Error of e1 and e2 at the end of every sampling window, in volts."""
    time = wave["time"]
    hold_rises, hold_falls = figures.crossings(time, wave["v(xdut.xtim.ph_d)"], vdd / 2)
    hold_edges = np.concatenate((hold_rises, hold_falls))
    hold_rising = np.concatenate((np.ones(len(hold_rises), bool), np.zeros(len(hold_falls), bool)))
    order = np.argsort(hold_edges)
    hold_edges, hold_rising = hold_edges[order], hold_rising[order]

    events, rising = cycle.events()
    ph_rises, ph_falls = figures.crossings(time, wave["v(ph_pin)"], vdd / 2)
    ph_edges = np.sort(np.concatenate((ph_rises, ph_falls)))

    errors = {"e1": [], "e2": []}
    for half, (event, up) in enumerate(zip(events, rising), start=1):
        # Find the ph_d edge that follows this ph edge, before ph moves again
        following = ph_edges[ph_edges > event + figures.EDGE_TOLERANCE]
        limit = following[0] if len(following) else np.inf
        index = int(np.searchsorted(hold_edges, event, side="right"))
        if index == len(hold_edges) or hold_edges[index] >= limit:
            fail(f"no ph_d edge after the ph edge at {us(event)} us that ends half {half}")
        if hold_rising[index] != up:
            fail(f"ph_d moves against ph after the ph edge at {us(event)} us")

        # Read both emitters just before the plates move
        instant = hold_edges[index] - SETTLE
        for name, value in zip(("e1", "e2"), dc):
            errors[name].append(figures.value_at(time, wave[f"v(xdut.{name})"], instant) - value)

    progress(f"sampling windows: {len(events)} ph_d edges matched")
    return errors


def compute(run):
    wave = figures.read_wave(run.directory / "wave.txt", COLUMNS)
    cs_units, cbe_units = figures.count_units(run.directory)
    cycle = figures.measured_cycle(wave, run.vdd)
    e1, e2 = figures.dc_emitters(wave, run.vdd, cycle.release)

    # Ratio from the groups and from the DC voltages
    t_be, t_dbe, t_off = cycle.groups()
    x_measured = figures.ratio(t_dbe - t_off, t_be - t_off, "the measured ratio")
    x_dc = figures.ratio(cs_units * (e2 - e1), cbe_units * e2, "the DC ratio")
    error_pct = 100 * (figures.ratio(x_measured, x_dc, "the ratio error") - 1)

    # Supply current over the chop cycle
    idd = -figures.mean_over(wave["time"], wave["i(vsup)"], cycle.tout[0], cycle.tout[-1])

    errors = emitter_errors(wave, cycle, run.vdd, (e1, e2))
    worst = max(abs(errors[name][half - 1]) for name, halves in CONNECTED.items() for half in halves)

    results = [
        ("ratio_error_pct", abs(error_pct)),
        ("ratio_error_signed_pct", error_pct),
        ("x_measured", x_measured),
        ("x_dc", x_dc),
        ("cs_units", cs_units),
        ("cbe_units", cbe_units),
        ("vbe_v", e2),
        ("dvbe_mv", (e2 - e1) * 1e3),
        ("t_off_us", t_off * 1e6),
        ("t_be_us", t_be * 1e6),
        ("t_dbe_us", t_dbe * 1e6),
        ("period_max_us", float(np.max(cycle.subcycles())) * 1e6),
        ("chop_period_us", cycle.chop_period() * 1e6),
    ]
    results += [(f"t1_{index:02d}_us", float(t1) * 1e6) for index, t1 in enumerate(cycle.t1(), start=1)]
    results.append(("idd_ua", idd * 1e6))
    for half in range(1, len(errors["e1"]) + 1):
        results.append((f"e1_error_{half:02d}_uv", errors["e1"][half - 1] * 1e6))
        results.append((f"e2_error_{half:02d}_uv", errors["e2"][half - 1] * 1e6))
    results.append(("emitter_error_max_uv", worst * 1e6))
    return results


if __name__ == "__main__":
    sys.exit(figures.main(compute))
