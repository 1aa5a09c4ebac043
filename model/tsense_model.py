"""tsense period model."""

import math
from dataclasses import dataclass, field, replace

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15

GROUPS = ("offset", "vbe", "dvbe")
# Ramp direction of the four sub-cycles of a group: + - - +
SIGNS = (1, -1, -1, 1)
HALVES = 2 * len(SIGNS)

TRIM_C = 35.0
RANGE_C = (0.0, 70.0)
BODY_C = (30.0, 45.0)

# Conversion lengths in frames, whole rotations of the unit sources, read by a 32 MHz counter
FRAMES = 324
SHORT_FRAMES = 126
ROTATION_FRAMES = 9
COUNTER_HZ = 32e6

# Unit sources of the PNP core, one on e1 and the others on e2
UNIT_COUNT = 9


class ModelError(Exception):
    """Parameters that the equations cannot use."""


@dataclass(frozen=True)
class Capacitors:
    sampling: float      # C_S
    vbe: float           # C_BE
    offset1: float       # Coff1
    offset2: float       # Coff2
    integrating: float   # C_int
    summing: float = 0.0  # wiring and OTA input on the summing node


@dataclass(frozen=True)
class Timing:
    """The converter's delays and switch charge, from the blocks' transient.

    Each tuple holds one value for each half-period position in a group (0 is the first
    sub-cycle's T1). A position's charge is the whole charge of the offset group's half there,
    offset capacitor and switch charge together, in the direction of that half's ramp.
    """
    charges: tuple          # C
    stop_delays: tuple      # s, from the event's ph edge to I_int stopping
    restart_delays: tuple   # s, from the event's ph edge to I_int flowing again
    comparator_plus: float  # s, vint through vcm to cmp, in "+"
    comparator_minus: float
    unity_gain_hz: float
    logic_delay: float = 0.0   # s, cmp to ph through the logic
    ota_offset: float = 0.0    # V, summing node above vcm at rest


@dataclass(frozen=True)
class Blocks:
    vdd: float
    source_current: float   # I_int in "+"
    sink_current: float     # I_int in "-"
    capacitors: Capacitors
    timing: Timing | None = None


@dataclass(frozen=True)
class Constants:
    """The host's conversion T = A mu + B, mu = alpha X / (1 + alpha X)."""
    a: float
    b: float
    alpha: float


@dataclass
class Frame:
    halves: np.ndarray       # s, 24 half-periods from the offset group's first T1
    groups: dict = field(default_factory=dict)

    @property
    def chop_period(self):
        return float(np.sum(self.halves))

    @property
    def ratio(self):
        offset = self.groups["offset"]
        return (self.groups["dvbe"] - offset) / (self.groups["vbe"] - offset)


def check(blocks):
    """Reject parameters that no circuit can have."""
    c = blocks.capacitors
    for name, value in (("vdd", blocks.vdd), ("source current", blocks.source_current),
                        ("sink current", blocks.sink_current), ("C_S", c.sampling), ("C_BE", c.vbe),
                        ("Coff1", c.offset1), ("Coff2", c.offset2), ("C_int", c.integrating)):
        if not math.isfinite(value) or value <= 0:
            raise ModelError(f"{name} is {value}, where a positive value is needed")
    if blocks.timing is not None:
        timing = blocks.timing
        for name in ("charges", "stop_delays", "restart_delays"):
            values = getattr(timing, name)
            if len(values) != HALVES or not all(math.isfinite(value) for value in values):
                raise ModelError(f"timing {name} needs {HALVES} finite values")
        if not timing.unity_gain_hz > 0:
            raise ModelError(f"unity-gain frequency is {timing.unity_gain_hz}")


def input_charge(blocks, group, vbe, dvbe):
    """Charge that a group's inputs add to each T2, whatever its sign."""
    c = blocks.capacitors
    if group == "vbe":
        return c.vbe * vbe
    if group == "dvbe":
        return c.sampling * dvbe
    return 0.0


