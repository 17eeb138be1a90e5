"""Figures of the skiramp benches, computed from the data that the decks write."""

import math
import re
from pathlib import Path

import numpy as np

CLOCK_S = 50e-9
TARGET_SLOPE = 1e-3 / CLOCK_S      # 20 V/ms
TYPICAL_RTRIM = 0.256 / 200e-9     # resistance that gives the target slope with 10 pF


class MeasureError(Exception):
    pass


# DATA FILES

def read_table(path):
    """Columns of a whitespace table whose first line names them (ngspice wrdata with wr_vecnames)."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data rows")
    names = lines[0]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite value")
    return {name: data[:, index] for index, name in enumerate(names)}


def column(table, name):
    if name not in table:
        raise MeasureError(f"no column {name}; have {', '.join(table)}")
    return table[name]


# RAMP

def clock_samples(time, value, start, count, period=CLOCK_S):
    """The waveform at count + 1 clock instants from start."""
    instants = start + period * np.arange(count + 1)
    if len(time) < 2 or np.any(np.diff(time) < 0):
        raise MeasureError("time is not increasing")
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise MeasureError(f"samples {instants[0]:.4g}..{instants[-1]:.4g} s lie outside the data "
                           f"{time[0]:.4g}..{time[-1]:.4g} s")
    return instants, np.interp(instants, time, value)


def fit_line(instants, values):
    slope, offset = np.polyfit(instants, values, 1)
    return slope, offset


def divider_gain(time, vint, hg, start, count):
    """The divider's gain g: hg's slope over vint's, each fitted over count clocks from start."""
    slopes = [fit_line(*clock_samples(time, value, start, count))[0] for value in (vint, hg)]
    if slopes[0] < 0.5 * TARGET_SLOPE:
        raise MeasureError(f"vint ramps at {slopes[0] * 1e-3:.3g} V/ms, not near 20 V/ms")
    return slopes[1] / slopes[0]


def slope_error_pct(time, value, start, count=128, target=TARGET_SLOPE):
    instants, samples = clock_samples(time, value, start, count)
    slope, _ = fit_line(instants, samples)
    return 100.0 * (slope / target - 1.0)


def inl_mv(time, value, start, count=128):
    """Largest distance of the clock samples from their best-fit line."""
    instants, samples = clock_samples(time, value, start, count)
    slope, offset = fit_line(instants, samples)
    return 1e3 * float(np.max(np.abs(samples - (slope * instants + offset))))


def crossings(time, value, threshold):
    """Instants at which value passes threshold, linearly interpolated, each with +1 (rising) or -1 (falling)."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if len(time) < 2 or len(time) != len(value) or np.any(np.diff(time) < 0):
        raise MeasureError("time is not increasing")
    above = value > threshold
    found = []
    for index in np.flatnonzero(above[1:] != above[:-1]):
        share = (threshold - value[index]) / (value[index + 1] - value[index])
        found.append((float(time[index] + share * (time[index + 1] - time[index])), 1 if above[index + 1] else -1))
    return found


# START LEVEL

def level_at(time, value, instant):
    if instant < time[0] or instant > time[-1]:
        raise MeasureError(f"{instant:.4g} s lies outside the data")
    return float(np.interp(instant, time, value))


def held_level(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two points between {start:.4g} and {stop:.4g} s")
    return float(np.mean(value[inside]))


def peak_level(time, value, start, stop):
    """Largest magnitude between start and stop."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two points between {start:.4g} and {stop:.4g} s")
    return float(np.max(np.abs(value[inside])))


def settle_error_mv(time, value, instant, final_start, final_stop):
    """Distance at instant from the level finally held."""
    return 1e3 * abs(level_at(time, value, instant) - held_level(time, value, final_start, final_stop))


def start_error_mv(time, value, release, delay, fit_start, count, held):
    """Settled ramp extrapolated back to its release (less the buffer delay), against the held level."""
    instants, samples = clock_samples(time, value, fit_start, count)
    slope, offset = fit_line(instants, samples)
    return 1e3 * abs(slope * (release + delay) + offset - held)


def settle_time(time, value, start, final, band):
    """Time after start until value stays within band of final (0 when it never leaves it)."""
    after = time >= start
    if np.count_nonzero(after) < 2:
        raise MeasureError(f"no data after {start:.4g} s")
    outside = np.flatnonzero(np.abs(value[after] - final) > band)
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    times = time[after]
    if last == len(times) - 1:
        raise MeasureError("the level has not settled by the end of the data")
    return float(times[last + 1] - start)


def mean_current(time, current, start, stop):
    inside = (time >= start) & (time <= stop)
    if stop <= start or np.count_nonzero(inside) < 2:
        raise MeasureError(f"no current samples between {start:.4g} and {stop:.4g} s")
    grid = np.linspace(start, stop, 20001)
    return float(np.trapezoid(np.interp(grid, time, current), grid) / (stop - start))


# NOISE

def band_rms(frequency, density, low, high):
    """RMS of a noise density (per root hertz) integrated from low to high, trapezoids on the sweep's points."""
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency is not increasing")
    if low < frequency[0] or high > frequency[-1] or high <= low:
        raise MeasureError(f"band {low:.4g}..{high:.4g} Hz lies outside the sweep {frequency[0]:.4g}..{frequency[-1]:.4g} Hz")
    inside = (frequency > low) & (frequency < high)
    grid = np.concatenate(([low], frequency[inside], [high]))
    power = np.interp(grid, frequency, density ** 2)
    return float(np.sqrt(np.trapezoid(power, grid)))


