"""Block readings for the tsense model."""

import math
import re
import sys
import warnings
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import figures  # noqa: E402
from tsense_model import HALVES, SIGNS, UNIT_COUNT, Blocks, Capacitors, Noise, Timing  # noqa: E402

# Unit counts of the capacitors, by cell and plates in the simulated netlist
UNITS = {
    "sampling": ("tsense_sampler", figures.CS_UNIT),
    "vbe": ("tsense_sampler", figures.CBE_UNIT),
    "offset1": ("tsense_sampler", ("o1_top", "o1_bot")),
    "offset2": ("tsense_sampler", ("o2_top", "o2_bot")),
    "integrating": ("tsense_integrator", figures.CINT_UNIT),
}

# Bench timing, as written in the block deck
RELEASE = 1.0e-6
EVENTS = (3e-6, 6e-6, 9e-6, 12e-6, 15e-6, 18e-6, 21e-6, 24e-6)
RUN_END = 27e-6
# The group's half-period positions that the events enter: 1 to 7, then 0 of the next group
POSITIONS = (1, 2, 3, 4, 5, 6, 7, 0)
CHARGE_LEAD = 0.1e-6
# The last part of each charge window, over which no more than SETTLED of the charge may flow
TAIL = 0.5e-6
SETTLED = 1e-3
RESET_WINDOW = (0.5e-6, 0.95e-6)
UP_RAMP = (1.6e-6, 2.9e-6)
DOWN_RAMP = (4.9e-6, 5.4e-6)
DOWN_FROM = 3.3e-6
UP_FROM = 7.5e-6
GAIN_BAND = (50e3, 200e3)
SUMMING_BAND = (1e6, 5e6)
# Unit readings, as written in the unit deck: both ends of the range, 2 us a unit, each read
# 50 ns before its slot ends and after moving less than 1 uV over the 0.5 us before
UNIT_TEMPS = (0.0, 70.0)
UNIT_SLOT = 2e-6
UNIT_LEAD = 50e-9
UNIT_SETTLE = 0.5e-6
UNIT_SETTLED = 1e-6

# The harness's input bridge, d_cosim and output bridge between cmp and the ph pin
LOGIC_DELAY = 0.5e-9 + 3e-9 + 0.5e-9


class ReadingError(Exception):
    """A block reading that is missing or cannot be read."""


def table(path, columns):
    """Columns of a wrdata file, by header name, the scale first.

    A complex vector has two columns under its name, real then imaginary, and is returned
    as a complex array.
    """
    path = Path(path)
    if not path.is_file():
        raise ReadingError(f"missing {path.name}")
    with open(path, encoding="ascii", errors="replace") as handle:
        header = handle.readline().split()
        try:
            with warnings.catch_warnings():
                warnings.simplefilter("ignore")
                rows = np.loadtxt(handle, dtype=float, comments=None, ndmin=2)
        except ValueError:
            raise ReadingError(f"{path.name} holds a line that is not numbers") from None
    if not header:
        raise ReadingError(f"{path.name} has no header")
    if rows.shape[0] == 0:
        raise ReadingError(f"{path.name} holds no data")
    if rows.shape[1] != len(header):
        raise ReadingError(f"{path.name} has {len(header)} names and {rows.shape[1]} columns")
    if not np.all(np.isfinite(rows)):
        raise ReadingError(f"{path.name} holds a value that is not finite")
    names = [name.lower() for name in header]
    result = {"scale": rows[:, 0]}
    for column in columns:
        found = [index for index, name in enumerate(names) if name == column]
        if len(found) == 1:
            result[column] = rows[:, found[0]]
        elif len(found) == 2:
            result[column] = rows[:, found[0]] + 1j * rows[:, found[1]]
        else:
            raise ReadingError(f"{path.name} has no column {column}")
    return result