def frame(blocks, vbe, dvbe):
    """Half-periods of one frame in steady state.

    Each half integrates its charge Q at the current I of its sign. With T1 and T2 counted
    from event to event, a constant delay cancels while the ramp keeps its direction, and
    at a reversal the overshoot of the last half must be undone as well:

        half = t_restart + (Q - s * overshoot + C_h * l) / I + t_cross
        overshoot = I * (t_cross + t_stop) + C_h * l

    with s = +1 when the ramp keeps its direction and -1 when it turns, t_cross the time from
    the charge reaching the threshold to the ph edge (the OTA's 1/(2 pi f_u), the comparator
    and the logic), and l = I / (2 pi f_u C_int) the lag of the summing node during a ramp,
    which the capacitors on it (C_h) take from the ramp at its start and give back in the
    hold. Without timing parameters a half is Q / I.
    """
    check(blocks)
    c = blocks.capacitors
    timing = blocks.timing
    half_signs, currents, charges, on_sum = [], [], [], []
    for group in GROUPS:
        extra = input_charge(blocks, group, vbe, dvbe)
        for sub, sign in enumerate(SIGNS):
            for phase in (0, 1):
                position = 2 * sub + phase
                current = blocks.source_current if sign > 0 else blocks.sink_current
                if timing is None:
                    charge = c.offset2 * blocks.vdd if phase else c.offset1 * blocks.vdd
                else:
                    charge = timing.charges[position]
                if phase:
                    charge += extra
                    capacitance = c.offset2 + c.sampling + c.vbe + c.summing
                else:
                    capacitance = c.offset1 + c.summing
                half_signs.append(sign)
                currents.append(current)
                charges.append(charge)
                on_sum.append(capacitance)

    count = len(charges)
    if timing is None:
        halves = np.array(charges) / np.array(currents)
    else:
        omega = 2 * math.pi * timing.unity_gain_hz
        halves = np.zeros(count)
        overshoot = 0.0
        # Run two frames and keep the second, which starts from the first one's overshoot
        for index in range(2 * count):
            here = index % count
            position = here % HALVES
            previous_sign = half_signs[here - 1]
            keep = 1.0 if half_signs[here] == previous_sign else -1.0
            current = currents[here]
            lag = current / (omega * c.integrating)
            comparator = timing.comparator_plus if half_signs[here] > 0 else timing.comparator_minus
            cross = 1 / omega + comparator + timing.logic_delay
            # Capacitors joining sum from vcm take charge C V_os from it
            joining = on_sum[here] - c.summing
            charge = charges[here] - half_signs[here] * joining * timing.ota_offset
            duration = (timing.restart_delays[position]
                        + (charge - keep * overshoot + on_sum[here] * lag) / current + cross)
            stop = timing.stop_delays[(position + 1) % HALVES]
            overshoot = current * (cross + stop) + on_sum[here] * lag
            if index >= count:
                halves[here] = duration

    result = Frame(halves)
    for number, group in enumerate(GROUPS):
        result.groups[group] = float(np.sum(halves[number * HALVES:(number + 1) * HALVES]))
    return result


def mu(ratio, alpha):
    return alpha * ratio / (1 + alpha * ratio)


def temperature(ratio, constants):
    """Temperature in C that the host computes from one ratio, before trim."""
    return constants.a * mu(ratio, constants.alpha) + constants.b


@dataclass
class ErrorCurve:
    temps: np.ndarray      # C, true temperature
    computed: np.ndarray   # C, before trim
    trim: float            # C, subtracted from every reading
    errors: np.ndarray     # C, after trim

    def worst(self, low=RANGE_C[0], high=RANGE_C[1]):
        """Largest |error| over a range, and where it lies."""
        inside = (self.temps >= low - 1e-9) & (self.temps <= high + 1e-9)
        if not np.any(inside):
            raise ModelError(f"no temperature between {low} and {high} C")
        errors = np.abs(self.errors[inside])
        index = int(np.argmax(errors))
        return float(errors[index]), float(self.temps[inside][index])


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + KELVIN) / CHARGE


