"""cocotb cases for the tsense phase sequencer."""

import json
import os
import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import Event, FallingEdge, First, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

from seq_loop import Sampler, charge_sign, expected_dump_signs, half_period_s
from seq_model import HALVES, OUTPUTS, SEL_CODE, UNITS, SequencerModel

CASES = (
    "reset_values",
    "frame_sequences",
    "clock_phase_sweep",
    "startup_and_watchdog",
    "output_enable",
    "first_frame_output",
    "dem_rotation",
    "dem_toggle",
    "dem_hold",
)

SEED = 1729
CLOCK_PS = 1_000_000
INPUT_PHASE_PS = 400_000
GUARD_PS = 2_000
CMP_FALL_PS = 300_000
EVENT_TIMEOUT_PS = 40_000_000
FRAME_TIMEOUT_PS = 200_000_000
MAX_NOTES = 8

RESET_OUTPUTS = {
    "ph": "0", "chop": "0", "chop1": "0", "grp": "00", "park": "0",
    "sel": SEL_CODE, "rst_int": "1", "tout": "0", "frame": "0",
}


def unit_on_e1(code):
    """The one unit that sel puts on e1, or None for any other code."""
    if len(code) != UNITS or code.count("0") != 1 or code.count("1") != UNITS - 1:
        return None
    return UNITS - 1 - code.index("0")


def now_ps():
    return int(get_sim_time("ps"))


def off_clock(time_ps):
    """Move a time off the clk edges and off the input update phase.

    Two signals that change in the same simulator step race in zero-delay
    RTL, so the loop keeps its edges a few ns clear of both.
    """
    for phase in (0, INPUT_PHASE_PS):
        distance = (time_ps - phase) % CLOCK_PS
        if distance < GUARD_PS or distance > CLOCK_PS - GUARD_PS:
            time_ps += 2 * GUARD_PS
    return time_ps


