#!/usr/bin/env python3
"""Prints the figures of one bench from the data its deck left in the run folder."""

import os
import sys
from pathlib import Path

import numpy as np

import measure
from measure import column, read_table

CLOCK = measure.CLOCK_S


def figure(name, value):
    print(f"{name} = {value:.6g}")


def inl128(folder):
    table = read_table(folder / "inl128.dat")
    time = column(table, "time")
    figure("inl_mv", measure.inl_mv(time, column(table, "v(ramp_out)"), start=7e-6))
    figure("hg_inl_mv", measure.inl_mv(time, column(table, "v(ramp_hg)"), start=7e-6))


# First-ramp bench: the search without the check trial releases at 38 us, the one with it at 93.15 us
SINGLE_RELEASE_S = 38e-6
CHECK_RELEASE_S = 93.15e-6


def first(folder):
    """INL of the first 128 clocks after each search's release, sampled from the first clock as the columns
    take them."""
    table = read_table(folder / "first.dat")
    time = column(table, "time")
    out, hg_out = column(table, "v(ramp_out)"), column(table, "v(ramp_hg)")
    figure("single_inl_mv", measure.inl_mv(time, out, SINGLE_RELEASE_S + CLOCK))
    figure("inl_mv", measure.inl_mv(time, out, CHECK_RELEASE_S + CLOCK))
    figure("hg_inl_mv", measure.inl_mv(time, hg_out, CHECK_RELEASE_S + CLOCK))


# Start bench events: power-up at 1 us; ramp A released at 10 us and reset at 61.2 us; hgen falling at
# 63.5 us and rising at 65 us in that reset; code 0 from 68 us, ramp B from 70 us and the return to code 15 at 108.4 us.
POWER_UP_S = 1e-6
RELEASE_S = 10e-6
RAMP_END_S = 61.2e-6
HGEN_FALL_S = 63.5e-6
HGEN_RISE_S = 65e-6
CHECK_END_S = 108.4e-6
HELD_S = (8e-6, 10e-6)
SETTLE_S = 2e-6
CHECK_RESET_S = 4e-6      # reset after the check trial


def release_error(time, out, inside, release):
    """Error of a ramp's settled line at its release (less its buffer's delay) against the held level.

    The buffer lags a ramp by slope times its delay, so the delay comes from that lag.
    """
    held = measure.held_level(time, out, *HELD_S)
    lag_held = measure.held_level(time, inside - out, *HELD_S)
    lag_ramp = measure.held_level(time, inside - out, release + 10e-6, release + 12e-6)
    _, samples = measure.clock_samples(time, out, release + SETTLE_S, 128)
    slope = (samples[-1] - samples[0]) / (128 * CLOCK)
    delay = (lag_ramp - lag_held) / slope
    return measure.start_error_mv(time, out, release, delay, release + SETTLE_S, 128, held), delay


def reset_time_constant(time, difference, start, stop, high, low):
    """Time constant of the exponential decay of difference between start and stop, fitted on the samples
    after it has last been above high and before it first falls under low."""
    inside = (time > start) & (time < stop)
    time, magnitude = time[inside], np.abs(difference[inside])
    above = np.flatnonzero(magnitude > high)
    if len(above) == 0:
        raise measure.MeasureError(f"the difference never exceeds {high:.3g} after {start:.4g} s")
    below = np.flatnonzero(magnitude[above[-1]:] < low)
    if len(below) == 0:
        raise measure.MeasureError(f"the difference never falls under {low:.3g} before {stop:.4g} s")
    fit = slice(above[-1] + 1, above[-1] + below[0])
    if fit.stop - fit.start < 3:
        raise measure.MeasureError("fewer than three samples in the decay")
    slope, _ = np.polyfit(time[fit], np.log(magnitude[fit]), 1)
    if slope >= 0:
        raise measure.MeasureError("the difference does not decay")
    return -1.0 / slope