def noise_shares(text, blocks):
    """RMS output noise of each block from ngspice's integrated list ("onoise_total_DEVICE = V").

    A device's generators follow as DEVICE_GENERATOR lines, and a device is counted as the sum of its
    generators where it has any: the OSDI devices' own total lines do not hold their output noise. Every
    device must fall in exactly one block, and the blocks must add up to the total.
    """
    entries, total = [], None
    for line in text.splitlines():
        match = re.match(r"\s*onoise_total(?:_(?:[a-z]\.)?(\S.*?))?\s*=\s*(\S+)\s*$", line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasureError(f"unreadable noise line {line.strip()!r}") from None
        if match.group(1) is None:
            total = value
        else:
            entries.append((match.group(1), value))
    if total is None or not entries:
        raise MeasureError("no integrated noise list")
    names = {name for name, _ in entries}
    device_power = {}
    generators = set()
    for name, value in entries:
        parents = [name[:cut] for cut in range(len(name)) if name[cut] == "_" and name[:cut] in names]
        if parents:
            generators.add(parents[-1])
            device_power[parents[-1]] = device_power.get(parents[-1], 0.0) + value ** 2
    for name, value in entries:
        if name not in generators and not any(name[:cut] in names for cut in range(len(name)) if name[cut] == "_"):
            device_power[name] = value ** 2
    power = dict.fromkeys(blocks, 0.0)
    for name, value in device_power.items():
        owners = [block for block, prefix in blocks.items() if name.startswith(prefix)]
        if len(owners) != 1:
            if value == 0.0:
                continue
            raise MeasureError(f"noise of {name} belongs to {len(owners)} blocks")
        power[owners[0]] += value
    if not math.isclose(math.sqrt(sum(power.values())), total, rel_tol=0.01):
        raise MeasureError(f"block shares add up to {math.sqrt(sum(power.values())):.4g} V, total {total:.4g} V")
    return {block: math.sqrt(value) for block, value in power.items()}


# TRIM

def trim_figures(resistance):
    """Span and steps over the centre value, and the end codes over the typical resistance."""
    resistance = np.asarray(resistance, dtype=float)
    if resistance.shape != (64,) or not np.all(np.isfinite(resistance)) or np.any(resistance <= 0):
        raise MeasureError("trim data must hold 64 positive resistances")
    centre = 0.5 * (resistance[0] + resistance[-1])
    steps = np.diff(resistance) / centre
    return {
        "span_pct": 100.0 * (resistance[-1] - resistance[0]) / centre,
        "max_step_pct": 100.0 * float(np.max(steps)),
        "min_step_pct": 100.0 * float(np.min(steps)),
        "code0_ratio": resistance[0] / TYPICAL_RTRIM,
        "code63_ratio": resistance[-1] / TYPICAL_RTRIM,
    }


# LOOPS

def phase_margin_deg(frequency, loop_gain, lowest=100.0):
    """Margin at the first fall of |T| through 1 above lowest; T is the return ratio (positive at low frequency)."""
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency is not increasing")
    keep = frequency >= lowest
    frequency, loop_gain = frequency[keep], loop_gain[keep]
    magnitude = np.abs(loop_gain)
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    phase -= 360.0 * np.round(phase[0] / 360.0)
    for index in range(len(frequency) - 1):
        if magnitude[index] >= 1.0 > magnitude[index + 1]:
            low, high = np.log10(magnitude[index]), np.log10(magnitude[index + 1])
            share = low / (low - high)
            crossing = phase[index] + share * (phase[index + 1] - phase[index])
            return 180.0 + crossing, 10 ** (np.log10(frequency[index]) + share * np.log10(frequency[index + 1] / frequency[index]))
    raise MeasureError("the loop gain never falls through 1")


def tian_loop_gain(v_drive, v_load, i_load):
    """Return ratio from a series probe between the driving node and the loop's load.

    v_drive and v_load are the two node voltages with 1 V injected in series (load minus drive),
    and i_load is the current into the load side with 1 A injected into the driving node.
    """
    v_drive, v_load, i_load = (np.asarray(x, dtype=complex) for x in (v_drive, v_load, i_load))
    if np.any(v_load == 0) or np.any(i_load == 0):
        raise MeasureError("probe quantity is zero")
    voltage_ratio = -v_drive / v_load
    current_ratio = (1.0 - i_load) / i_load
    return (voltage_ratio * current_ratio - 1.0) / (voltage_ratio + current_ratio + 2.0)


def rejection_db(ripple_out):
    magnitude = abs(complex(ripple_out))
    if not math.isfinite(magnitude) or magnitude <= 0:
        raise MeasureError("rail transfer is zero or not finite")
    return -20.0 * math.log10(magnitude)


def worst(values, pick):
    """The worst entry of a {label: figure} map, with pick = min or max."""
    if not values:
        raise MeasureError("nothing to pick from")
    label = pick(values, key=lambda key: values[key])
    return label, values[label]
