"""Whole-circuit bench figures."""

import math
import os
import re
import sys
import warnings
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# Two edges closer than this are the same event
EDGE_TOLERANCE = 5e-9

# The DC emitter voltages are averaged over this window, which ends this long before reset release
DC_WINDOW = 4e-6
DC_GUARD = 0.5e-6

SUBCYCLES = 12
GROUP_SUBCYCLES = 4
# Ramp direction of the sub-cycles of a group, + - - +
SUBCYCLE_SIGNS = (1, -1, -1, 1)
CYCLE_EDGES = 4

# Capacitor units by their plates, top first
# An extracted block names its instances afresh, so a unit is known by the nets it joins.
MIM_UNIT = "sky130_fd_pr__cap_mim_m3_1"
CS_UNIT = ("cs_top", "cs_bot")
CBE_UNIT = ("be_top", "be_bot")
CINT_UNIT = ("sum", "vint")

# ngspice may name a source current by its branch instead
ALIASES = {"i(vsup)": "vsup#branch"}


class FigureError(Exception):
    """An input that cannot be read fully."""


def fail(reason):
    raise FigureError(reason)


def progress(message):
    print(f"{Path(sys.argv[0]).stem}: {message}", file=sys.stderr, flush=True)


def us(seconds):
    return f"{seconds * 1e6:.4f}"


@dataclass
class Run:
    directory: Path
    vdd: float
    corner: str
    temp: str
    seed: str


def run_from_environment():
    directory = os.environ.get("SIGNOFF_DIR", "")
    if not directory:
        fail("SIGNOFF_DIR is not set")
    if not Path(directory).is_dir():
        fail("SIGNOFF_DIR is not a folder")

    text = os.environ.get("SIGNOFF_VDD", "")
    try:
        vdd = float(text)
    except ValueError:
        fail(f"SIGNOFF_VDD is not a number: '{text}'")
    if not math.isfinite(vdd) or vdd <= 0:
        fail(f"SIGNOFF_VDD is not a positive supply: '{text}'")

    return Run(Path(directory), vdd, os.environ.get("SIGNOFF_CORNER", ""),
               os.environ.get("SIGNOFF_TEMP", ""), os.environ.get("SIGNOFF_SEED", ""))


def read_wave(path, columns):
    """Columns of a wrdata file by header name, time first."""
    if not path.is_file():
        fail(f"missing {path.name}")

    with open(path, encoding="ascii", errors="replace") as handle:
        header = handle.readline().split()
        if not header:
            fail(f"{path.name} has no header line")

        # Read every row at once, and reject any row that is not all numbers
        try:
            with warnings.catch_warnings():
                warnings.simplefilter("ignore")
                rows = np.loadtxt(handle, dtype=float, comments=None, ndmin=2)
        except ValueError:
            garbled(path, len(header))

    names = [name.lower() for name in header]
    if names[0] != "time":
        fail(f"{path.name} does not begin with the time column")
    if len(set(names)) != len(names):
        fail(f"{path.name} repeats a column name")
    if rows.shape[0] < 2:
        fail(f"{path.name} holds {rows.shape[0]} rows of data")
    if rows.shape[1] != len(names):
        fail(f"{path.name} has {len(names)} names and {rows.shape[1]} columns")
    if not np.all(np.isfinite(rows)):
        row = int(np.flatnonzero(~np.all(np.isfinite(rows), axis=1))[0]) + 2
        fail(f"{path.name} line {row} holds a value that is not finite")

    # Pick the named columns
    wave = {}
    for column in ["time"] + columns:
        name = column if column in names else ALIASES.get(column)
        if name not in names:
            fail(f"{path.name} has no column {column}")
        wave[column] = rows[:, names.index(name)]

    # Check the time scale, which may repeat a point but never step back
    backward = np.flatnonzero(np.diff(wave["time"]) < 0)
    if len(backward):
        fail(f"time steps back at line {int(backward[0]) + 3} of {path.name}")

    progress(f"read {path.name}: {rows.shape[0]} rows, {rows.shape[1]} columns, "
             f"{us(wave['time'][0])} to {us(wave['time'][-1])} us")
    return wave


def garbled(path, width):
    """Report the first line that is not a full row of numbers."""
    with open(path, encoding="ascii", errors="replace") as handle:
        for number, line in enumerate(handle, start=1):
            words = line.split()
            if number == 1 or not words:
                continue
            try:
                [float(word) for word in words]
            except ValueError:
                words = []
            if len(words) != width:
                fail(f"garbled line {number} of {path.name}: '{line.strip()[:60]}'")
    fail(f"garbled line in {path.name}")


