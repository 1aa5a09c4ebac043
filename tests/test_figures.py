"""Short tests of the whole-circuit bench figures."""

import os
import re
import subprocess
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]

US = 1e-6
NS = 1e-9
UA = 1e-6
VDD = 1.8
EDGE = 2 * NS
RAMP_END = 5 * US
RELEASE = 40 * US
E1 = 52 * US

# tout reaches the pin this long after ph at each group start
LAGS = np.array([2, 3, 1, 4]) * NS

# ph edges of the first frame's offset group, and after the measured cycle from its last fall
WARMUP = np.array([40.8, 42.2, 43.4, 44.9, 46.3, 47.9, 49.6]) * US
AFTER = np.array([1.2, 3.5, 4.6]) * US
TAIL = 6 * US

# Supply current: before, during and after the measured cycle, and the spike at every ph rise
IDD_BEFORE = 40 * UA
IDD_FRAME = 30 * UA
IDD_AFTER = 45 * UA
SPIKE = 170 * UA
SPIKE_HALF_WIDTH = 100 * NS

TOP_COLUMNS = ["v(tout_pin)", "v(frame_pin)", "v(ph_pin)", "v(rst_pin)", "v(xdut.e1)", "v(xdut.e2)",
               "v(xdut.xtim.ph_d)", "i(vsup)"]
OFFSET_COLUMNS = ["v(xdut.e2)", "v(ph_pin)", "v(xdut.xtim.ph_d)", "v(frame_pin)", "v(rst_pin)",
                  "v(tout_pin)", "v(xdut.e1)", "v(xdut.vint)"]

FIGURE_LINE = re.compile(r"([a-z0-9_]+) = (-?\d+(\.\d*)?([eE][-+]?\d+)?)")


def small_errors(sign):
    """Distinct emitter errors of the 24 windows, in uV."""
    return [sign * (-1) ** half * (1 + 0.5 * half) for half in range(1, 25)]


@dataclass
class Design:
    """Group times in the order measured (V_BE or zero, delta-V_BE, offset) and the first three
    sub-cycles of each group, in us, with the DC emitters in V."""

    groups: tuple
    leading: tuple
    t1: tuple
    e1: float
    e2: float
    cs_units: int = 30
    cbe_units: int = 2
    e1_errors: list = field(default_factory=lambda: small_errors(1))
    e2_errors: list = field(default_factory=lambda: small_errors(-0.5))


def x_dc(design):
    return design.cs_units / design.cbe_units * (design.e2 - design.e1) / design.e2


def top_design(t_off, span, error_pct, leading, t1, e1, e2, cs_units, worst):
    """Groups placed so that the ratio error is exactly error_pct."""
    design = Design((), leading, t1, e1, e2, cs_units)
    x_measured = x_dc(design) * (1 + error_pct / 100)
    design.groups = (t_off + span, t_off + x_measured * span, t_off)
    for name, half, value in worst:
        getattr(design, f"{name}_errors")[half - 1] = value
    return design


# Largest sub-cycle last, worst emitter window last, with larger errors in the unused windows
# on either side of the used ones
TOP_LAST = top_design(20.0, 12.0, 0.05, ((7.9, 8.1, 8.0), (8.8, 8.9, 8.7), (2.4, 2.5, 2.6)),
                      tuple(1.00 + 0.03 * k for k in range(12)), 0.64, 0.70, 30,
                      [("e1", 8, 60.0), ("e2", 17, -75.0), ("e1", 17, 48.0), ("e2", 16, 39.0),
                       ("e1", 16, -42.0)])

# Largest sub-cycle first, worst emitter window first
TOP_FIRST = top_design(40.0, 12.0, -0.08, ((19.9, 6.5, 6.6), (14.1, 14.3, 14.2), (9.5, 10.2, 10.4)),
                       tuple(1.33 - 0.03 * k for k in range(12)), 0.638, 0.692, 40,
                       [("e2", 1, 55.0), ("e1", 9, -50.0), ("e1", 8, 90.0), ("e1", 1, -70.0),
                        ("e2", 17, -65.0), ("e2", 24, 80.0)])


def with_error(design, name, half, value):
    """A copy of the design with one emitter error changed, in uV."""
    errors = {"e1_errors": list(design.e1_errors), "e2_errors": list(design.e2_errors)}
    errors[f"{name}_errors"][half - 1] = value
    return replace(design, **errors)


class Bench:
    """Edges of one synthetic run, to be changed by a test before writing."""

    def __init__(self, design):
        self.design = design

        # Place tout, then the ph falls from each group start
        self.tout = E1 + np.cumsum([0.0, *design.groups]) * US
        starts = self.tout - LAGS
        falls = []
        for group in range(3):
            falls += list(starts[group] + np.cumsum([0.0, *design.leading[group]]) * US)
        falls.append(starts[3])
        self.falls = np.array(falls)
        self.rises = self.falls[:-1] + np.array(design.t1) * US

        # Add the first frame's offset group and the rest of the next group
        self.ph = np.sort(np.concatenate((WARMUP, self.falls, self.rises, self.falls[-1] + AFTER)))
        self.frame = [self.tout[2] + 1 * NS, self.tout[3] + 1 * NS]
        self.reset = [RELEASE]

        # Delay ph_d by a hold that differs at every edge
        self.hold = self.ph + (0.6 + 0.01 * (np.arange(len(self.ph)) % 25)) * US
        self.end = self.falls[-1] + TAIL

    def halves(self):
        """ph_d edges that end the 24 halves of the measured cycle."""
        first = int(np.searchsorted(self.ph, self.falls[0]))
        return self.hold[first + 1:first + 25]

    def expected_idd(self):
        span = self.tout[3] - self.tout[0]
        return (IDD_FRAME * span + len(self.rises) * SPIKE * SPIKE_HALF_WIDTH) / span / UA