def printed(path, name):
    """One value that ngspice printed as 'name = value'."""
    path = Path(path)
    if not path.is_file():
        raise ReadingError(f"missing {path.name}")
    text = path.read_text(encoding="ascii", errors="replace")
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text)
    if len(found) != 1:
        raise ReadingError(f"{path.name} holds {len(found)} values of {name}")
    try:
        value = float(found[0])
    except ValueError:
        raise ReadingError(f"{path.name} gives {name} as '{found[0]}'") from None
    if not math.isfinite(value):
        raise ReadingError(f"{path.name} gives {name} as {value}")
    return value


def unit_counts(netlist):
    """Capacitor units of each kind in the simulated netlist."""
    path = Path(netlist)
    if not path.is_file():
        raise ReadingError(f"missing {path.name}")
    counts = {}
    for cell in sorted({cell for cell, _ in UNITS.values()}):
        kinds = {kind: plates for kind, (owner, plates) in UNITS.items() if owner == cell}
        try:
            bodies = figures.cell_bodies(path, cell, kinds)
        except figures.FigureError as error:
            raise ReadingError(str(error)) from error
        if len(bodies) != 1:
            raise ReadingError(f"{path.name} defines {cell} {len(bodies)} times")
        counts.update({kind: len(names) for kind, names in bodies[0].items()})
    for kind, count in counts.items():
        if count == 0:
            raise ReadingError(f"{path.name} holds no {kind} capacitor units")
    return counts


def pnp(folder):
    """Temperatures in C with the emitter voltages V_BE (e2) and delta-V_BE (e2 - e1)."""
    data = table(Path(folder) / "pnp.txt", ["v(e1)", "v(e2)"])
    temps = data["scale"]
    if len(temps) < 4 or np.any(np.diff(temps) <= 0):
        raise ReadingError("pnp.txt needs four or more rising temperatures")
    return temps, data["v(e2)"], data["v(e2)"] - data["v(e1)"]


def units(folder, count=UNIT_COUNT):
    """e1 and e2 with each unit source on e1 in turn, as (unit, temperature, emitter).

    The temperatures are UNIT_TEMPS. Each unit holds e1 for UNIT_SLOT, and is read just before
    the next one takes over, after the emitters have settled.
    """
    result = np.zeros((count, len(UNIT_TEMPS), 2))
    for column, name in enumerate(("units_cold.txt", "units_hot.txt")):
        data = table(Path(folder) / name, ["v(e1)", "v(e2)"])
        time = data["scale"]
        if time[-1] < count * UNIT_SLOT * 0.999:
            raise ReadingError(f"{name} ends at {time[-1] * 1e6:.3f} us, before the last unit's slot ends")
        for unit in range(count):
            instant = (unit + 1) * UNIT_SLOT - UNIT_LEAD
            for emitter, key in enumerate(("v(e1)", "v(e2)")):
                value = figures.value_at(time, data[key], instant)
                earlier = figures.value_at(time, data[key], instant - UNIT_SETTLE)
                if abs(value - earlier) > UNIT_SETTLED:
                    raise ReadingError(f"{name}: {key[2:4]} still moves by {abs(value - earlier) * 1e6:.2f} uV "
                                       f"at the end of unit {unit}'s slot")
                result[unit, column, emitter] = value
    return result


def capacitors(folder, counts, with_summing=None):
    """C_S and C_BE from the two .ac readings, the others from the unit that C_S gives."""
    folder = Path(folder)
    sampling_state = table(folder / "ac_sampling.txt", ["i(vr)"])
    vss_state = table(folder / "ac_vss.txt", ["i(vr)"])
    both = float(np.imag(sampling_state["i(vr)"][0])) / (2 * math.pi * sampling_state["scale"][0])
    alone = float(np.imag(vss_state["i(vr)"][0])) / (2 * math.pi * vss_state["scale"][0])
    unit = alone / counts["sampling"]
    result = Capacitors(sampling=alone, vbe=both - alone, offset1=unit * counts["offset1"],
                        offset2=unit * counts["offset2"], integrating=unit * counts["integrating"],
                        summing=with_summing or 0.0)
    if not 0 < result.vbe < result.sampling:
        raise ReadingError(f"C_BE reads {result.vbe:.4g} F beside C_S {result.sampling:.4g} F")
    return result