# The simulated netlist: the deck as run, and the cells that signoff wrote for it
NETLIST_FILES = ("run.sp", "cells.spice")


def count_units(directory):
    """Numbers of C_S and C_BE units in the one tsense_sampler of the simulated netlist.

    A drawn block's configuration writes only that block into cells.spice, and the deck then
    carries the sampler's schematic itself, so both files are read.
    """
    counts = cell_units(directory, "tsense_sampler", {"C_S": CS_UNIT, "C_BE": CBE_UNIT})
    return counts["C_S"], counts["C_BE"]


def count_integrating_units(directory):
    """Number of C_int units in the one tsense_integrator of the simulated netlist."""
    return cell_units(directory, "tsense_integrator", {"C_int": CINT_UNIT})["C_int"]


def cell_units(directory, cell, kinds):
    """Unit instances of each kind, {name: (top plate, bottom plate)}, in the one body of cell."""
    bodies = []
    for name in NETLIST_FILES:
        path = directory / name
        if not path.is_file():
            fail(f"missing {name}")
        bodies += [(name, units) for units in cell_bodies(path, cell, kinds)]

    if not bodies:
        fail(f"{' and '.join(NETLIST_FILES)} hold no {cell} subcircuit")
    if len(bodies) > 1:
        holders = ", ".join(name for name, _ in bodies)
        fail(f"the simulated netlist defines {cell} {len(bodies)} times ({holders})")
    holder, units = bodies[0]
    for kind, (top, bottom) in kinds.items():
        if not units[kind]:
            fail(f"{cell} in {holder} holds no {kind} unit ({top} to {bottom})")

    progress(f"read {holder}: " + ", ".join(f"{len(units[kind])} {kind} units" for kind in kinds))
    return {kind: len(names) for kind, names in units.items()}


def netlist_lines(path):
    """The lines of a SPICE file as word lists, with continuations joined and comments dropped."""
    lines = []
    with open(path, encoding="ascii", errors="replace") as handle:
        for line in handle:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].startswith("+") and lines:
                first = words[0][1:]
                lines[-1] += ([first] if first else []) + words[1:]
                continue
            lines.append(words)
    return lines


def cell_bodies(path, cell, kinds):
    """The unit instance names of each kind in each body of cell in a file."""
    bodies = []
    depth = 0
    inside = False
    for words in netlist_lines(path):
        keyword = words[0].lower()

        # Track the cell's own body, skipping any nested definition
        if keyword == ".subckt":
            if depth == 0 and len(words) > 1 and words[1].lower() == cell:
                inside = True
                bodies.append({kind: set() for kind in kinds})
            depth += 1
            continue
        if keyword == ".ends":
            depth = max(depth - 1, 0)
            if depth == 0:
                inside = False
            continue
        if not inside or depth != 1:
            continue

        # Count the MIM units by their plates
        if not keyword.startswith("x") or len(words) < 4 or words[3].lower() != MIM_UNIT:
            continue
        plates = (words[1].lower(), words[2].lower())
        kind = next((kind for kind, nets in kinds.items() if plates == nets), None)
        if kind is None:
            continue
        units = bodies[-1][kind]
        if keyword in units:
            fail(f"{path.name} repeats the instance {words[0]} in {cell}")
        units.add(keyword)

    if inside:
        fail(f"{cell} has no .ends in {path.name}")
    return bodies


def crossings(time, values, level):
    """Rising and falling crossings of a level, interpolated between samples."""
    above = values > level
    change = np.flatnonzero(above[1:] != above[:-1])
    before, after = change, change + 1
    at = time[before] + (level - values[before]) * (time[after] - time[before]) / (values[after] - values[before])
    rising = above[after]
    return at[rising], at[~rising]


def value_at(time, values, instant):
    """Linear interpolation that takes the last of any repeated time points."""
    if instant < time[0] or instant > time[-1]:
        fail(f"{us(instant)} us lies outside the simulated time")
    index = int(np.searchsorted(time, instant, side="right")) - 1
    if index >= len(time) - 1:
        return float(values[-1])
    fraction = (instant - time[index]) / (time[index + 1] - time[index])
    return float(values[index] + fraction * (values[index + 1] - values[index]))