def start(folder):
    table = read_table(folder / "start.dat")
    time = column(table, "time")
    out, hg_out = column(table, "v(ramp_out)"), column(table, "v(ramp_hg)")
    vint, hg = column(table, "v(xdut.vint)"), column(table, "v(xdut.xper.hg)")

    def error_at(value, instant):
        return 1e3 * abs(measure.level_at(time, value, instant) - measure.held_level(time, value, *HELD_S))

    release, delay = release_error(time, out, vint, RELEASE_S)
    hg_release, hg_delay = release_error(time, hg_out, hg, RELEASE_S)

    # The OTA holds x lower by slope over its gain-bandwidth while it ramps, and the output drops with it.
    # What remains of the release error is the reset switch's pedestal.
    x = column(table, "v(xdut.x)")
    lag = 1e3 * (measure.held_level(time, x, *HELD_S) - measure.held_level(time, x, 20e-6, 22e-6))

    ramp_out = {
        "powerup_mv": error_at(out, POWER_UP_S + SETTLE_S),
        "after_ramp_mv": error_at(out, RAMP_END_S + SETTLE_S),
        "hgen_mv": error_at(out, HGEN_RISE_S + SETTLE_S),
        "check_mv": error_at(out, CHECK_END_S + SETTLE_S),
        "release_mv": release,
    }
    ramp_hg = {
        "hg_powerup_mv": error_at(hg_out, POWER_UP_S + SETTLE_S),
        "hg_after_ramp_mv": error_at(hg_out, RAMP_END_S + SETTLE_S),
        "hg_hgen_mv": error_at(hg_out, HGEN_RISE_S + SETTLE_S),
        "hg_check_mv": error_at(hg_out, CHECK_END_S + CHECK_RESET_S),
        "hg_release_mv": hg_release,
    }
    figure("powerdown_mv", 1e3 * measure.peak_level(time, out, 0.2e-6, POWER_UP_S))
    # Each output's highest level between power-up and the first release: the datasheet states the
    # excursion, which no row bounds
    figure("powerup_peak_v", measure.peak_level(time, out, POWER_UP_S, RELEASE_S))
    figure("hg_powerup_peak_v", measure.peak_level(time, hg_out, POWER_UP_S, RELEASE_S))
    # ramp_hg is pulled down both in power-down and while hgen alone is low
    figure("hg_powerdown_mv", 1e3 * max(measure.peak_level(time, hg_out, 0.2e-6, POWER_UP_S),
                                        measure.peak_level(time, hg_out, HGEN_FALL_S + 1e-6, HGEN_RISE_S)))
    for name, value in {**ramp_out, **ramp_hg}.items():
        figure(name, value)
    figure("buffer_delay_ns", delay * 1e9)
    figure("hg_buffer_delay_ns", hg_delay * 1e9)
    figure("loop_lag_mv", lag)
    # hg returns to the start wiper with the wiper's own recovery, so its settling is fitted against its
    # level at the end of the reset, past the undershoot
    hg_end = measure.level_at(time, hg, RAMP_END_S + SETTLE_S)
    figure("hg_reset_ns", 1e9 * reset_time_constant(time, hg - hg_end, RAMP_END_S, RAMP_END_S + SETTLE_S, 3e-3, 0.3e-3))
    figure("settle_mv", max(ramp_out.values()))
    figure("hg_settle_mv", max(ramp_hg.values()))


def startup(folder):
    table = read_table(folder / "startup.dat")
    time, out = column(table, "time"), column(table, "v(ramp_out)")

    # avdd ramps until 100 us with reset closed; a stuck bias leaves the output far from the start wiper
    final = measure.held_level(time, out, 108e-6, 110e-6)
    wiper = 0.320 + 8 * 0.008     # start code 8 in the deck
    figure("final_v", final)
    if abs(final - wiper) > 20e-3:
        raise measure.MeasureError(f"final level {final:.4f} V is not within 20 mV of the start wiper {wiper:.3f} V")
    figure("settle_us", 1e6 * measure.settle_time(time, out, 100e-6, final, 0.5e-3))