def blocks(folder, counts):
    folder = Path(folder)
    vdd = printed(folder / "levels.txt", "v(vdd)")
    source = printed(folder / "source.txt", "i(vi)")
    sink = -printed(folder / "sink.txt", "i(vi)")
    return Blocks(vdd=vdd, source_current=source, sink_current=sink, capacitors=capacitors(folder, counts))


def crossing(time, values, level, after, rising):
    """First time after a moment at which values cross a level in one direction."""
    found = figures.crossings(time, values, level)[0 if rising else 1]
    found = found[found > after]
    if not len(found):
        raise ReadingError(f"no {'rising' if rising else 'falling'} crossing of {level:.4g} "
                           f"after {after * 1e6:.3f} us")
    return float(found[0])


def window_mean(time, values, window):
    inside = (time >= window[0]) & (time <= window[1])
    if np.count_nonzero(inside) < 3:
        raise ReadingError(f"fewer than 3 points from {window[0] * 1e6} to {window[1] * 1e6} us")
    return float(np.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def slope(time, values, window):
    inside = (time >= window[0]) & (time <= window[1])
    if np.count_nonzero(inside) < 3:
        raise ReadingError(f"fewer than 3 points from {window[0] * 1e6} to {window[1] * 1e6} us")
    return float(np.polyfit(time[inside], values[inside], 1)[0])


def ota(folder, capacitance):
    """Unity-gain frequency of the OTA, and the capacitance that the summing node carries besides C_int."""
    data = table(Path(folder) / "ac_sampling.txt", ["v(vint)", "v(sum_i)", "v(vcm_n)"])
    freqs = data["scale"]
    differential = data["v(sum_i)"] - data["v(vcm_n)"]
    gain = -data["v(vint)"] / differential
    band = (freqs >= GAIN_BAND[0]) & (freqs <= GAIN_BAND[1])
    if np.count_nonzero(band) < 2:
        raise ReadingError("ac_sampling.txt has too few points for the gain-bandwidth")
    unity = float(np.median(np.abs(gain[band]) * freqs[band]))

    # The injected current charges C_int across the OTA and the summing node's own capacitance
    band = (freqs >= SUMMING_BAND[0]) & (freqs <= SUMMING_BAND[1])
    if np.count_nonzero(band) < 2:
        raise ReadingError("ac_sampling.txt has too few points for the summing node")
    omega = 2 * math.pi * freqs[band]
    injected = 1e-9
    total = injected / (1j * omega)
    through_cint = capacitance * (data["v(sum_i)"][band] - data["v(vint)"][band])
    summing = float(np.median(np.real((total - through_cint) / data["v(sum_i)"][band])))
    return unity, summing


def timing(folder, blocks_read, vdd):
    """Delays, switch charge and the OTA's lag from the transient."""
    data = table(Path(folder) / "tran.txt", ["i(vq)", "v(ph)", "v(isrc_s)", "v(isnk_s)", "v(vint)",
                                            "v(sum_i)", "v(vcm)", "v(cmp)"])
    time = data["scale"]
    if time[-1] < RUN_END * 0.999:
        raise ReadingError(f"tran.txt ends at {time[-1] * 1e6:.3f} us, before {RUN_END * 1e6} us")
    half = vdd / 2

    # Find the ph edge of every event
    edges = []
    for event in EVENTS:
        before = time < event - 0.1e-6
        level_before = data["v(ph)"][before][-1] > half
        edges.append(crossing(time, data["v(ph)"], half, event - 0.1e-6, not level_before))

    # Charge, stop and restart of each half-period position
    signs = {position: SIGNS[position // 2] for position in range(HALVES)}
    charges, stops, restarts = [0.0] * HALVES, [0.0] * HALVES, [0.0] * HALVES
    enable = {1: "v(isrc_s)", -1: "v(isnk_s)"}
    for number, (edge, position) in enumerate(zip(edges, POSITIONS)):
        start = EVENTS[number] - CHARGE_LEAD
        stop = EVENTS[number + 1] - CHARGE_LEAD if number + 1 < len(EVENTS) else RUN_END
        inside = (time >= start) & (time <= stop)
        charge = float(np.trapezoid(data["i(vq)"][inside], time[inside]))
        tail = (time >= stop - TAIL) & (time <= stop)
        late = float(np.trapezoid(data["i(vq)"][tail], time[tail]))
        if abs(late) > SETTLED * abs(charge):
            raise ReadingError(f"half-period position {position} still takes charge at the end of its "
                               f"window ({late:.3g} C of {charge:.3g} C)")
        charges[position] = -signs[position] * charge
        ending = signs[(position - 1) % HALVES]
        stops[position] = crossing(time, data[enable[ending]], half, edge - 20e-9, False) - edge
        restarts[position] = crossing(time, data[enable[signs[position]]], half, edge + stops[position], True) - edge
    for position, charge in enumerate(charges):
        if charge <= 0:
            raise ReadingError(f"half-period position {position} moves {charge:.4g} C against its ramp")

    # Comparator delay from vint through vcm to the cmp rise, both directions
    difference = data["v(vint)"] - data["v(vcm)"]
    falling = crossing(time, difference, 0.0, DOWN_FROM, False)
    plus = crossing(time, data["v(cmp)"], half, falling - 50e-9, True) - falling
    rising = crossing(time, difference, 0.0, UP_FROM, True)
    minus = crossing(time, data["v(cmp)"], half, rising - 50e-9, True) - rising

    # OTA offset and the lag of the summing node on both ramps
    lag_error = data["v(sum_i)"] - data["v(vcm)"]
    offset = window_mean(time, lag_error, RESET_WINDOW)
    lags = {"up": window_mean(time, lag_error, UP_RAMP) - offset,
            "down": window_mean(time, lag_error, DOWN_RAMP) - offset}
    slopes = {"up": slope(time, data["v(vint)"], UP_RAMP), "down": slope(time, data["v(vint)"], DOWN_RAMP)}
    return {"charges": tuple(charges), "stop_delays": tuple(stops), "restart_delays": tuple(restarts),
            "comparator_plus": plus, "comparator_minus": minus, "ota_offset": offset,
            "lags": lags, "slopes": slopes}


def noise(folder, temp_c):
    """The OTA's own input noise and vcm's noise, over the whole .noise sweep.

    vcm reaches the OTA's input as Vn does, so the OTA's own density is what is left of the
    input-referred density once vcm's is taken out.
    """
    folder = Path(folder)
    data = table(folder / "noise.txt", ["inoise_spectrum"])
    common = table(folder / "noise_vcm.txt", ["onoise_spectrum"])
    freqs = data["scale"]
    if len(common["scale"]) != len(freqs) or not np.allclose(common["scale"], freqs):
        raise ReadingError("noise_vcm.txt is not on the frequencies of noise.txt")
    if len(freqs) < 3:
        raise ReadingError("noise.txt has too few points")
    vcm = common["onoise_spectrum"]
    own = data["inoise_spectrum"] ** 2 - vcm ** 2
    if np.any(own < -1e-3 * data["inoise_spectrum"] ** 2):
        raise ReadingError("vcm's noise exceeds the OTA's input-referred noise")
    return Noise(ota_density=(freqs, np.sqrt(np.maximum(own, 0.0))), vcm_density=(freqs, vcm),
                 temp_k=temp_c + 273.15)


def full_timing(reading, unity):
    return Timing(charges=reading["charges"], stop_delays=reading["stop_delays"],
                  restart_delays=reading["restart_delays"], comparator_plus=reading["comparator_plus"],
                  comparator_minus=reading["comparator_minus"], unity_gain_hz=unity,
                  logic_delay=LOGIC_DELAY, ota_offset=reading["ota_offset"])