def mean_over(time, values, start, stop):
    """Time average over [start, stop] by the trapezoid rule."""
    if not stop > start:
        fail(f"empty averaging window at {us(start)} us")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([value_at(time, values, start)], values[inside], [value_at(time, values, stop)]))
    area = np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(points))
    return float(area / (stop - start))


@dataclass
class Cycle:
    release: float
    tout: np.ndarray
    falls: np.ndarray
    rises: np.ndarray

    def groups(self):
        """Group times in the order measured, from E1 to E4."""
        return tuple(np.diff(self.tout))

    def chop_period(self):
        return float(self.tout[-1] - self.tout[0])

    def subcycles(self):
        return np.diff(self.falls)

    def t1(self):
        return self.rises - self.falls[:-1]

    def events(self):
        """The 24 ph edges that end the halves of the cycle, with True for a rise."""
        times = np.empty(2 * SUBCYCLES)
        times[0::2] = self.rises
        times[1::2] = self.falls[1:]
        rising = np.arange(2 * SUBCYCLES) % 2 == 0
        return times, rising


def check_frame(wave, level, release, edges):
    """Check that frame is low from release to E3 and high from E3 to E4."""
    time = wave["time"]
    values = wave["v(frame_pin)"]
    if value_at(time, values, release) > level:
        fail(f"frame is high at reset release, {us(release)} us")

    # Reject any frame edge other than the rise at E3 and the fall at E4
    rises, falls = crossings(time, values, level)
    moves = np.concatenate((rises, falls))
    rising = np.concatenate((np.ones(len(rises), bool), np.zeros(len(falls), bool)))
    order = np.argsort(moves)
    moves, rising = moves[order], rising[order]
    expected = ((rising & (np.abs(moves - edges[2]) <= EDGE_TOLERANCE))
                | (~rising & (np.abs(moves - edges[3]) <= EDGE_TOLERANCE)))
    stray = (moves > release) & (moves <= edges[3] + EDGE_TOLERANCE) & ~expected
    if np.any(stray):
        index = int(np.flatnonzero(stray)[0])
        verb = "rises" if rising[index] else "falls"
        if moves[index] < edges[2] - EDGE_TOLERANCE:
            fail(f"frame {verb} at {us(moves[index])} us, before the tout edge E3 at {us(edges[2])} us")
        fail(f"frame {verb} at {us(moves[index])} us, between the tout edges E3 and E4 at "
             f"{us(edges[2])} and {us(edges[3])} us")

    # Find the rise at E3 and the fall at E4
    for name, found, edge in (("rise", rises, edges[2]), ("fall", falls, edges[3])):
        if not np.any(np.abs(found - edge) <= EDGE_TOLERANCE):
            fail(f"no frame {name} within 5 ns of the tout edge at {us(edge)} us")


def release_edges(wave, level, needed):
    """Reset release and the first needed tout edges after it, refusing a restart once tout has started."""
    time = wave["time"]
    reset_rises, reset_falls = crossings(time, wave["v(rst_pin)"], level)
    if not len(reset_falls):
        fail("rst_pin never falls, so reset is never released")
    release = reset_falls[-1]
    tout = np.sort(np.concatenate(crossings(time, wave["v(tout_pin)"], level)))
    started = tout[tout > reset_falls[0]]
    if len(started) and np.any(reset_rises > started[0]):
        restart = reset_rises[reset_rises > started[0]][0]
        fail(f"rst_pin rises again at {us(restart)} us, after the first tout edge at {us(started[0])} us")

    edges = tout[tout > release]
    progress(f"reset released at {us(release)} us, {len(edges)} tout edges after it")
    if len(edges) < needed:
        fail(f"too few tout edges after reset: {len(edges)} of {needed}")
    return release, edges[:needed]