def digital(edges, start=0.0):
    """Breakpoints of a 0/vdd signal that toggles at every edge."""
    level = start
    points = [(0.0, level)]
    for edge in edges:
        points += [(edge - EDGE / 2, level), (edge + EDGE / 2, VDD - level)]
        level = VDD - level
    return points


def emitter(bench, dc, step, errors):
    """Emitter breakpoints: a ramp across the DC window, warm-up drift and a plateau at each window."""
    before = RELEASE - 4.5 * US
    points = [(0.0, 0.0), (8 * US, dc - step), (before, dc - step), (RELEASE - 0.5 * US, dc + step),
              (RELEASE, dc + step), (RELEASE + 2 * US, dc + 300e-6), (E1 - 2 * US, dc + 300e-6),
              (E1 - 1 * US, dc)]
    for edge, error in zip(bench.halves(), errors):
        sample = edge - 20 * NS
        points += [(sample - 150 * NS, dc), (sample - 100 * NS, dc + error * 1e-6),
                   (sample + 10 * NS, dc + error * 1e-6), (sample + 60 * NS, dc)]
    return points


def supply(bench):
    first, last = bench.tout[0], bench.tout[3]
    points = [(0.0, 0.0), (RAMP_END, 50 * UA), (10 * US, IDD_BEFORE), (first - 50 * NS, IDD_BEFORE),
              (first - 10 * NS, IDD_FRAME)]
    for rise in bench.rises:
        points += [(rise - SPIKE_HALF_WIDTH, IDD_FRAME), (rise, IDD_FRAME + SPIKE),
                   (rise + SPIKE_HALF_WIDTH, IDD_FRAME)]
    points += [(last + 10 * NS, IDD_FRAME), (last + 50 * NS, IDD_AFTER)]
    return [(time, -current) for time, current in points]


def write_wave(path, bench, columns):
    design = bench.design
    reset = [(0.0, 0.0), (RAMP_END, VDD)] + digital(bench.reset, VDD)[1:]
    signals = {
        "v(tout_pin)": digital(bench.tout),
        "v(frame_pin)": digital(bench.frame),
        "v(ph_pin)": digital(bench.ph),
        "v(rst_pin)": reset,
        "v(xdut.e1)": emitter(bench, design.e1, -0.2e-3, design.e1_errors),
        "v(xdut.e2)": emitter(bench, design.e2, 0.5e-3, design.e2_errors),
        "v(xdut.xtim.ph_d)": digital(bench.hold),
        "i(vsup)": supply(bench),
    }

    # Sample every breakpoint and a fixed random grid, denser early in the DC window
    random = np.random.default_rng(1729)
    times = [random.uniform(0, bench.end, 800), random.uniform(RELEASE - 4.5 * US, RELEASE - 2.5 * US, 400)]
    for name in columns:
        times.append(np.array([time for time, _ in signals[name]]))
    grid = np.unique(np.concatenate(times))
    grid = np.concatenate(([0.0], grid[grid <= bench.end]))

    table = [grid]
    for name in columns:
        points = np.array(signals[name])
        assert np.all(np.diff(points[:, 0]) > 0), name
        table.append(np.interp(grid, points[:, 0], points[:, 1]))

    # Write as wrdata does, with a repeated t = 0
    with open(path, "w", encoding="ascii") as handle:
        handle.write(" " + "".join(f"{name:<24}" for name in ["time"] + columns).rstrip() + "\n")
        for row in np.array(table).T:
            handle.write(" " + "  ".join(f"{value:.16e}" for value in row) + "\n")


def sampler_lines(cs_units, cbe_units):
    lines = [".subckt tsense_sampler vdd vss vbp_l vbn_l e1 e2 vcm sum ph_l ph_lb chop_l chop1_l grp0_l",
             "+ grp0_lb grp1_l grp1_lb park_l rst_1 rst_2 brk_top brk_bot",
             "XTB t1_off t1_on vdd vss tsense_sampler_inv"]
    for unit in range(1, cs_units + 1):
        name = f"XCS{unit}" if unit % 2 else f"xcs{unit}"
        lines += [f"{name} cs_top cs_bot sky130_fd_pr__cap_mim_m3_1 w=11.03", "+ l=11.03"]
    for unit in range(1, cbe_units + 1):
        lines.append(f"XCBE{unit} be_top be_bot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03")
    lines += ["XCO1_1 o1_top o1_bot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03",
              "Cw_sum sum vss 15f", ".ends tsense_sampler"]
    return lines


def write_netlist(folder, cs_units, cbe_units, sampler_in=("cells.spice",), cint_units=16):
    """The deck as run and the cells that signoff wrote, with the sampler in the files named.

    The sign-off configuration of the whole circuit lists every leaf cell, so the sampler sits in
    cells.spice; the drawn PNP core's configuration lists that core alone, so the deck carries
    the sampler.
    """
    cells = ["* The cells of bench top", "* tsense_sampler_inv",
             ".subckt tsense_sampler_inv out in vdd vss",
             "XCS1 out in sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03",
             "XCBE1 out in sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03",
             ".ends tsense_sampler_inv"]
    deck = ["tsense whole circuit, one measured chop cycle", ".include cells.spice",
            ".subckt tsense_integrator vdd vss sum vint",
            "XCS1 nz sum sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03",
            "XCC1 nz vint sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03",
            *(f"XCI{unit} sum vint sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03" for unit in range(1, cint_units + 1)),
            ".ends tsense_integrator",
            "Xdut vdd 0 tsense", ".end"]
    if "cells.spice" in sampler_in:
        cells += sampler_lines(cs_units, cbe_units)
    if "run.sp" in sampler_in:
        deck[2:2] = sampler_lines(cs_units, cbe_units)
    (folder / "cells.spice").write_text("\n".join(cells) + "\n", encoding="ascii")
    (folder / "run.sp").write_text("\n".join(deck) + "\n", encoding="ascii")