# Bias start bench: avdd ramps until 100 us, and the current is taken as settled over the last 4 us.
AVDD_RAMP_END_S = 100e-6
BIAS_FINAL_S = (116e-6, 120e-6)
BIAS_FLOOR_A = 1e-6       # a bias that never started carries nA
BIAS_BAND = 0.01


def biasstart(folder):
    table = read_table(folder / "biasstart.dat")
    time, current = column(table, "time"), column(table, "i(Vsense)")

    # Vsense measures the current from the OTA's mirror into ib_ota
    final = measure.held_level(time, current, *BIAS_FINAL_S)
    figure("final_ua", 1e6 * final)
    if final < BIAS_FLOOR_A:
        raise measure.MeasureError(f"final current {1e6 * final:.4g} uA is under {1e6 * BIAS_FLOOR_A:.3g} uA: "
                                   "the bias has not started")
    band = BIAS_BAND * final
    window = (time >= BIAS_FINAL_S[0]) & (time <= BIAS_FINAL_S[1])
    if np.max(np.abs(current[window] - final)) > band:
        raise measure.MeasureError(f"the current still moves by more than {1e6 * band:.3g} uA "
                                   f"between {1e6 * BIAS_FINAL_S[0]:.4g} and {1e6 * BIAS_FINAL_S[1]:.4g} us")
    figure("settle_us", 1e6 * measure.settle_time(time, current, AVDD_RAMP_END_S, final, band))


def supply(folder):
    table = read_table(folder / "supply.dat")
    time, current = column(table, "time"), column(table, "idd")
    figure("powerdown_ua", 1e6 * measure.mean_current(time, current, 1e-6, 5e-6))
    figure("idd_ma", 1e3 * measure.mean_current(time, current, 10e-6, 70e-6))
    figure("idd_hg_off_ma", 1e3 * measure.mean_current(time, current, 70e-6, 130e-6))


# Blocks of the macro by instance path, for the output noise's shares
NOISE_BLOCKS = {"core": "xdut.xint.xcore.", "refdac": "xdut.xper.xdac.", "bias": "xdut.xper.xbias.",
                "buffer": "xdut.xper.xbuf.", "buffer_hg": "xdut.xper.xbufhg.", "hgdiv": "xdut.xper.xdiv.",
                "comparator": "xdut.xper.xcmp.", "lshift": "xdut.xper.xls", "bench": "r"}


def noise(folder):
    """Noise of both ramps in the band that shows as horizontal lines, and each block's share of ramp_out's."""
    for prefix, name in (("out", "noise.dat"), ("hg", "noise_hg.dat")):
        table = read_table(folder / name)
        figure(f"{prefix}_band_uvrms", 1e6 * measure.band_rms(column(table, "frequency"),
                                                              column(table, "noise1.onoise_spectrum"), 10e3, 100e3))
    path = folder / "contributions.dat"
    if not path.is_file():
        raise measure.MeasureError(f"{path}: missing")
    for block, value in measure.noise_shares(path.read_text(), NOISE_BLOCKS).items():
        figure(f"share_{block}_uvrms", 1e6 * value)


def trim_resistance(folder):
    """Rtrim at codes 0 to 63 from the deck's excess over the nominal unit count."""
    table = read_table(folder / "trim.dat")
    codes = column(table, "code")
    if not np.array_equal(codes, np.arange(64)):
        raise measure.MeasureError("trim data does not hold codes 0 to 63 in order")
    return column(table, "excess") + (94 + codes) * 10.88e3


def trim(folder):
    resistance = trim_resistance(folder)
    for name, value in measure.trim_figures(resistance).items():
        figure(name, value)