def measured_cycle(wave, vdd):
    """The chop cycle from E1, the tout edge that starts group 2 of the first frame, to E4."""
    time = wave["time"]
    level = vdd / 2
    release, edges = release_edges(wave, level, CYCLE_EDGES)

    # Check frame, which stays low through the first frame after release
    check_frame(wave, level, release, edges)

    # Take the ph falls from E1 to E4
    ph_rises, ph_falls = crossings(time, wave["v(ph_pin)"], level)
    falls = ph_falls[(ph_falls >= edges[0] - EDGE_TOLERANCE) & (ph_falls <= edges[3] + EDGE_TOLERANCE)]
    if len(falls) != SUBCYCLES + 1:
        fail(f"{len(falls)} ph falls from E1 to E4, where 13 are expected")

    # Check that every group starts on its tout edge
    for index, edge in enumerate(edges):
        fall = falls[index * GROUP_SUBCYCLES]
        if abs(fall - edge) > EDGE_TOLERANCE:
            fail(f"ph falls at {us(fall)} us, off the tout edge at {us(edge)} us")

    # Pair each sub-cycle with its one ph rise
    rises = np.empty(SUBCYCLES)
    for index in range(SUBCYCLES):
        found = ph_rises[(ph_rises > falls[index]) & (ph_rises < falls[index + 1])]
        if len(found) != 1:
            fail(f"{len(found)} ph rises in sub-cycle {index + 1}, which starts at {us(falls[index])} us")
        rises[index] = found[0]

    progress(f"measured chop cycle {us(edges[0])} to {us(edges[3])} us: 13 ph falls, 12 ph rises, "
             f"frame high from E3 to E4")
    return Cycle(release, edges, falls, rises)


# Test frame
# The residual offset compares the first offset group after release, from reset release to E1,
# with the zero group, from E1 to E2. The two groups switch C_S alike in their first two
# sub-cycles and differ only in the last two, where the offset group holds C_S parked on sum, so
# they are compared over sub-cycles 3 and 4. That leaves out the start of the offset group,
# which follows the release rather than an event, and the start of each group, which still
# carries the settling of the group before.

TEST_EDGES = 2
TEST_HALVES = 16

# A ramp is fitted in T1, where only Coff1 moves, from this long after ph_d to this long before
# the next event, over at least RAMP_MIN. The plates and the OTA settle within about 1 us of
# ph_d, and the fit must not see them.
RAMP_START = 1.5e-6
RAMP_GUARD = 0.1e-6
RAMP_MIN = 1.0e-6
RAMP_POINTS = 8
# Ramps of one direction must agree this closely, or a plate was still moving
RAMP_SPREAD = 0.01


@dataclass
class ZeroGroups:
    release: float
    tout: np.ndarray     # E1 and E2
    events: np.ndarray   # the 16 ph edges that end the halves from release to E2, a rise first

    def tails(self):
        """Times of sub-cycles 3 and 4 of the first offset group and of the zero group."""
        return float(self.events[7] - self.events[3]), float(self.events[15] - self.events[11])

    def subcycles(self):
        """The sub-cycles that start on a ph fall, the last three of the offset group and the zero group's four."""
        falls = self.events[1::2]
        return np.diff(falls)


def zero_groups(wave, vdd):
    """The first offset group and the zero group of the test frame, from reset release to E2."""
    time = wave["time"]
    level = vdd / 2
    release, edges = release_edges(wave, level, TEST_EDGES)

    # Check that frame stays low through both groups
    values = wave["v(frame_pin)"]
    if value_at(time, values, release) > level:
        fail(f"frame is high at reset release, {us(release)} us")
    moves = np.sort(np.concatenate(crossings(time, values, level)))
    moves = moves[(moves > release) & (moves <= edges[-1] + EDGE_TOLERANCE)]
    if len(moves):
        fail(f"frame moves at {us(moves[0])} us, before the end of the zero group at {us(edges[-1])} us")

    # Take the ph edges from release to E2, which must alternate from a rise
    rises, falls = crossings(time, wave["v(ph_pin)"], level)
    found = np.concatenate((rises, falls))
    rising = np.concatenate((np.ones(len(rises), bool), np.zeros(len(falls), bool)))
    order = np.argsort(found)
    found, rising = found[order], rising[order]
    keep = (found > release) & (found <= edges[-1] + EDGE_TOLERANCE)
    found, rising = found[keep], rising[keep]
    if len(found) != TEST_HALVES:
        fail(f"{len(found)} ph edges from reset release to E2, where {TEST_HALVES} are expected")
    if np.any(rising != (np.arange(TEST_HALVES) % 2 == 0)):
        index = int(np.flatnonzero(rising != (np.arange(TEST_HALVES) % 2 == 0))[0])
        fail(f"ph {'rises' if rising[index] else 'falls'} twice in a row at {us(found[index])} us")

    # Check that each group ends on its tout edge
    for edge, event in zip(edges, found[7::8]):
        if abs(event - edge) > EDGE_TOLERANCE:
            fail(f"ph falls at {us(event)} us, off the tout edge at {us(edge)} us")

    progress(f"test frame from release at {us(release)} us to E2 at {us(edges[-1])} us: 16 ph edges")
    return ZeroGroups(release, edges, found)


