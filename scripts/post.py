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
    figure("inl_mv", measure.inl_mv(column(table, "time"), column(table, "v(ramp_out)"), start=7e-6))


def start(folder):
    table = read_table(folder / "start.dat")
    time, out, vint = column(table, "time"), column(table, "v(ramp_out)"), column(table, "v(xdut.vint)")

    # power-down until 1 us, ramp released at 10 us, reset again at 61.2 us
    powerdown = measure.peak_level(time, out, 0.2e-6, 1e-6)
    powerup = measure.settle_error_mv(time, out, 3e-6, 8e-6, 10e-6)
    after_ramp = measure.settle_error_mv(time, out, 63.2e-6, 70e-6, 72e-6)

    # The buffer lags a ramp by slope times its delay, so the delay comes from that lag.
    held = measure.held_level(time, out, 8e-6, 10e-6)
    lag_held = measure.held_level(time, vint - out, 8e-6, 10e-6)
    lag_ramp = measure.held_level(time, vint - out, 20e-6, 22e-6)
    _, samples = measure.clock_samples(time, out, 12e-6, 128)
    slope = (samples[-1] - samples[0]) / (128 * CLOCK)
    delay = (lag_ramp - lag_held) / slope
    release = measure.start_error_mv(time, out, 10e-6, delay, 12e-6, 128, held)

    # The OTA holds x lower by slope over its gain-bandwidth while it ramps, and the output drops with it.
    # What remains of the release error is the reset switch's pedestal.
    x = column(table, "v(xdut.x)")
    lag = 1e3 * (measure.held_level(time, x, 8e-6, 10e-6) - measure.held_level(time, x, 20e-6, 22e-6))

    figure("powerdown_mv", 1e3 * powerdown)
    figure("powerup_mv", powerup)
    figure("after_ramp_mv", after_ramp)
    figure("release_mv", release)
    figure("buffer_delay_ns", delay * 1e9)
    figure("loop_lag_mv", lag)
    figure("settle_mv", max(powerup, after_ramp, release))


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


def supply(folder):
    table = read_table(folder / "supply.dat")
    time, current = column(table, "time"), column(table, "idd")
    figure("powerdown_ua", 1e6 * measure.mean_current(time, current, 1e-6, 5e-6))
    figure("idd_ma", 1e3 * measure.mean_current(time, current, 10e-6, 70e-6))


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
    rejection = {int(code): measure.rejection_db(ripple) for code, ripple in zip(codes, column(table, "ripple"))}
    for code in (0, 11, 32, 63):
        figure(f"psrr_code{code}_db", rejection[code])
    code, value = measure.worst(rejection, min)
    figure("worst_code", code)
    figure("psrr_db", value)


def loop(folder, name):
    voltage = read_table(folder / f"{name}_voltage.dat")
    current = read_table(folder / f"{name}_current.dat")
    frequency = column(voltage, "frequency")
    if not np.allclose(frequency, column(current, "frequency")):
        raise measure.MeasureError(f"{name}: the two probe runs have different frequencies")
    drive = column(voltage, "drive_re") + 1j * column(voltage, "drive_im")
    load = column(voltage, "load_re") + 1j * column(voltage, "load_im")
    into_load = column(current, "current_re") + 1j * column(current, "current_im")
    gain = measure.tian_loop_gain(drive, load, into_load)
    margin, crossing = measure.phase_margin_deg(frequency, gain)
    figure(f"{name}_pm_deg", margin)
    figure(f"{name}_ugf_mhz", crossing / 1e6)
    figure(f"{name}_gain_100hz_db", 20 * np.log10(abs(gain[0])))


def stability(folder):
    loop(folder, "ota")
    loop(folder, "buffer")


BENCHES = {"inl128": inl128, "start": start, "startup": startup, "supply": supply, "trim": trim, "coretrim": trim, "psrr": psrr,
           "stability": stability}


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