def rotated_emitters(temps, vbe, dvbe, units, unit_temps):
    """V_BE and delta-V_BE with each unit on e1 in turn, as (units, temps) arrays.

    units holds e1 and e2 with each unit on e1 at the two temperatures unit_temps, as
    (unit, temperature, emitter). Each unit's shift from unit 0 is taken as linear in
    temperature between them. It is not PTAT, because the sources' mismatch is a threshold
    offset in weak inversion, whose share of the current falls as V_T rises.
    """
    temps = np.asarray(temps, dtype=float)
    units = np.asarray(units, dtype=float)
    if units.ndim != 3 or units.shape[1:] != (2, 2) or len(units) < 2:
        raise ModelError(f"unit readings need two emitters at two temperatures for two or more units, "
                         f"not {units.shape}")
    cold, hot = unit_temps
    if not hot > cold:
        raise ModelError(f"unit readings need two rising temperatures, not {cold} and {hot}")
    weight = (temps - cold) / (hot - cold)
    shifts = units - units[0]
    shift_e1 = np.outer(shifts[:, 0, 0], 1 - weight) + np.outer(shifts[:, 1, 0], weight)
    shift_e2 = np.outer(shifts[:, 0, 1], 1 - weight) + np.outer(shifts[:, 1, 1], weight)
    vbe_units = np.asarray(vbe, dtype=float) + shift_e2
    dvbe_units = np.asarray(dvbe, dtype=float) + shift_e2 - shift_e1
    return vbe_units, dvbe_units


def rotation_ratio(blocks, vbe, dvbe):
    """Ratio that the host reads from the group times summed over one frame of each unit."""
    frames = [frame(blocks, v, d) for v, d in zip(vbe, dvbe)]
    totals = {group: sum(result.groups[group] for result in frames) for group in GROUPS}
    return (totals["dvbe"] - totals["offset"]) / (totals["vbe"] - totals["offset"])


def trimmed_curve(temps, ratios, constants, trim_c=TRIM_C):
    """Temperature error after the one-point trim, from the ratio at each grid temperature.

    The trim is the offset that makes the reading at trim_c exact, so trim_c must lie on the
    grid.
    """
    temps = np.asarray(temps, dtype=float)
    matches = np.flatnonzero(np.isclose(temps, trim_c))
    if len(matches) != 1:
        raise ModelError(f"the grid must hold the trim temperature {trim_c} C once")
    computed = temperature(np.asarray(ratios, dtype=float), constants)
    trim = float(computed[matches[0]] - trim_c)
    return ErrorCurve(temps, computed, trim, computed - trim - temps)


def error_curve(blocks, constants, temps, vbe, dvbe, trim_c=TRIM_C):
    """Error curve of normal frames, with unit 0 on e1; vbe and dvbe at each grid temperature."""
    ratios = [frame(blocks, v, d).ratio for v, d in zip(vbe, dvbe)]
    return trimmed_curve(temps, ratios, constants, trim_c)


def rotation_error_curve(blocks, constants, temps, vbe_units, dvbe_units, trim_c=TRIM_C):
    """Error curve of a conversion that uses every unit on e1 equally often."""
    vbe_units, dvbe_units = np.asarray(vbe_units, dtype=float), np.asarray(dvbe_units, dtype=float)
    ratios = [rotation_ratio(blocks, vbe_units[:, index], dvbe_units[:, index])
              for index in range(vbe_units.shape[1])]
    return trimmed_curve(temps, ratios, constants, trim_c)


@dataclass
class Noise:
    """Noise of the converter, for the resolution estimate."""
    ota_density: tuple        # (frequencies in Hz, the OTA's own input-referred V/sqrt(Hz))
    vcm_density: tuple        # (frequencies in Hz, vcm's V/sqrt(Hz)), on the same frequencies
    temp_k: float