def ramp_slopes(wave, vdd, groups):
    """Slopes of vint in the T1 halves of "+" and of "-" sub-cycles, in V/s, each with its sign.

    Each T1 after the first is fitted from RAMP_START after its ph_d edge to RAMP_GUARD before
    the event that ends it, where I_int alone moves the integrator.
    """
    time = wave["time"]
    vint = wave["v(xdut.vint)"]
    hold_rises, hold_falls = crossings(time, wave["v(xdut.xtim.ph_d)"], vdd / 2)
    holds = np.sort(np.concatenate((hold_rises, hold_falls)))
    slopes = {1: [], -1: []}
    for half in range(3, TEST_HALVES + 1, 2):
        start, end = groups.events[half - 2], groups.events[half - 1]
        after = holds[(holds > start) & (holds < end)]
        if not len(after):
            fail(f"no ph_d edge in half {half}, from {us(start)} to {us(end)} us")
        window = (after[0] + RAMP_START, end - RAMP_GUARD)
        if window[1] - window[0] < RAMP_MIN:
            continue
        inside = (time >= window[0]) & (time <= window[1])
        if np.count_nonzero(inside) < RAMP_POINTS:
            fail(f"fewer than {RAMP_POINTS} points on the ramp of half {half}")
        sign = SUBCYCLE_SIGNS[((half - 1) // 2) % len(SUBCYCLE_SIGNS)]
        slopes[sign].append(float(np.polyfit(time[inside], vint[inside], 1)[0]))

    result = {}
    for sign, found in slopes.items():
        name = "+" if sign > 0 else "-"
        if len(found) < 2:
            fail(f"{len(found)} ramps long enough to fit in the {name} sub-cycles, where 2 are needed")
        found = np.array(found)
        if np.any(np.sign(found) != np.sign(found[0])):
            fail(f"vint ramps both ways in the {name} sub-cycles")
        spread = (found.max() - found.min()) / abs(np.mean(found))
        if spread > RAMP_SPREAD:
            fail(f"the {name} ramps differ by {spread * 100:.2f} %")
        result[sign] = float(np.mean(found))
    if np.sign(result[1]) == np.sign(result[-1]):
        fail("vint ramps the same way in the + and - sub-cycles")
    progress(f"ramps: {len(slopes[1])} in +, {len(slopes[-1])} in -, "
             f"{result[1] * 1e-6:+.4f} and {result[-1] * 1e-6:+.4f} V/us")
    return result


def dc_emitters(wave, vdd, release):
    """Mean e1 and e2 while the circuit sits in reset."""
    time = wave["time"]
    stop = release - DC_GUARD
    start = stop - DC_WINDOW

    # Check that the window lies inside the run and inside reset
    if start < time[0]:
        fail(f"the run starts {us(release - time[0])} us before reset release, too late for the DC window")
    reset_rises, _ = crossings(time, wave["v(rst_pin)"], vdd / 2)
    late = reset_rises[(reset_rises > start) & (reset_rises < release)]
    if len(late):
        fail(f"rst_pin rises at {us(late[-1])} us, inside the DC window before release")

    e1 = mean_over(time, wave["v(xdut.e1)"], start, stop)
    e2 = mean_over(time, wave["v(xdut.e2)"], start, stop)
    progress(f"DC emitters over {us(start)} to {us(stop)} us: e1 {e1:.6f} V, e2 {e2:.6f} V")
    return e1, e2


def ratio(numerator, denominator, what):
    if denominator == 0:
        fail(f"{what} has a zero denominator")
    return numerator / denominator


def report(figures):
    """Print the figures, all or none."""
    for name, value in figures:
        if not math.isfinite(value):
            fail(f"{name} is not finite")
    for name, value in figures:
        text = str(value) if isinstance(value, int) else f"{value:.12g}"
        print(f"{name} = {text}")


def main(compute):
    try:
        run = run_from_environment()
        progress(f"corner {run.corner or '-'}, {run.temp or '-'} C, seed {run.seed or '-'}, vdd {run.vdd} V")
        report(compute(run))
    except FigureError as error:
        print(f"{Path(sys.argv[0]).stem}: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"{Path(sys.argv[0]).stem}: cannot read {Path(error.filename or '').name}: {error.strerror}",
              file=sys.stderr)
        return 1
    return 0


# Several chop cycles in a row

SELECT_PINS = 9


def check_frames(wave, level, release, edges):
    """Check frame over consecutive chop cycles: low from release to the first E3, then high
    from each cycle's E3 to its E4 and low from each E4 to the next E3."""
    time = wave["time"]
    values = wave["v(frame_pin)"]
    if value_at(time, values, release) > level:
        fail(f"frame is high at reset release, {us(release)} us")

    # Match every frame edge after release to a cycle's E3 or E4
    rises, falls = crossings(time, values, level)
    for verb, found, expected in (("rises", rises, edges[2::3]), ("falls", falls, edges[3::3])):
        found = found[(found > release) & (found <= edges[-1] + EDGE_TOLERANCE)]
        for move in found:
            if not np.any(np.abs(expected - move) <= EDGE_TOLERANCE):
                fail(f"frame {verb} at {us(move)} us, on no tout edge where a cycle's offset group "
                     f"{'starts' if verb == 'rises' else 'ends'}")
        for edge in expected:
            if not np.any(np.abs(found - edge) <= EDGE_TOLERANCE):
                fail(f"no frame {verb[:-1]} within 5 ns of the tout edge at {us(edge)} us")


def measured_cycles(wave, vdd, count):
    """count chop cycles in a row from E1, each a Cycle, where the E4 of one is the E1 of the next."""
    time = wave["time"]
    level = vdd / 2
    if count < 1:
        fail(f"cannot measure {count} chop cycles")

    # Take three tout edges a cycle and the last E4
    release, edges = release_edges(wave, level, 3 * count + 1)
    check_frames(wave, level, release, edges)

    # Split the ph edges into cycles
    ph_rises, ph_falls = crossings(time, wave["v(ph_pin)"], level)
    cycles = []
    for index in range(count):
        cycle_edges = edges[3 * index:3 * index + CYCLE_EDGES]
        cycles.append(cycle_of(release, cycle_edges, ph_rises, ph_falls, index + 1))
    progress(f"measured {count} chop cycles from {us(edges[0])} to {us(edges[-1])} us")
    return cycles


def cycle_of(release, edges, ph_rises, ph_falls, number):
    """One chop cycle from its four tout edges, with 13 ph falls and a ph rise in every sub-cycle."""
    falls = ph_falls[(ph_falls >= edges[0] - EDGE_TOLERANCE) & (ph_falls <= edges[3] + EDGE_TOLERANCE)]
    if len(falls) != SUBCYCLES + 1:
        fail(f"{len(falls)} ph falls in chop cycle {number}, where 13 are expected")
    for index, edge in enumerate(edges):
        fall = falls[index * GROUP_SUBCYCLES]
        if abs(fall - edge) > EDGE_TOLERANCE:
            fail(f"ph falls at {us(fall)} us, off the tout edge at {us(edge)} us in chop cycle {number}")

    rises = np.empty(SUBCYCLES)
    for index in range(SUBCYCLES):
        found = ph_rises[(ph_rises > falls[index]) & (ph_rises < falls[index + 1])]
        if len(found) != 1:
            fail(f"{len(found)} ph rises in sub-cycle {index + 1} of chop cycle {number}, "
                 f"which starts at {us(falls[index])} us")
        rises[index] = found[0]
    return Cycle(release, np.asarray(edges), falls, rises)


def unit_on_e1(wave, vdd, start, stop):
    """The one unit whose select pin stays low from start to stop, while the others stay high."""
    time = wave["time"]
    level = vdd / 2
    if not stop > start:
        fail(f"empty select window at {us(start)} us")
    inside = (time > start) & (time < stop)

    low = []
    for unit in range(SELECT_PINS):
        name = f"v(sel{unit}_pin)"
        if name not in wave:
            fail(f"the wave has no column {name}")
        values = np.concatenate(([value_at(time, wave[name], start)], wave[name][inside],
                                 [value_at(time, wave[name], stop)]))
        if values.max() > level and values.min() < level:
            fail(f"sel{unit}_pin crosses {level:.3g} V between {us(start)} and {us(stop)} us")
        if values.max() < level:
            low.append(unit)
    if len(low) != 1:
        fail(f"{len(low)} select pins are low from {us(start)} to {us(stop)} us, where one is expected")
    return low[0]