def psrr(folder):
    table = read_table(folder / "psrr.dat")
    codes = column(table, "code")
    if not np.array_equal(codes, np.arange(64)):
        raise measure.MeasureError("psrr data does not hold codes 0 to 63 in order")
    for prefix, name in (("", "ripple"), ("hg_", "ripple_hg")):
        rejection = {int(code): measure.rejection_db(ripple) for code, ripple in zip(codes, column(table, name))}
        for code in (0, 11, 32, 63):
            figure(f"{prefix}psrr_code{code}_db", rejection[code])
        code, value = measure.worst(rejection, min)
        figure(f"{prefix}worst_code", code)
        figure(f"{prefix}psrr_db", value)


def loop_figures(folder, name):
    """Phase margin, crossover and low-frequency gain of the loop whose two probe runs are NAME_voltage.dat
    and NAME_current.dat."""
    voltage = read_table(folder / f"{name}_voltage.dat")
    current = read_table(folder / f"{name}_current.dat")
    frequency = column(voltage, "frequency")
    if len(frequency) != len(column(current, "frequency")) or not np.allclose(frequency, column(current, "frequency")):
        raise measure.MeasureError(f"{name}: the two probe runs have different frequencies")
    drive = column(voltage, "drive_re") + 1j * column(voltage, "drive_im")
    load = column(voltage, "load_re") + 1j * column(voltage, "load_im")
    into_load = column(current, "current_re") + 1j * column(current, "current_im")
    gain = measure.tian_loop_gain(drive, load, into_load)
    # A return ratio below zero at the lowest frequency is positive feedback, whose margin means nothing.
    if gain[0].real <= 0:
        raise measure.MeasureError(f"{name}: the loop is not negative feedback at {frequency[0]:.4g} Hz")
    margin, crossing = measure.phase_margin_deg(frequency, gain)
    return {"pm_deg": margin, "ugf_mhz": crossing / 1e6, "gain_100hz_db": 20 * np.log10(abs(gain[0]))}


def loop(folder, name):
    for key, value in loop_figures(folder, name).items():
        figure(f"{name}_{key}", value)


# Window bench: the selector holds the 1024 mV top until 2 us, the 512 mV tap until 4 us and the 384 mV tap after.
WINDOW_HOLDS_S = {"top": (1.4e-6, 1.9e-6), "low": (3.4e-6, 3.9e-6), "hg": (5.4e-6, 5.9e-6)}
WINDOW_SETTLED_V = 20e-6


def refdacwindow(folder):
    table = read_table(folder / "refdacwindow.dat")
    time, vwin = column(table, "time"), column(table, "v(vwin)")
    levels = {}
    for name, (start, stop) in WINDOW_HOLDS_S.items():
        # a selector input that is still settling would shift the window, so every hold must be flat
        drift = abs(measure.level_at(time, vwin, stop) - measure.level_at(time, vwin, start))
        if drift > WINDOW_SETTLED_V:
            raise measure.MeasureError(f"vwin moves {1e6 * drift:.1f} uV while it holds the {name} tap")
        levels[name] = measure.held_level(time, vwin, start, stop)
    figure("top_mv", 1e3 * levels["top"])
    figure("low_mv", 1e3 * levels["low"])
    figure("hg_mv", 1e3 * levels["hg"])
    figure("window_mv", 1e3 * (levels["top"] - levels["low"]))
    figure("hg_window_mv", 1e3 * (levels["low"] - levels["hg"]))


def stability(folder):
    loop(folder, "ota")
    loop(folder, "buffer")
    loop(folder, "buffer_hg")


# Each edge of in and the edge that it must give on each output
LSHIFT_EDGES = {"rise_out": (1, "v(out)", 1), "rise_outb": (1, "v(outb)", -1),
                "fall_out": (-1, "v(out)", -1), "fall_outb": (-1, "v(outb)", 1)}