NOISE_TERMS = ("ota", "vcm", "sampling", "counter")


def event_weights(blocks, vbe, dvbe, source="ota"):
    """Sample instants of a noise in one frame, with each sample's weight in each group time
    and the loop's pole at that instant.

    source "ota" is the OTA's own input noise e, which the summing node carries through the
    loop's pole with the half's capacitors on it (C_h besides C_int). A half h that ends at a
    crossing c_h and starts after the event v_(h-1) lasts, beyond its noiseless length,

        s_h [(C_int + C_h) e(c_h) - (C_int + C_(h-1)) e(c_(h-1)) + C_leave e(v_(h-1))] / I_h

    The comparator meets its threshold with charge (C_int + C_h) e, which cancels between
    halves that ramp the same way and adds at each reversal. A plate takes its charge when it
    leaves the node, so the event freezes C_leave e, and a plate that joins from vcm takes
    C_join e later, which the chopping removes as it does an offset. source "vcm" is vcm's
    own noise u, which both ends of the comparator and of every moving plate follow, so

        s_h [C_h u(c_h) - C_(h-1) u(c_(h-1)) + (C_(h-1) - C_h) u(v_(h-1))] / I_h

    The groups come V_BE, delta-V_BE, offset, as in a measured chop cycle.
    """
    if source not in ("ota", "vcm"):
        raise ModelError(f"unknown noise source {source}")
    c = blocks.capacitors
    timing = blocks.timing
    result = frame(blocks, vbe, dvbe)
    order = np.concatenate([result.halves[HALVES:3 * HALVES], result.halves[:HALVES]])
    crossings = np.concatenate(([0.0], np.cumsum(order)))
    positions = np.tile(np.arange(HALVES), 3)
    signs = np.repeat(SIGNS, 2)[positions]
    on_sum = (c.offset1 + c.summing, c.offset2 + c.sampling + c.vbe + c.summing)
    during = np.array([on_sum[position % 2] for position in positions])
    before = np.concatenate(([on_sum[1]], during[:-1]))
    previous = np.concatenate(([HALVES - 1], positions[:-1]))
    events = crossings[:-1] + np.array([timing.restart_delays[(position + 1) % HALVES] for position in previous])

    times = np.concatenate((crossings, events))
    held = np.concatenate((before[:1], during, before))
    corners = c.integrating / (c.integrating + held) * timing.unity_gain_hz
    feedback = c.integrating if source == "ota" else 0.0
    weights = np.zeros((len(order), len(times)))
    for half in range(len(order)):
        current = blocks.source_current if signs[half] > 0 else blocks.sink_current
        scale = signs[half] / current
        weights[half, half + 1] += scale * (feedback + during[half])
        weights[half, half] -= scale * (feedback + before[half])
        frozen = before[half] - c.summing if source == "ota" else before[half] - during[half]
        weights[half, len(crossings) + half] += scale * frozen
    return times, weights.reshape(3, HALVES, -1).sum(axis=1), corners


# Frequency step of the covariance integral, as a fraction of 1 / (longest separation)
# The integrand oscillates as cos(2 pi f dt), so the .noise grid of ten points a decade aliases
# it for separations of tens of us: timing parameters moved by 0.2 % at most swung the OTA term
# at ss_cold between 0.053 and 0.084 C. A grid four times finer moves it by less than 1e-6.
COVARIANCE_STEP = 0.2
COVARIANCE_CHUNK = 20000