def run_script(script, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD), SIGNOFF_CORNER="tt",
                       SIGNOFF_TEMP="27", SIGNOFF_SEED="")
    return subprocess.run([sys.executable, f"benches/{script}"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def figures_of(result):
    assert result.returncode == 0, result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE_LINE.fullmatch(line)
        assert match, f"not a figure line: {line!r}"
        figures[match.group(1)] = float(match.group(2))
    print(f"  {len(figures)} figures")
    return figures


def top_case(folder, design, change=None):
    bench = Bench(design)
    if change:
        change(bench)
    write_wave(folder / "wave.txt", bench, TOP_COLUMNS)
    write_netlist(folder, design.cs_units, design.cbe_units)
    return bench


def offset_case(folder, design, change=None):
    bench = ZeroBench(design)
    if change:
        change(bench)
    write_zero_wave(folder / "wave.txt", bench, OFFSET_COLUMNS)
    write_netlist(folder, design.cs_units, 2, cint_units=design.cint_units)
    return bench


def assert_fails(result, words):
    reason = result.stderr.strip().splitlines()[-1] if result.stderr.strip() else ""
    print(f"  refused: {reason}")
    assert result.returncode != 0
    assert result.stdout == ""
    assert words in reason


# Normal frames

@pytest.mark.parametrize("design", [TOP_LAST, TOP_FIRST], ids=["largest_last", "largest_first"])
def test_top_figures(tmp_path, design):
    bench = top_case(tmp_path, design)
    figures = figures_of(run_script("top_figures.py", tmp_path))

    t_be, t_dbe, t_off = np.diff(bench.tout) / US
    subcycles = np.diff(bench.falls) / US
    x_measured = (t_dbe - t_off) / (t_be - t_off)
    errors = {"e1": design.e1_errors, "e2": design.e2_errors}
    expected = {
        "ratio_error_pct": abs(100 * (x_measured / x_dc(design) - 1)),
        "ratio_error_signed_pct": 100 * (x_measured / x_dc(design) - 1),
        "x_measured": x_measured,
        "x_dc": x_dc(design),
        "cs_units": design.cs_units,
        "cbe_units": design.cbe_units,
        "vbe_v": design.e2,
        "dvbe_mv": (design.e2 - design.e1) * 1e3,
        "t_off_us": t_off,
        "t_be_us": t_be,
        "t_dbe_us": t_dbe,
        "period_max_us": subcycles.max(),
        "chop_period_us": (bench.tout[3] - bench.tout[0]) / US,
        "idd_ua": bench.expected_idd(),
        "emitter_error_max_uv": max(max(abs(value) for value in design.e1_errors[8:16]),
                                    max(abs(value) for value in design.e2_errors[:16])),
    }
    for index, t1 in enumerate(design.t1, start=1):
        expected[f"t1_{index:02d}_us"] = t1
    for half in range(1, 25):
        for name in ("e1", "e2"):
            expected[f"{name}_error_{half:02d}_uv"] = errors[name][half - 1]

    assert set(figures) == set(expected)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=1e-8, abs=1e-6), name


X_LAST = 15 * 0.06 / 0.70
X_FIRST = 20 * 0.054 / 0.692

# Groups V_BE, delta-V_BE, offset. The longest sub-cycle of TOP_LAST ends at E4 and is 3 ns
# short of the offset group's remainder, because tout lags ph by 1 ns at E3 and 4 ns at E4.
LAST_ANSWERS = {
    "ratio_error_signed_pct": 0.05, "ratio_error_pct": 0.05, "x_dc": X_LAST, "x_measured": X_LAST * 1.0005,
    "t_be_us": 32.0, "t_dbe_us": 20 + 12 * X_LAST * 1.0005, "t_off_us": 20.0,
    "chop_period_us": 72 + 12 * X_LAST * 1.0005, "period_max_us": 20 - 7.5 - 3e-3,
    "idd_ua": 30 + 12 * 17 / (72 + 12 * X_LAST * 1.0005),
    "t1_01_us": 1.00, "t1_12_us": 1.33, "emitter_error_max_uv": 42.0,
    "e1_error_08_uv": 60.0, "e1_error_16_uv": -42.0, "e2_error_16_uv": 39.0, "e2_error_17_uv": -75.0,
    "vbe_v": 0.70, "dvbe_mv": 60.0,
}

TOP_ANSWERS = {
    "largest_last": (TOP_LAST, LAST_ANSWERS),
    "worst_e1_first": (with_error(TOP_LAST, "e1", 9, -47.0),
                       {**LAST_ANSWERS, "e1_error_09_uv": -47.0, "emitter_error_max_uv": 47.0}),
    "worst_e2_last": (with_error(TOP_LAST, "e2", 16, 44.0),
                      {**LAST_ANSWERS, "e2_error_16_uv": 44.0, "emitter_error_max_uv": 44.0}),
    "largest_first": (TOP_FIRST, {
        "ratio_error_signed_pct": -0.08, "ratio_error_pct": 0.08, "x_dc": X_FIRST, "x_measured": X_FIRST * 0.9992,
        "t_be_us": 52.0, "t_dbe_us": 40 + 12 * X_FIRST * 0.9992, "t_off_us": 40.0,
        "chop_period_us": 132 + 12 * X_FIRST * 0.9992, "period_max_us": 19.9,
        "idd_ua": 30 + 12 * 17 / (132 + 12 * X_FIRST * 0.9992),
        "t1_01_us": 1.33, "t1_12_us": 1.00, "emitter_error_max_uv": 55.0,
        "e2_error_01_uv": 55.0, "e1_error_01_uv": -70.0, "e1_error_09_uv": -50.0, "e2_error_24_uv": 80.0,
        "vbe_v": 0.692, "dvbe_mv": 54.0,
    }),
}


@pytest.mark.parametrize("case", list(TOP_ANSWERS))
def test_top_known_answers(tmp_path, case):
    design, answers = TOP_ANSWERS[case]
    top_case(tmp_path, design)
    figures = figures_of(run_script("top_figures.py", tmp_path))

    for name, value in answers.items():
        assert figures[name] == pytest.approx(value, rel=1e-9, abs=1e-7), name


def test_top_reads_the_sampler_from_the_deck(tmp_path):
    top_case(tmp_path, TOP_LAST)
    in_cells = figures_of(run_script("top_figures.py", tmp_path))

    # Put the sampler into the deck, as the drawn core's configuration runs it
    cells(TOP_LAST.cs_units, TOP_LAST.cbe_units, sampler_in=("run.sp",))(tmp_path, "wave.txt")
    in_deck = figures_of(run_script("top_figures.py", tmp_path))
    assert in_deck == in_cells
    assert in_deck["cs_units"] == TOP_LAST.cs_units and in_deck["cbe_units"] == TOP_LAST.cbe_units


def test_top_reads_an_extracted_sampler(tmp_path):
    top_case(tmp_path, TOP_LAST)
    in_cells = figures_of(run_script("top_figures.py", tmp_path))

    # Rename every unit as an extraction does, and add dummy units tied to vss
    path = tmp_path / "cells.spice"
    lines, number = [], 0
    for line in path.read_text(encoding="ascii").splitlines():
        words = line.split()
        if words and words[0].lower().startswith(("xcs", "xcbe", "xco")):
            line = " ".join([f"X{number}"] + words[1:])
            number += 1
        if words and words[0] == ".ends" and words[1:] == ["tsense_sampler"]:
            lines += [f"X{number + dummy} vss vss sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03" for dummy in range(3)]
        lines.append(line)
    path.write_text("\n".join(lines) + "\n", encoding="ascii")
    extracted = figures_of(run_script("top_figures.py", tmp_path))
    assert extracted == in_cells


def test_top_progress_goes_to_stderr(tmp_path):
    top_case(tmp_path, TOP_LAST)
    result = run_script("top_figures.py", tmp_path)
    assert result.returncode == 0
    assert "13 ph falls" in result.stderr
    assert str(tmp_path) not in result.stderr + result.stdout


def test_top_restart_before_output(tmp_path):
    top_case(tmp_path, TOP_LAST)
    plain = figures_of(run_script("top_figures.py", tmp_path))

    def restart(bench):
        bench.reset = [20 * US, 25 * US, RELEASE]

    top_case(tmp_path, TOP_LAST, restart)
    assert figures_of(run_script("top_figures.py", tmp_path)) == plain


# Test frames

@dataclass
class ZeroDesign:
    """Halves of the first offset group and of the zero group in us, the vint ramps of the "+"
    and "-" sub-cycles in V/us, and the unit counts."""

    offset: tuple
    zero: tuple
    plus: float
    minus: float
    cs_units: int = 40
    cint_units: int = 16


def zero_design(difference_ns, plus, minus, cs_units=40, cint_units=16, first=4.4):
    """Halves of both groups, with the zero group's sub-cycles 3 and 4 difference_ns longer in all.

    The first two sub-cycles differ as well, which the figure must leave out.
    """
    offset = (first, 3.1, 5.2, 3.3, 5.0, 3.4, 5.1, 3.2)
    zero = (5.0, 3.2, 5.21, 3.29, 5.0, 3.4 + 1e-3 * difference_ns / 2, 5.1, 3.2 + 1e-3 * difference_ns / 2)
    return ZeroDesign(offset, zero, plus, minus, cs_units, cint_units)


class ZeroBench:
    """Edges and ramps of one synthetic test-frame run, to be changed by a test before writing."""

    def __init__(self, design):
        self.design = design
        self.events = RELEASE + np.cumsum([*design.offset, *design.zero]) * US
        self.tout = self.events[7::8] + LAGS[:2]
        self.ph = self.events.copy()
        self.frame = []
        self.reset = [RELEASE]
        self.hold = self.events[:-1] + (0.7 + 0.02 * (np.arange(15) % 5)) * US
        self.end = self.events[-1] + 3 * US
        self.kinks = {}
        self.plates = self.hold.copy()

    def vint(self):
        """Level at the event, a plate kick at the hold, then the ramp of the sub-cycle's sign."""
        points = [(0.0, 0.7), (RELEASE, 0.7)]
        starts = np.concatenate(([RELEASE], self.events[:-1]))
        for half, (start, end) in enumerate(zip(starts, self.events), start=1):
            sign = (1, -1, -1, 1)[((half - 1) // 2) % 4]
            slope = (self.design.plus if sign > 0 else self.design.minus) / US
            kick = start + 0.75 * US if half == 1 else self.plates[half - 2] + 50 * NS
            level = 0.7 - sign * 0.05
            points += [(start + 10 * NS, 0.7), (kick, 0.7), (kick + 20 * NS, level)]
            bend = self.kinks.get(half)
            if bend:
                middle = (kick + end) / 2
                points.append((middle, level + slope * (middle - kick - 20 * NS)))
                slope *= bend
                points.append((end, points[-1][1] + slope * (end - middle)))
            else:
                points.append((end, level + slope * (end - kick - 20 * NS)))
        points.append((self.end, points[-1][1]))
        return points

    def expected_residual(self):
        design = self.design
        t_off = self.events[7] - self.events[3]
        t_zero = self.events[15] - self.events[11]
        weight = 2 * (1 / abs(design.plus) + 1 / abs(design.minus)) * US
        return (t_zero - t_off) * design.cint_units / (design.cs_units * weight)


def write_zero_wave(path, bench, columns):
    reset = [(0.0, 0.0), (RAMP_END, VDD)] + digital(bench.reset, VDD)[1:]
    signals = {
        "v(tout_pin)": digital(bench.tout),
        "v(frame_pin)": digital(bench.frame),
        "v(ph_pin)": digital(bench.ph),
        "v(rst_pin)": reset,
        "v(xdut.e1)": [(0.0, 0.0), (8 * US, 0.64), (bench.end, 0.64)],
        "v(xdut.e2)": [(0.0, 0.0), (8 * US, 0.70), (bench.end, 0.70)],
        "v(xdut.xtim.ph_d)": digital(bench.hold),
        "v(xdut.vint)": bench.vint(),
    }

    # Sample every breakpoint and a fixed random grid
    random = np.random.default_rng(1729)
    times = [random.uniform(0, bench.end, 3000)]
    for name in columns:
        times.append(np.array([time for time, _ in signals[name]]))
    grid = np.unique(np.concatenate(times))
    grid = np.concatenate(([0.0], grid[grid <= bench.end]))

    table = [grid]
    for name in columns:
        points = np.array(signals[name])
        assert np.all(np.diff(points[:, 0]) > 0), name
        table.append(np.interp(grid, points[:, 0], points[:, 1]))
    with open(path, "w", encoding="ascii") as handle:
        handle.write(" " + "".join(f"{name:<24}" for name in ["time"] + columns).rstrip() + "\n")
        for row in np.array(table).T:
            handle.write(" " + "  ".join(f"{value:.16e}" for value in row) + "\n")


# The zero group 10 ns longer with the "+" ramp steeper, and 6 ns shorter with the "-" ramp steeper
ZERO_LONGER = zero_design(10.0, 0.045, -0.040)
ZERO_SHORTER = zero_design(-6.0, 0.041, -0.046, cs_units=30, cint_units=12)


@pytest.mark.parametrize("design, residual_uv", [(ZERO_LONGER, 10e-3 * 0.4 / (2 * (1 / 0.045 + 1 / 0.040))),
                                                 (ZERO_SHORTER, -6e-3 * 0.4 / (2 * (1 / 0.041 + 1 / 0.046)))],
                         ids=["zero_longer", "zero_shorter"])
def test_offset_figures(tmp_path, design, residual_uv):
    bench = offset_case(tmp_path, design)
    figures = figures_of(run_script("offset_figures.py", tmp_path))

    # 10 ns at 43 mV/us on 16 of 40 units is about 86 uV
    residual = residual_uv * 1e6
    assert bench.expected_residual() * 1e6 == pytest.approx(residual, rel=1e-9)
    expected = {
        "residual_uv": abs(residual),
        "residual_signed_uv": residual,
        "t_off_tail_us": sum(design.offset[4:]),
        "t_zero_tail_us": sum(design.zero[4:]),
        "t_zero_us": sum(design.zero) + (LAGS[1] - LAGS[0]) / US,
        "ramp_plus_v_per_us": design.plus,
        "ramp_minus_v_per_us": design.minus,
        "dvbe_mv": 60.0,
        "period_max_us": max(sum(pair) for pair in zip((*design.offset, *design.zero)[2::2],
                                                        (*design.offset, *design.zero)[3::2])),
    }
    assert set(figures) == set(expected)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=1e-6, abs=1e-6), name


def test_offset_residual_follows_the_units(tmp_path):
    offset_case(tmp_path, ZERO_LONGER)
    base = figures_of(run_script("offset_figures.py", tmp_path))["residual_signed_uv"]
    write_netlist(tmp_path, 20, 2, cint_units=16)
    doubled = figures_of(run_script("offset_figures.py", tmp_path))["residual_signed_uv"]
    assert doubled == pytest.approx(2 * base, rel=1e-9)


# Inputs that must be refused

def drop_column(name):
    def change(folder, file):
        lines = (folder / file).read_text().splitlines()
        index = lines[0].split().index(name)
        kept = [" ".join(word for position, word in enumerate(line.split()) if position != index)
                for line in lines]
        (folder / file).write_text("\n".join(kept) + "\n")
    return change


def edit_line(row, edit):
    def change(folder, file):
        lines = (folder / file).read_text().splitlines()
        lines[row] = edit(lines[row])
        (folder / file).write_text("\n".join(lines) + "\n")
    return change


def cut_after(limit):
    def change(folder, file):
        lines = (folder / file).read_text().splitlines()
        kept = lines[:1] + [line for line in lines[1:] if float(line.split()[0]) <= limit]
        (folder / file).write_text("\n".join(kept) + "\n")
    return change


def remove(name):
    def change(folder, file):
        (folder / name).unlink()
    return change


def cells(cs_units, cbe_units, sampler_in=("cells.spice",)):
    def change(folder, file):
        write_netlist(folder, cs_units, cbe_units, sampler_in)
    return change


def shift_frame(index):
    def change(bench):
        bench.frame[index] += 20 * NS
    return change


def shift_tout(index):
    def change(bench):
        bench.tout[index] += 20 * NS
        if index >= 2:
            bench.frame[index - 2] += 20 * NS
    return change


def frame_at(*edges):
    def change(bench):
        bench.frame = [bench.tout[edge] + 1 * NS for edge in edges]
    return change


def frame_high_at_release(bench):
    bench.frame = [RELEASE - 5 * US, bench.tout[3] + 1 * NS]


def frame_glitch(bench):
    bench.frame = [bench.tout[2] + 1 * NS, bench.tout[2] + 3 * US, bench.tout[2] + 3.2 * US, bench.tout[3] + 1 * NS]


def short_reset(bench):
    bench.reset = [20 * US, RELEASE - 3 * US, RELEASE]


def extra_reset(bench):
    bench.reset += [bench.tout[1] + 2 * US, bench.tout[1] + 3 * US]


def skip_hold(bench):
    first = int(np.searchsorted(bench.ph, bench.falls[0]))
    bench.hold = np.delete(bench.hold, [first + 10, first + 11])


def ph_glitch(bench):
    glitch = bench.rises[5] + 0.3 * US
    bench.ph = np.sort(np.concatenate((bench.ph, [glitch, glitch + 50 * NS])))


def time_backwards(line):
    words = line.split()
    words[0] = "1.0e-6"
    return "  ".join(words)


TOP_REFUSALS = {
    "missing_wave": (None, remove("wave.txt"), "missing wave.txt"),
    "missing_cells": (None, remove("cells.spice"), "missing cells.spice"),
    "missing_deck": (None, remove("run.sp"), "missing run.sp"),
    "missing_column": (None, drop_column("i(vsup)"), "no column i(vsup)"),
    "missing_hold_column": (None, drop_column("v(xdut.xtim.ph_d)"), "no column v(xdut.xtim.ph_d)"),
    "garbled_number": (None, edit_line(300, lambda line: line.replace("e", "x", 3)), "garbled line"),
    "short_row": (None, edit_line(301, lambda line: line.rsplit(maxsplit=1)[0]), "garbled line"),
    "time_backwards": (None, edit_line(900, time_backwards), "time steps back"),
    "too_few_edges": (None, cut_after(E1 + 75 * US), "too few tout edges after reset: 3 of 4"),
    "frame_rises_at_e1": (frame_at(0, 1), None, "frame rises at 52.0010 us, before the tout edge E3"),
    "frame_high_before_e3": (frame_at(1, 3), None, "frame rises at 84.0010 us, before the tout edge E3"),
    "frame_high_at_release": (frame_high_at_release, None, "frame is high at reset release"),
    "frame_glitch": (frame_glitch, None, "frame falls at 122.4363 us, between the tout edges E3 and E4"),
    "frame_never_rises": (frame_at(), None, "no frame rise"),
    "frame_rise_off_tout": (shift_frame(0), None, "frame rises at 119.4573 us, between the tout edges E3 and E4"),
    "frame_fall_off_tout": (shift_frame(1), None, "no frame fall"),
    "cycle_start_off_ph": (shift_tout(0), None, "12 ph falls from E1 to E4"),
    "group_start_off_ph": (shift_tout(1), None, "ph falls at 83.9970 us, off the tout edge at 84.0200 us"),
    "frame_start_off_ph": (shift_tout(2), None, "off the tout edge"),
    "cycle_end_off_ph": (shift_tout(3), None, "off the tout edge"),
    "extra_reset": (extra_reset, None, "rst_pin rises again"),
    "reset_inside_dc_window": (short_reset, None, "inside the DC window"),
    "missing_hold_edge": (skip_hold, None, "no ph_d edge"),
    "ph_glitch": (ph_glitch, None, "ph falls from E1 to E4"),
    "missing_cs_count": (None, cells(0, 2), "no C_S unit"),
    "missing_cbe_count": (None, cells(30, 0), "no C_BE unit"),
    "no_sampler": (None, cells(30, 2, sampler_in=()), "hold no tsense_sampler"),
    "sampler_in_both": (None, cells(30, 2, sampler_in=("run.sp", "cells.spice")),
                        "defines tsense_sampler 2 times"),
}


@pytest.mark.parametrize("name", list(TOP_REFUSALS))
def test_top_refuses(tmp_path, name):
    before, after, words = TOP_REFUSALS[name]
    top_case(tmp_path, TOP_LAST, before)
    if after:
        after(tmp_path, "wave.txt")
    assert_fails(run_script("top_figures.py", tmp_path), words)


def zero_frame_at(*times):
    def change(bench):
        bench.frame = list(times)
    return change


def zero_ph_glitch(bench):
    glitch = bench.events[4] + 0.3 * US
    bench.ph = np.sort(np.concatenate((bench.ph, [glitch, glitch + 50 * NS])))


def zero_tout_late(bench):
    bench.tout[1] += 20 * NS


def zero_missing_hold(bench):
    bench.hold = np.delete(bench.hold, 5)


def zero_kink(bench):
    bench.kinks[11] = 1.05


def zero_short_ramps(bench):
    bench.hold = bench.events[1:] - 0.3 * US


def drop_integrator(folder):
    lines = (folder / "run.sp").read_text().splitlines()
    start = lines.index(".subckt tsense_integrator vdd vss sum vint")
    end = lines.index(".ends tsense_integrator")
    (folder / "run.sp").write_text("\n".join(lines[:start] + lines[end + 1:]) + "\n")


def zero_extra_reset(bench):
    bench.reset += [bench.tout[0] + 2 * US, bench.tout[0] + 3 * US]


OFFSET_REFUSALS = {
    "missing_wave": (None, remove("wave.txt"), "missing wave.txt"),
    "missing_vint": (None, drop_column("v(xdut.vint)"), "no column v(xdut.vint)"),
    "missing_column": (None, drop_column("v(xdut.e2)"), "no column v(xdut.e2)"),
    "garbled_number": (None, edit_line(500, lambda line: line + " volts"), "garbled line"),
    "too_few_edges": (None, cut_after(RELEASE + 50 * US), "too few tout edges after reset: 1 of 2"),
    "frame_rises": (zero_frame_at(RELEASE + 60 * US), None, "frame moves at 100.0000 us"),
    "frame_high_at_release": (zero_frame_at(RELEASE - 5 * US), None, "frame is high at reset release"),
    "ph_glitch": (zero_ph_glitch, None, "18 ph edges from reset release to E2"),
    "group_end_off_tout": (zero_tout_late, None, "off the tout edge"),
    "missing_hold_edge": (zero_missing_hold, None, "no ph_d edge in half 7"),
    "bent_ramp": (zero_kink, None, "ramps differ by"),
    "short_ramps": (zero_short_ramps, None, "ramps long enough to fit"),
    "extra_reset": (zero_extra_reset, None, "rst_pin rises again"),
    "no_integrator": (None, lambda folder, file: drop_integrator(folder), "hold no tsense_integrator"),
    "missing_cint": (None, lambda folder, file: write_netlist(folder, 40, 2, cint_units=0),
                     "tsense_integrator in run.sp holds no C_int unit (sum to vint)"),
    "missing_cs": (None, lambda folder, file: write_netlist(folder, 0, 2), "holds no C_S unit"),
}


@pytest.mark.parametrize("name", list(OFFSET_REFUSALS))
def test_offset_refuses(tmp_path, name):
    before, after, words = OFFSET_REFUSALS[name]
    offset_case(tmp_path, ZERO_LONGER, before)
    if after:
        after(tmp_path, "wave.txt")
    assert_fails(run_script("offset_figures.py", tmp_path), words)


def test_refuses_without_environment(tmp_path):
    top_case(tmp_path, TOP_LAST)
    result = subprocess.run([sys.executable, "benches/top_figures.py"], cwd=ROOT, capture_output=True,
                            text=True, timeout=60,
                            env={key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")})
    assert_fails(result, "SIGNOFF_DIR")


# Dynamic element matching

CYCLES = 9
DEM_COLUMNS = ["v(tout_pin)", "v(frame_pin)", "v(ph_pin)", "v(rst_pin)", "v(xdut.e1)", "v(xdut.e2)",
               *(f"v(sel{unit}_pin)" for unit in range(9))]
DEM_LAG = 2 * NS
DEM_T1 = 1.1 * US
SUBCYCLE_SHARES = np.array([0.24, 0.27, 0.25, 0.24])

# Ratio error of each cycle in percent, with the largest and smallest in the middle
ERRORS_PCT = [0.30, -0.20, 0.10, 0.45, -0.50, 0.20, -0.10, 0.05, -0.25]


@dataclass
class DemDesign:
    """Ratio error and unit on e1 of each measured cycle, the unit of the frame after the last,
    and the DC emitters in V. A unit may be None for no select pin low, or a tuple for several."""

    errors_pct: list
    units: list
    e1: float = 0.64
    e2: float = 0.70
    cs_units: int = 30
    cbe_units: int = 2


def dem_x_dc(design):
    return design.cs_units / design.cbe_units * (design.e2 - design.e1) / design.e2


class DemBench:
    """Edges of a synthetic run of consecutive chop cycles, to be changed by a test before writing."""

    def __init__(self, design):
        self.design = design
        x_dc = dem_x_dc(design)

        # Place the groups of each cycle, V_BE, delta-V_BE and offset
        groups = []
        for number, error in enumerate(design.errors_pct):
            t_off = 20.0 + 0.7 * number
            span = 12.0 + 0.3 * number
            groups += [t_off + span, t_off + x_dc * (1 + error / 100) * span, t_off]
        self.groups = np.array(groups) * US
        self.tout = E1 + np.concatenate(([0.0], np.cumsum(self.groups)))

        # Four sub-cycles a group, ph leading tout at every group start
        falls = []
        for start, length in zip(self.tout[:-1], self.groups):
            falls += list(start - DEM_LAG + np.concatenate(([0.0], np.cumsum(SUBCYCLE_SHARES[:3]))) * length)
        falls.append(self.tout[-1] - DEM_LAG)
        self.falls = np.array(falls)
        self.rises = self.falls[:-1] + DEM_T1
        self.ph = np.sort(np.concatenate((WARMUP, self.falls, self.rises, self.falls[-1] + AFTER)))

        # frame is high in each cycle's offset group, and sel moves at every frame start
        self.frame = sorted([edge + 1 * NS for edge in self.tout[2::3]] + [edge + 1 * NS for edge in self.tout[3::3]])
        self.frame_starts = list(self.tout[2::3] + 2 * NS)
        self.reset = [RELEASE]
        self.sel_glitches = []
        self.end = self.falls[-1] + TAIL

    def ratios(self):
        t_be, t_dbe, t_off = self.groups[0::3], self.groups[1::3], self.groups[2::3]
        return (t_dbe - t_off) / (t_be - t_off)

    def select(self, unit):
        """Breakpoints of one select pin, low in the frames that put its unit on e1."""
        levels = [0.0 if unit in (frame_unit if isinstance(frame_unit, tuple) else (frame_unit,)) else VDD
                  for frame_unit in self.design.units]
        points = [(0.0, 0.0), (RAMP_END, levels[0])]
        for start, before, after in zip(self.frame_starts, levels[:-1], levels[1:]):
            points += [(start - EDGE / 2, before), (start + EDGE / 2, after)]
        for glitch_unit, time in self.sel_glitches:
            if glitch_unit == unit:
                level = value_of(points, time)
                points += [(time, level), (time + 10 * NS, VDD - level), (time + 30 * NS, VDD - level),
                           (time + 40 * NS, level)]
        return sorted(points)


def value_of(points, time):
    ordered = sorted(points)
    return float(np.interp(time, [t for t, _ in ordered], [v for _, v in ordered]))


def dc_emitter(dc, step):
    """A ramp across the DC window whose mean is dc, then a small drift."""
    return [(0.0, 0.0), (8 * US, dc - step), (RELEASE - 4.5 * US, dc - step), (RELEASE - 0.5 * US, dc + step),
            (RELEASE, dc + step), (RELEASE + 2 * US, dc + 300e-6), (E1, dc)]


def write_dem_wave(path, bench, columns):
    design = bench.design
    signals = {
        "v(tout_pin)": digital(bench.tout),
        "v(frame_pin)": digital(bench.frame),
        "v(ph_pin)": digital(bench.ph),
        "v(rst_pin)": [(0.0, 0.0), (RAMP_END, VDD)] + digital(bench.reset, VDD)[1:],
        "v(xdut.e1)": dc_emitter(design.e1, -0.2e-3),
        "v(xdut.e2)": dc_emitter(design.e2, 0.5e-3),
    }
    for unit in range(9):
        signals[f"v(sel{unit}_pin)"] = bench.select(unit)

    random = np.random.default_rng(1729)
    times = [random.uniform(0, bench.end, 2000), random.uniform(RELEASE - 4.5 * US, RELEASE - 2.5 * US, 400),
             [bench.end]]
    for name in columns:
        times.append(np.array([time for time, _ in signals[name]]))
    grid = np.unique(np.concatenate(times))
    grid = np.concatenate(([0.0], grid[grid <= bench.end]))

    table = [grid]
    for name in columns:
        points = np.array(signals[name])
        assert np.all(np.diff(points[:, 0]) > 0), name
        table.append(np.interp(grid, points[:, 0], points[:, 1]))
    with open(path, "w", encoding="ascii") as handle:
        handle.write(" " + "".join(f"{name:<24}" for name in ["time"] + columns).rstrip() + "\n")
        for row in np.array(table).T:
            handle.write(" " + "  ".join(f"{value:.16e}" for value in row) + "\n")


def dem_case(folder, design, change=None, columns=DEM_COLUMNS):
    bench = DemBench(design)
    if change:
        change(bench)
    write_dem_wave(folder / "wave.txt", bench, columns)
    write_netlist(folder, design.cs_units, design.cbe_units)
    return bench


IN_ORDER = DemDesign(ERRORS_PCT, list(range(9)) + [0])
FROM_FOUR = DemDesign(ERRORS_PCT[::-1], [4, 5, 6, 7, 8, 0, 1, 2, 3, 4], e1=0.638, e2=0.692, cs_units=40)


@pytest.mark.parametrize("design", [IN_ORDER, FROM_FOUR], ids=["in_order", "from_unit_4"])
def test_dem_figures(tmp_path, design):
    bench = dem_case(tmp_path, design)
    figures = figures_of(run_script("dem_figures.py", tmp_path))

    x_dc = dem_x_dc(design)
    ratios = bench.ratios()
    mean_error = float(np.mean(design.errors_pct))
    expected = {
        "x_mean": x_dc * (1 + mean_error / 100),
        "x_dc": x_dc,
        "ratio_error_mean_pct": mean_error,
        "x_spread_pct": 0.95,
        "cs_units": design.cs_units,
        "cbe_units": design.cbe_units,
        "vbe_v": design.e2,
        "dvbe_mv": (design.e2 - design.e1) * 1e3,
    }
    for number in range(1, CYCLES + 1):
        expected[f"unit_{number:02d}"] = design.units[number - 1]
        expected[f"x_{number:02d}"] = x_dc * (1 + design.errors_pct[number - 1] / 100)
        expected[f"ratio_error_{number:02d}_pct"] = design.errors_pct[number - 1]
        assert ratios[number - 1] == pytest.approx(expected[f"x_{number:02d}"], rel=1e-12)

    assert set(figures) == set(expected)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=1e-8, abs=1e-7), name


def test_one_of_the_cycles_is_the_top_cycle(tmp_path):
    top_case(tmp_path, TOP_LAST)
    sys.path.insert(0, str(ROOT / "benches"))
    try:
        import figures
    finally:
        sys.path.pop(0)
    wave = figures.read_wave(tmp_path / "wave.txt", TOP_COLUMNS)
    single = figures.measured_cycle(wave, VDD)
    (first,) = figures.measured_cycles(wave, VDD, 1)
    for name in ("tout", "falls", "rises"):
        assert np.array_equal(getattr(first, name), getattr(single, name)), name
    assert first.release == single.release


def cut_cycles(count):
    def change(folder, file):
        bench = DemBench(IN_ORDER)
        cut_after(bench.tout[3 * count] + 4 * US)(folder, file)
    return change


def dem_units(units):
    def change(bench):
        bench.design = replace(bench.design, units=units)
    return change


def sel_glitch(unit, cycle):
    def change(bench):
        bench.sel_glitches.append((unit, bench.tout[3 * (cycle - 1)] + 5 * US))
    return change


def dem_frame_glitch(bench):
    start = bench.tout[3 * 4] + 3 * US
    bench.frame = sorted(bench.frame + [start, start + 0.2 * US])


def dem_frame_missing(bench):
    bench.frame = [edge for edge in bench.frame if abs(edge - bench.tout[8] - 1 * NS) > 1 * NS
                   and abs(edge - bench.tout[9] - 1 * NS) > 1 * NS]


def dem_ph_glitch(bench):
    glitch = bench.rises[4 * 12 + 5] + 0.3 * US
    bench.ph = np.sort(np.concatenate((bench.ph, [glitch, glitch + 50 * NS])))


DEM_REFUSALS = {
    "missing_wave": (None, remove("wave.txt"), "missing wave.txt"),
    "missing_select_column": (None, drop_column("v(sel8_pin)"), "no column v(sel8_pin)"),
    "garbled_number": (None, edit_line(400, lambda line: line.replace("e", "x", 2)), "garbled line"),
    "eight_cycles": (None, cut_cycles(8), "too few tout edges after reset: 25 of 28"),
    "unit_8_skipped": (dem_units([0, 1, 2, 3, 4, 5, 6, 7, 0, 1]), None, "not each unit once"),
    "no_unit_on_e1": (dem_units([0, 1, 2, 3, 4, None, 6, 7, 8, 0]), None, "0 select pins are low"),
    "two_units_on_e1": (dem_units([0, 1, 2, (3, 5), 4, 5, 6, 7, 8, 0]), None, "2 select pins are low"),
    "select_glitch": (sel_glitch(3, 4), None, "sel3_pin crosses"),
    "frame_glitch": (dem_frame_glitch, None, "on no tout edge where a cycle's offset group starts"),
    "frame_missing": (dem_frame_missing, None, "no frame rise within 5 ns"),
    "ph_glitch": (dem_ph_glitch, None, "ph falls in chop cycle 5"),
}


@pytest.mark.parametrize("name", list(DEM_REFUSALS))
def test_dem_refuses(tmp_path, name):
    before, after, words = DEM_REFUSALS[name]
    dem_case(tmp_path, IN_ORDER, before)
    if after:
        after(tmp_path, "wave.txt")
    assert_fails(run_script("dem_figures.py", tmp_path), words)