def lshift_delays(table):
    """Delay of each output edge from in at half dvdd to the output at half avdd, keyed as LSHIFT_EDGES."""
    time = column(table, "time")
    inputs = measure.crossings(time, column(table, "v(in)"), float(np.mean(column(table, "v(dvdd)"))) / 2)
    high = float(np.mean(column(table, "v(avdd)"))) / 2
    delays = {}
    for name, (edge, output, direction) in LSHIFT_EDGES.items():
        word = "rising" if edge > 0 else "falling"
        starts = [instant for instant, sign in inputs if sign == edge]
        if not starts:
            raise measure.MeasureError(f"in has no {word} edge")
        found = [(instant, sign) for instant, sign in measure.crossings(time, column(table, output), high)
                 if instant > starts[0]]
        if not found or found[0][1] != direction:
            raise measure.MeasureError(f"{output} does not follow the {word} edge of in")
        delays[name] = found[0][0] - starts[0]
    return delays


def lshift_delay(folder):
    delays = lshift_delays(read_table(folder / "lshift_delay.dat"))
    for name, value in delays.items():
        figure(f"{name}_ns", 1e9 * value)
    _, worst = measure.worst(delays, max)
    figure("delay_ns", 1e9 * worst)


def buffer_pm(folder):
    """The extracted buffer's own loop, alone with its column load."""
    for key, value in loop_figures(folder, "buffer").items():
        figure(key, value)


# Divider bench: vint ramps from 3 us, and both slopes are fitted from 5 us over 960 clocks
DIVIDER_FIT_S = 5e-6
DIVIDER_FIT_CLOCKS = 960
DIVIDER_GAIN = 0.25


def hgdivratio(folder):
    table = read_table(folder / "hgdiv_ratio.dat")
    gain = measure.divider_gain(column(table, "time"), column(table, "v(vint)"), column(table, "v(hg)"),
                                DIVIDER_FIT_S, DIVIDER_FIT_CLOCKS)
    figure("g", gain)
    figure("g_error_pct", 100 * (gain / DIVIDER_GAIN - 1))


# Comparator shift bench: the reference steps from 512 mV to 1024 mV at 9 us, between the two ramps
REFERENCE_STEP_S = 9e-6


def trip_levels(time, ramp, reference, output, threshold, split):
    """The ramp less the reference where the output first rises, before split and after it."""
    rising = [instant for instant, direction in measure.crossings(time, output, threshold) if direction > 0]
    levels = []
    for name, inside in (("before", lambda t: t < split), ("after", lambda t: t >= split)):
        found = [instant for instant in rising if inside(instant)]
        if len(found) != 1:
            raise measure.MeasureError(f"{len(found)} rising edges of the output {name} {split:.4g} s, expected one")
        levels.append(measure.level_at(time, ramp, found[0]) - measure.level_at(time, reference, found[0]))
    return levels


def cmpshift(folder):
    table = read_table(folder / "cmpshift.dat")
    time = column(table, "time")
    threshold = 0.5 * measure.held_level(time, column(table, "v(dvdd)"), time[0], time[-1])
    low, high = trip_levels(time, column(table, "v(ramp)"), column(table, "v(inn)"), column(table, "v(out)"),
                            threshold, REFERENCE_STEP_S)
    figure("trip_low_mv", 1e3 * low)
    figure("trip_high_mv", 1e3 * high)
    figure("shift_mv", 1e3 * (high - low))


BENCHES = {"noise": noise, "inl128": inl128, "first": first, "start": start, "startup": startup, "supply": supply, "trim": trim, "coretrim": trim, "psrr": psrr,
           "stability": stability, "lshiftdelay": lshift_delay, "bufferpm": buffer_pm, "hgdivratio": hgdivratio,
           "refdacwindow": refdacwindow, "biasstart": biasstart, "cmpshift": cmpshift}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        sys.exit(f"usage: post.py {{{'|'.join(BENCHES)}}}")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        BENCHES[argv[1]](folder)
    except measure.MeasureError as error:
        sys.exit(f"post {argv[1]}: {error}")


if __name__ == "__main__":
    main(sys.argv)