class Bench:
    def __init__(self, dut, name, seed_offset=0):
        self.dut = dut
        self.name = name
        self.model = SequencerModel()
        self.rng = random.Random(SEED + seed_offset)
        self.misses = 0
        self.notes = 0
        self.compared = 0
        self.dump_checks = 0
        self.inputs = {"rst_n": 0, "en": 0, "oe": 0, "zero_test": 0, "dem": 0}

        # Loop settings
        self.reset_level = 0
        self.start_offset_v = 0.0
        self.current_scale = 1.0
        self.jitter_ps = 0
        self.stop_after = None
        self.stuck_level = 0
        self.release_bounce = False

        # Records
        self.cmp_level = 0
        self.last_rise_ps = None
        self.events = []
        self.event_flag = Event()
        self.tout_edges = []
        self.frame_rises = []
        self.frame_units = []
        self.rst_int_rises = []
        self.releases = []
        self.edge_phases = []
        self.dump_coverage = set()

    # Reporting

    def miss(self, text):
        self.misses += 1
        if self.notes < MAX_NOTES:
            print(f"  miss at {now_ps() / 1e6:.3f} us: {text}", flush=True)
            self.notes += 1

    def check(self, condition, text):
        if not condition:
            self.miss(text)
        return condition

    def read_outputs(self):
        return {name: str(getattr(self.dut, name).value) for name in OUTPUTS}

    def compare(self, where):
        actual = self.read_outputs()
        expected = self.model.outputs()
        self.compared += 1
        for name in OUTPUTS:
            if actual[name] != expected[name]:
                self.miss(f"{where}: {name} is {actual[name]}, model {expected[name]}")

    # Start and inputs

    async def start(self):
        dut = self.dut
        dut.cmp.value = 0
        for name, value in self.inputs.items():
            getattr(dut, name).value = value
        self.set_input("rst_n", 0)

        # Align the clock to whole microseconds, as off_clock() assumes
        await Timer(CLOCK_PS - now_ps() % CLOCK_PS, unit="ps")
        Clock(dut.clk, 1, unit="us").start()
        cocotb.start_soon(self.watch_clock())
        cocotb.start_soon(self.watch_period_output())
        cocotb.start_soon(self.watch_sel())
        cocotb.start_soon(self.watch_rst_int())
        cocotb.start_soon(self.run_loop())
        await self.settle(2)
        self.set_input("rst_n", 1)

    async def drive(self, name, value):
        """Set an input at the next input update phase of the clock."""
        wait_ps = (INPUT_PHASE_PS - now_ps()) % CLOCK_PS
        if wait_ps:
            await Timer(wait_ps, unit="ps")
        self.set_input(name, value)

    def set_input(self, name, value):
        getattr(self.dut, name).value = value
        self.inputs[name] = value
        if name == "rst_n" and not value:
            self.model.power_on()

    async def settle(self, time_us):
        """Wait about time_us, ending at the input update phase of the clock."""
        target = now_ps() + int(time_us * 1e6)
        target += (INPUT_PHASE_PS - target) % CLOCK_PS
        await Timer(target - now_ps(), unit="ps")

    async def wait_events(self, count):
        """Wait for count cmp events; a stalled loop counts as a miss."""
        for _ in range(count):
            self.event_flag.clear()
            await First(self.event_flag.wait(), Timer(EVENT_TIMEOUT_PS, unit="ps"))
            if not self.event_flag.is_set():
                self.miss("the loop stalled, no cmp event for 40 us")
                return False
        return True

    async def wait_frame_rise(self):
        count = len(self.frame_rises)
        for _ in range(FRAME_TIMEOUT_PS // EVENT_TIMEOUT_PS):
            if len(self.frame_rises) > count:
                return True
            await Timer(EVENT_TIMEOUT_PS, unit="ps")
            if len(self.frame_rises) > count:
                return True
        self.miss("frame did not rise within 200 us")
        return False

    async def wait_running(self):
        """Wait for the first event after the next release of rst_int."""
        releases = len(self.releases)
        for _ in range(100):
            counted = [t for t, half in self.events[-3:] if half is not None]
            if len(self.releases) > releases and counted and counted[-1] > self.releases[-1]:
                return True
            await Timer(EVENT_TIMEOUT_PS // 10, unit="ps")
        self.miss("the loop did not start")
        return False

    # Monitors

    async def watch_clock(self):
        while True:
            await RisingEdge(self.dut.clk)
            self.model.clock(**self.inputs)
            await ReadOnly()
            self.compare("clk")

    async def watch_rst_int(self):
        while True:
            await RisingEdge(self.dut.rst_int)
            self.rst_int_rises.append(now_ps())

    async def watch_period_output(self):
        tout = "0"
        frame = "0"
        while True:
            await First(self.dut.tout.value_change, self.dut.frame.value_change)
            time_ps = now_ps()
            await ReadOnly()
            new_tout = str(self.dut.tout.value)
            new_frame = str(self.dut.frame.value)
            changed = new_tout != tout or new_frame != frame
            if new_tout != tout:
                self.tout_edges.append((time_ps, new_tout))
            if new_frame != frame and new_frame == "1":
                self.frame_rises.append(time_ps)
            tout, frame = new_tout, new_frame
            if not changed:
                continue

            # Allow an edge away from a cmp event only in a reset or hold
            if self.inputs["rst_n"] == 0 or self.model.hold:
                continue
            if self.check(time_ps == self.last_rise_ps,
                          f"tout or frame edge {(time_ps - (self.last_rise_ps or 0)) / 1e3:.3f} ns "
                          "away from the last cmp rising edge"):
                self.edge_phases.append(time_ps % CLOCK_PS)

    async def watch_sel(self):
        while True:
            await self.dut.sel.value_change
            time_ps = now_ps()
            await ReadOnly()
            code = str(self.dut.sel.value)

            # Allow a change away from the event entering half 1 only in a reset or hold
            if self.inputs["rst_n"] == 0 or self.model.hold:
                continue
            self.check(time_ps == self.last_rise_ps and self.model.half == 1,
                       f"sel changes to {code} away from the event entering half 1")
            self.check(unit_on_e1(code) is not None, f"sel is {code}, not one unit on e1")

    def record_unit(self, time_ps):
        """Note the unit on e1 of a frame, which sel takes at the event entering half 1."""
        self.frame_units.append((time_ps, unit_on_e1(str(self.dut.sel.value))))

    # Analog loop

    async def set_cmp(self, level):
        if level == self.cmp_level:
            return
        self.dut.cmp.value = level
        self.cmp_level = level
        if level:
            self.last_rise_ps = now_ps()
            if self.stop_after is not None:
                self.stop_after -= 1
            self.model.event()
            self.events.append((now_ps(), None if self.model.hold else self.model.half))
            self.event_flag.set()

    def check_dumps(self, dumps):
        model = self.model
        expected = expected_dump_signs(model.ph, model.group, model.subcycle_sign,
                                       model.outputs()["park"] == "1")
        self.dump_checks += 1
        for name, sign in expected.items():
            actual = charge_sign(dumps.get(name, 0.0))
            self.check(actual == sign,
                       f"half {model.half}: {name} dumps '{actual}', the sub-cycle needs '{sign}'")
        self.dump_coverage.add((int(bool(model.test_frame)), model.half))

    def schedule(self, base_ps, dumps, chop, start_offset_v=0.0):
        period = half_period_s(dumps, chop, start_offset_v)
        if period is None:
            return None
        delay = round(period * 1e12 * self.current_scale)
        if self.jitter_ps:
            delay += self.rng.randint(-self.jitter_ps, self.jitter_ps)
        return off_clock(base_ps + delay)

    async def run_loop(self):
        dut = self.dut
        sampler = Sampler()
        while True:
            # Rest cmp at its offset level while the integrator is shorted
            await ReadOnly()
            if str(dut.rst_int.value) != "0":
                self.stop_after = None
                while str(dut.rst_int.value) != "0":
                    await Timer(1, unit="ps")
                    await self.set_cmp(self.reset_level)
                    await ReadOnly()
                    sampler.apply(self.read_outputs())
                    await First(FallingEdge(dut.rst_int), Timer(1, unit="us"))
                    await ReadOnly()

            # Dump Coff1 at the release and start the first ramp
            release_ps = now_ps()
            self.releases.append(release_ps)
            outputs = self.read_outputs()
            dumps = sampler.apply(outputs)
            self.check_dumps(dumps)
            rise_ps = self.schedule(release_ps, dumps, outputs["chop"], self.start_offset_v)
            fall_ps = off_clock(release_ps + CMP_FALL_PS) if self.cmp_level else None

            # Bounce once within the hold clock, which the event register must ignore
            if self.release_bounce and fall_ps is not None:
                for level, delay_ps in ((0, CMP_FALL_PS), (1, 300_000), (0, 100_000)):
                    await Timer(delay_ps, unit="ps")
                    await self.set_cmp(level)
                fall_ps = None

            while True:
                pending = [t for t in (fall_ps, rise_ps) if t is not None]
                if not pending:
                    await RisingEdge(dut.rst_int)
                    break
                wake_ps = min(pending)
                await First(Timer(max(1, wake_ps - now_ps()), unit="ps"), RisingEdge(dut.rst_int))
                if now_ps() < wake_ps or str(dut.rst_int.value) == "1":
                    break

                if wake_ps == fall_ps:
                    fall_ps = None
                    await self.set_cmp(0)
                    continue

                # Count a comparator event
                await self.set_cmp(1)
                await ReadOnly()
                self.compare("cmp")
                if not self.model.hold and self.model.half == 1:
                    self.record_unit(now_ps())
                outputs = self.read_outputs()
                dumps = sampler.apply(outputs)
                self.check_dumps(dumps)
                rise_ps = self.schedule(now_ps(), dumps, outputs["chop"])
                fall_ps = off_clock(now_ps() + CMP_FALL_PS)
                if self.stop_after is not None and self.stop_after <= 0:
                    rise_ps = None
                    if self.stuck_level:
                        fall_ps = None

    # Result

    def finish(self, checks):
        record = {"case": self.name, "misses": self.misses, "checks": checks}
        path = os.environ.get("SEQ_RECORD")
        if path:
            with open(path, "a", encoding="utf-8") as handle:
                handle.write(json.dumps(record) + "\n")
        print(f"case {self.name}: {self.compared} output comparisons, {self.dump_checks} half-periods "
              f"of dump signs, {checks} case checks, {self.misses} misses", flush=True)
        assert self.misses == 0, f"{self.misses} misses in {self.name}"


def frame_time(events):
    """Length of the last 24 events as text, for the progress lines."""
    if len(events) <= HALVES:
        return "not reached"
    return f"{(events[-1][0] - events[-1 - HALVES][0]) / 1e6:.1f} us"


# Cases


@cocotb.test(timeout_time=20, timeout_unit="ms")
async def reset_values(dut):
    """Reset values at power-on and in the middle of a frame, with no X."""
    bench = Bench(dut, "reset_values")
    dut.cmp.value = 0
    for name in ("en", "oe", "zero_test", "dem"):
        getattr(dut, name).value = 0
    dut.rst_n.value = 0
    bench.set_input("rst_n", 0)
    await Timer(10, unit="ns")
    await ReadOnly()
    checks = 0

    # Check the power-on values before any clock
    actual = bench.read_outputs()
    for name, value in RESET_OUTPUTS.items():
        checks += 1
        bench.check(actual[name] == value, f"power-on {name} is {actual[name]}, expected {value}")
    await Timer(1, unit="ns")

    # Run test frames with the output enabled
    await bench.start()
    await bench.drive("zero_test", 1)
    await bench.drive("en", 1)
    await bench.drive("oe", 1)
    await bench.wait_running()
    await bench.wait_events(HALVES * 2 + 5)
    checks += 1
    bench.check(bool(bench.model.test_frame), "the run did not reach a test frame")

    # Assert rst_n in the middle of a group
    await bench.settle(3)
    await bench.drive("rst_n", 0)
    await Timer(10, unit="ns")
    await ReadOnly()
    actual = bench.read_outputs()
    for name, value in RESET_OUTPUTS.items():
        checks += 1
        bench.check(actual[name] == value, f"reset {name} is {actual[name]}, expected {value}")

    # Release and check that the hold takes the test frame
    await bench.settle(2)
    await bench.drive("rst_n", 1)
    await bench.settle(8)
    checks += 1
    bench.check(str(dut.park.value) == "0", "park is set during the hold of a test frame")
    await bench.wait_running()
    await bench.wait_events(HALVES)
    bench.finish(checks)


@cocotb.test(timeout_time=20, timeout_unit="ms")
async def frame_sequences(dut):
    """All 24 halves of a normal and a test frame, with every capacitor's dump sign."""
    bench = Bench(dut, "frame_sequences", 1)
    await bench.start()
    await bench.drive("en", 1)
    await bench.wait_running()

    # Normal frames
    await bench.wait_events(HALVES + 12)
    print(f"  normal frame {frame_time(bench.events)}", flush=True)

    # Test frames, then normal again
    await bench.settle(1)
    await bench.drive("zero_test", 1)
    await bench.wait_events(2 * HALVES)
    print(f"  test frame {frame_time(bench.events)}", flush=True)
    await bench.settle(1)
    await bench.drive("zero_test", 0)
    await bench.wait_events(2 * HALVES)

    # Check that every half of both frame types was seen
    checks = 0
    for test_frame in (0, 1):
        for half in range(HALVES):
            checks += 1
            bench.check((test_frame, half) in bench.dump_coverage,
                        f"half {half} of a {'test' if test_frame else 'normal'} frame never checked")
    bench.finish(checks)


@cocotb.test(timeout_time=40, timeout_unit="ms")
async def clock_phase_sweep(dut):
    """tout and frame edges on cmp edges over a sweep of the cmp timing against clk."""
    bench = Bench(dut, "clock_phase_sweep", 2)
    bench.jitter_ps = 20_000
    await bench.start()
    runs = 24
    for run in range(runs):
        # Restart with another ramp rate so the events move against clk
        await bench.drive("rst_n", 0)
        await bench.drive("en", 0)
        await bench.drive("oe", 0)
        bench.current_scale = 1.0 + 0.0137 * run
        await bench.settle(2 + run % 3)
        await bench.drive("rst_n", 1)
        await bench.drive("en", 1)
        await bench.drive("oe", 1)
        await bench.wait_running()
        await bench.wait_events(2 * HALVES + 2)
        print(f"  run {run + 1} of {runs}: scale {bench.current_scale:.3f}, "
              f"{len(bench.edge_phases)} edges on cmp so far", flush=True)

    # Cover the clock period in 20 bins of 50 ns
    bins = 20
    covered = {phase * bins // CLOCK_PS for phase in bench.edge_phases}
    checks = bins
    for index in range(bins):
        bench.check(index in covered, f"no tout or frame edge in clk phase bin {index}")
    print(f"  {len(covered)} of {bins} clk phase bins hit by {len(bench.edge_phases)} edges", flush=True)
    bench.finish(checks)


@cocotb.test(timeout_time=20, timeout_unit="ms")
async def startup_and_watchdog(dut):
    """Start-up with comparator offsets of both signs, and watchdog restarts."""
    bench = Bench(dut, "startup_and_watchdog", 3)
    await bench.start()
    checks = 0
    for level, offset, bounce in ((1, 0.03, False), (0, -0.03, False), (1, 0.03, True)):
        # Start with cmp high or low during reset
        await bench.drive("en", 0)
        bench.reset_level = level
        bench.start_offset_v = offset
        bench.release_bounce = bounce
        await bench.settle(3)
        checks += 1
        bench.check(str(dut.cmp.value) == str(level), f"cmp is not {level} during reset")
        restarts = len(bench.rst_int_rises)
        await bench.drive("en", 1)
        await bench.wait_running()
        await bench.wait_events(2 * HALVES)
        checks += 1
        bench.check(len(bench.rst_int_rises) == restarts,
                    f"start-up with cmp {level} during reset needed a watchdog restart")
        first_event = next(t for t, half in bench.events if t > bench.releases[-1] and half is not None)
        print(f"  start-up with cmp {level} during reset{', bouncing at release' if bounce else ''}: "
              f"first event {(first_event - bench.releases[-1]) / 1e6:.2f} us after release", flush=True)
    bench.start_offset_v = 0.0
    bench.release_bounce = False

    for level in (0, 1):
        # Stop the comparator, low or high, and wait for the restart
        bench.stuck_level = level
        bench.stop_after = 5
        await bench.wait_events(5)
        last_event = bench.events[-1][0]
        for _ in range(60):
            restarts = [t for t in bench.rst_int_rises if t > last_event]
            if restarts:
                break
            await Timer(1, unit="us")
        checks += 1
        if bench.check(bool(restarts), f"no watchdog restart with cmp stuck {level}"):
            delay_us = (restarts[0] - last_event) / 1e6
            checks += 1
            bench.check(32 <= delay_us <= 36, f"watchdog restart {delay_us:.2f} us after the last event")
            print(f"  cmp stuck {level}: rst_int rises {delay_us:.2f} us after the last event", flush=True)
        await bench.wait_running()
        checks += 1
        bench.check(await bench.wait_events(HALVES), f"the loop did not restart after cmp stuck {level}")
    bench.finish(checks)


async def conversion(bench, frames):
    """Run a conversion of the given number of frames and check what the host sees."""
    first_edge = len(bench.tout_edges)
    first_rise = len(bench.frame_rises)
    level = str(bench.dut.tout.value)
    await bench.drive("oe", 1)
    for _ in range(frames):
        if not await bench.wait_frame_rise():
            return 1

    # Drop oe during the last frame
    await bench.settle(60)
    await bench.drive("oe", 0)
    await bench.wait_events(2 * HALVES + 12)

    edges = bench.tout_edges[first_edge:]
    rises = bench.frame_rises[first_rise:]
    boundaries = [t for t, half in bench.events if half is not None and half % 8 == 0]
    frame_starts = {t for t, half in bench.events if half == 0}
    times = [t for t, _ in edges]
    print(f"  {frames}-frame conversion: {len(edges)} tout edges, {len(rises)} frame pulses", flush=True)
    checks = 5
    bench.check(len(edges) == 3 * frames + 1, f"{len(edges)} tout edges, expected {3 * frames + 1}")
    bench.check(len(rises) == frames, f"{len(rises)} frame pulses, expected {frames}")
    final = str(bench.dut.tout.value)
    expected_final = level if (3 * frames + 1) % 2 == 0 else str(1 - int(level))
    bench.check(final == expected_final, f"tout rests at {final}, expected {expected_final}")
    bench.check(str(bench.dut.frame.value) == "0", "frame is not low after the conversion")
    if bench.check(bool(times) and times[0] in boundaries, "the first tout edge is not a group boundary"):
        start = boundaries.index(times[0])
        checks += 2
        bench.check(times == boundaries[start:start + len(times)], "tout skips a group boundary")
        bench.check(times[0] in frame_starts and times[-1] in frame_starts,
                    "the conversion does not open and close at frame starts")
    return checks


@cocotb.test(timeout_time=20, timeout_unit="ms")
async def output_enable(dut):
    """One-frame and 32-frame conversions with oe dropped during the last frame."""
    bench = Bench(dut, "output_enable", 4)
    await bench.start()
    await bench.drive("en", 1)
    await bench.wait_running()
    await bench.wait_events(10)
    checks = await conversion(bench, 1)
    checks += await conversion(bench, 32)
    bench.finish(checks)


async def first_frame(bench, oe, label):
    """Check tout and frame from the last hold release to the first frame start.

    With oe high at the release, tout must toggle at the events entering
    halves 8 and 16 and nowhere else. With oe low it must stay still, and oe
    is raised during the first frame so that the frame start shows.
    """
    if not await bench.wait_running():
        return 1
    release_ps = bench.releases[-1]
    if not oe:
        await bench.drive("oe", 1)

    # Run to the first frame start, and one event beyond it
    for _ in range(2 * HALVES):
        if any(half == 0 for t, half in bench.events if t > release_ps):
            break
        if not await bench.wait_events(1):
            return 1
    if not await bench.wait_events(1):
        return 1

    events = [(t, half) for t, half in bench.events if t > release_ps and half is not None]
    starts = [t for t, half in events if half == 0]
    if not bench.check(bool(starts), f"{label}: no frame start after the release"):
        return 1
    frame_start = starts[0]
    expected = [t for t, half in events if t < frame_start and half in (8, 16)] if oe else []
    toggles = [t for t, _ in bench.tout_edges if release_ps < t < frame_start]
    rises = [t for t in bench.frame_rises if t > release_ps]
    print(f"  {label}: {len(toggles)} tout edges before the first frame rise, "
          f"expected {2 if oe else 0}", flush=True)

    bench.check(len(toggles) == (2 if oe else 0),
                f"{label}: {len(toggles)} tout edges before the first frame rise")
    bench.check(toggles == expected,
                f"{label}: tout edges off the events that start the second and third groups")
    bench.check(bool(rises) and rises[0] == frame_start,
                f"{label}: frame does not rise first at the first frame start")
    bench.check(any(t == frame_start for t, _ in bench.tout_edges),
                f"{label}: tout does not toggle at the first frame start")
    return 4


async def stall_until_restart(bench):
    """Stop the comparator and wait for the watchdog to restart the loop."""
    bench.stuck_level = 0
    bench.stop_after = 3
    await bench.wait_events(3)
    last_event = bench.events[-1][0]
    for _ in range(60):
        if any(t > last_event for t in bench.rst_int_rises):
            return True
        await Timer(1, unit="us")
    return bench.check(False, "no watchdog restart after the comparator stopped")


@cocotb.test(timeout_time=20, timeout_unit="ms")
async def first_frame_output(dut):
    """tout and frame in the first frame after a start and after a watchdog restart."""
    bench = Bench(dut, "first_frame_output", 5)
    await bench.start()
    checks = 0

    # Start with oe high, in both frame types
    for zero_test in (0, 1):
        await bench.drive("en", 0)
        await bench.drive("oe", 1)
        await bench.drive("zero_test", zero_test)
        await bench.settle(3)
        await bench.drive("en", 1)
        checks += await first_frame(bench, 1, f"start with oe high, zero_test {zero_test}")

    # Start with oe low
    await bench.drive("en", 0)
    await bench.drive("oe", 0)
    await bench.drive("zero_test", 0)
    await bench.settle(3)
    await bench.drive("en", 1)
    checks += await first_frame(bench, 0, "start with oe low")

    # Restart by the watchdog in the middle of an enabled frame, with oe high
    await bench.wait_events(10)
    checks += 2
    if bench.check(await stall_until_restart(bench), "the watchdog did not restart with oe high"):
        restart_ps = bench.rst_int_rises[-1]
        checks += await first_frame(bench, 1, "watchdog restart with oe high")
        bench.check(not any(restart_ps < t < bench.releases[-1] for t, _ in bench.tout_edges),
                    "tout changed during the watchdog hold")

    # Restart by the watchdog with oe low
    await bench.drive("oe", 0)
    await bench.wait_events(HALVES + 4)
    checks += 1
    if bench.check(await stall_until_restart(bench), "the watchdog did not restart with oe low"):
        checks += await first_frame(bench, 0, "watchdog restart with oe low")
    bench.finish(checks)


# Dynamic element matching


async def wait_frames(bench, count):
    """Wait for the unit on e1 of count more frames; a stalled loop counts as a miss."""
    target = len(bench.frame_units) + count
    for _ in range((count + 2) * HALVES):
        if len(bench.frame_units) >= target:
            return True
        if not await bench.wait_events(1):
            return False
    return bench.check(False, f"{count} frames did not come within {(count + 2) * HALVES} events")


async def wait_half(bench, half):
    """Wait for the event that enters a half-period of a running frame."""
    for _ in range(2 * HALVES):
        if not bench.model.hold and bench.model.half == half:
            return True
        if not await bench.wait_events(1):
            return False
    return bench.check(False, f"half {half} did not come within {2 * HALVES} events")


def units_from(bench, first, count):
    return [unit for _, unit in bench.frame_units[first:first + count]]


def release_index(bench):
    """Index of the first frame after the last hold release, noted or still to come."""
    for index, (time_ps, _) in enumerate(bench.frame_units):
        if time_ps > bench.releases[-1]:
            return index
    return len(bench.frame_units)


@cocotb.test(timeout_time=40, timeout_unit="ms")
async def dem_rotation(dut):
    """Every unit on e1 once in every nine frames, in order, with dem high from the start."""
    bench = Bench(dut, "dem_rotation", 6)
    await bench.start()
    await bench.drive("dem", 1)
    await bench.drive("oe", 1)
    await bench.drive("en", 1)
    await bench.wait_running()
    first = release_index(bench)
    frames = 2 * UNITS + 3
    await wait_frames(bench, frames - 1)

    # Check the order, then each window of nine frames
    units = units_from(bench, first, frames)
    print(f"  units on e1 in {len(units)} frames: {' '.join(str(unit) for unit in units)}", flush=True)
    checks = 1
    bench.check(units == [frame % UNITS for frame in range(frames)],
                f"units on e1 {units}, expected 0 to 8 in turn from the release")
    for start in range(len(units) - UNITS + 1):
        checks += 1
        window = units[start:start + UNITS]
        bench.check(set(window) == set(range(UNITS)),
                    f"frames {start + 1} to {start + UNITS} put units {window} on e1")
    bench.finish(checks)


@cocotb.test(timeout_time=40, timeout_unit="ms")
async def dem_toggle(dut):
    """dem raised and lowered within frames, taken at the next frame start."""
    bench = Bench(dut, "dem_toggle", 7)
    await bench.start()
    await bench.drive("oe", 1)
    await bench.drive("en", 1)
    await bench.wait_running()
    first = release_index(bench)
    await wait_frames(bench, 2)
    checks = 1
    bench.check(units_from(bench, first, 3) == [0, 0, 0], "a unit other than 0 on e1 with dem low")

    # Each step: where dem changes, its new level, frame starts to wait, units expected at them
    steps = (
        ("raised at half 10", [(10, 1)], 3, [1, 2, 3]),
        ("lowered at half 10", [(10, 0)], 2, [0, 0]),
        ("pulsed from half 4 to half 14", [(4, 1), (14, 0)], 2, [0, 0]),
        ("raised at half 10, lowered a frame later", [(10, 1)], 1, [1]),
        ("lowered at half 10", [(10, 0)], 1, [0]),
        ("raised at half 23", [(23, 1)], 2, [1, 2]),
        ("lowered at half 23", [(23, 0)], 1, [0]),
    )
    for label, changes, count, expected in steps:
        start = len(bench.frame_units)
        for half, level in changes:
            await wait_half(bench, half)
            await bench.drive("dem", level)
        checks += 1
        bench.check(len(bench.frame_units) == start, f"dem {label}: sel moved while dem did")
        await wait_frames(bench, count)
        units = units_from(bench, start, count)
        print(f"  dem {label}: units on e1 {units} in the next frames", flush=True)
        checks += 1
        bench.check(units == expected, f"dem {label}: units on e1 {units}, expected {expected}")
    bench.finish(checks)


@cocotb.test(timeout_time=40, timeout_unit="ms")
async def dem_hold(dut):
    """A watchdog restart, en and rst_n in the middle of a rotation put unit 0 back on e1."""
    bench = Bench(dut, "dem_hold", 8)
    await bench.start()
    await bench.drive("dem", 1)
    await bench.drive("oe", 1)
    await bench.drive("en", 1)
    await bench.wait_running()
    checks = 0
    for way in ("watchdog", "en", "rst_n"):
        # Run into the rotation
        await wait_frames(bench, 4)
        await wait_half(bench, 6)
        before = unit_on_e1(str(dut.sel.value))
        checks += 1
        bench.check(before not in (None, 0), f"{way}: unit {before} on e1 before the hold")

        # Hold the event register
        if way == "watchdog":
            await stall_until_restart(bench)
            await bench.settle(2)
        elif way == "en":
            await bench.drive("en", 0)
            await bench.settle(4)
        else:
            await bench.drive("rst_n", 0)
            await bench.settle(2)
        checks += 1
        bench.check(str(dut.sel.value) == SEL_CODE, f"{way}: sel is {dut.sel.value} during the hold")
        if way == "en":
            await bench.drive("en", 1)
        elif way == "rst_n":
            await bench.drive("rst_n", 1)

        # Check that the rotation starts again from unit 0
        await bench.wait_running()
        first = release_index(bench)
        await wait_frames(bench, 3)
        units = units_from(bench, first, 4)
        print(f"  hold by {way} with unit {before} on e1: units {units} from the release", flush=True)
        checks += 1
        bench.check(units == [0, 1, 2, 3], f"{way}: units on e1 {units} from the release, expected [0, 1, 2, 3]")
    bench.finish(checks)