def group_covariance(times, weights, corners, density):
    """Covariance of the three group times from a noise density sampled at the given instants.

    The density is interpolated log-log onto a uniform grid fine enough for the longest
    separation between the instants.
    """
    freqs, values = (np.asarray(part, dtype=float) for part in density)
    times = np.asarray(times, dtype=float)
    span = max(float(times.max() - times.min()), 1e-9)
    step = COVARIANCE_STEP / span
    count = max(int(math.ceil((freqs[-1] - freqs[0]) / step)), 1)
    grid = np.linspace(freqs[0], freqs[-1], count + 1)
    with np.errstate(divide="ignore"):
        power = np.exp(np.interp(np.log(grid), np.log(freqs), 2 * np.log(values)))
    power *= grid[1] - grid[0]
    power[[0, -1]] /= 2

    # Sum the product of every pair's responses over the grid, a chunk at a time
    covariance = np.zeros((len(times), len(times)))
    for start in range(0, grid.size, COVARIANCE_CHUNK):
        f = grid[start:start + COVARIANCE_CHUNK]
        response = np.exp(2j * math.pi * f[None, :] * times[:, None]) / (1 + 1j * f[None, :] / corners[:, None])
        covariance += np.real((response * power[None, start:start + COVARIANCE_CHUNK]) @ np.conj(response).T)
    return weights @ covariance @ weights.T


def resolution(blocks, constants, noise, vbe, dvbe, frames=FRAMES, counter_hz=COUNTER_HZ, terms=NOISE_TERMS):
    """rms temperature noise of one conversion of frames frames, in C.

    The OTA's own noise and vcm's are sampled at every crossing and event of a frame with
    their covariance (event_weights). Each half also carries the sampling noise kT C of the
    capacitors that it transfers, and the host counter its quantisation at both ends of every
    group. Frames are taken as independent. terms picks the parts to add. ngspice cannot
    simulate the noise of a clocked circuit, so this is an estimate built on .noise.
    """
    unknown = set(terms) - set(NOISE_TERMS)
    if unknown:
        raise ModelError(f"unknown noise terms {sorted(unknown)}")
    if blocks.timing is None:
        raise ModelError("the resolution needs the timing parameters")
    c = blocks.capacitors
    result = frame(blocks, vbe, dvbe)

    # Group times V_BE, delta-V_BE, offset
    covariance = np.zeros((3, 3))
    for term, density in (("ota", noise.ota_density), ("vcm", noise.vcm_density)):
        if term in terms:
            covariance += group_covariance(*event_weights(blocks, vbe, dvbe, term), density)
    kt = BOLTZMANN * noise.temp_k
    for index in range(3):
        variance = 0.0
        if "sampling" in terms:
            for sign in SIGNS:
                current = blocks.source_current if sign > 0 else blocks.sink_current
                variance += kt * (c.offset1 + c.offset2 + c.sampling + c.vbe) / current ** 2
        if "counter" in terms:
            variance += 2 / (12 * counter_hz ** 2)
        covariance[index, index] += variance

    span = result.groups["vbe"] - result.groups["offset"]
    ratio = result.ratio
    gradient = np.array([-ratio, 1.0, ratio - 1]) / span
    ratio_variance = float(gradient @ covariance @ gradient) / frames
    slope_mu = constants.alpha / (1 + constants.alpha * ratio) ** 2
    return abs(constants.a) * slope_mu * math.sqrt(max(ratio_variance, 0.0))


@dataclass(frozen=True)
class Conversion:
    frames: int
    time: float          # s
    largest_count: int   # counts of the longest group summed over the conversion
    counter_bits: int


def conversion(result, frames=FRAMES, counter_hz=COUNTER_HZ):
    """Length of a conversion of frames frames, and the host counter that it needs.

    The host sums each group's counts over the conversion, so its counters must hold the
    longest group's sum.
    """
    if frames < 1 or frames % ROTATION_FRAMES:
        raise ModelError(f"a conversion of {frames} frames is no whole number of rotations")
    largest = math.ceil(max(result.groups.values()) * frames * counter_hz)
    return Conversion(frames=frames, time=result.chop_period * frames, largest_count=largest,
                      counter_bits=largest.bit_length())


def with_timing(blocks, timing):
    return replace(blocks, timing=timing)
