#!/usr/bin/env python3
"""Plots the datasheet figures from the bench data in the spec folder of a sign-off run."""

import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import FuncFormatter, LogLocator, MultipleLocator, NullFormatter  # noqa: E402
import numpy as np  # noqa: E402

import cal  # noqa: E402
import cosim  # noqa: E402
import measure  # noqa: E402
import post  # noqa: E402
from measure import MeasureError  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
LOOPS = {"ota": "integrator OTA", "buffer": "ramp_out buffer", "buffer_hg": "ramp_hg buffer"}
RAMPS = {"ramp_out": "", "ramp_hg": "_hg"}  # suffix of each ramp's files and keys
NOISE_BAND = (10e3, 100e3)                  # Hz, the noise that shows as horizontal lines
CONFIG = cosim.ROOT / "signoff" / "skiramp.toml"

TRANSISTORS = "Transistor simulation, schematic blocks with the extracted integrator core"
SIZE = (6, 3.5)
DPI = 100


# DATA FILES

def bench_folder(run, bench, corner):
    folder = Path(run) / bench / corner
    if not folder.is_dir():
        raise MeasureError(f"{folder}: missing")
    return folder


def read_columns(path, *names):
    table = measure.read_table(path)
    try:
        return [measure.column(table, name) for name in names]
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


def read_trim(folder):
    """Codes, Rtrim at each code and the trim figures."""
    path = folder / "trim.dat"
    try:
        resistance = post.trim_resistance(folder)
        return np.arange(64), resistance, measure.trim_figures(resistance)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


def read_noise(path):
    """Output noise density in V/sqrt(Hz), and its RMS over the band and over the whole sweep."""
    frequency, density = read_columns(path, "frequency", "noise1.onoise_spectrum")
    if np.any(np.diff(frequency) <= 0) or np.any(frequency <= 0) or np.any(density <= 0):
        raise MeasureError(f"{path}: frequency not increasing or density not positive")
    try:
        band = measure.band_rms(frequency, density, *NOISE_BAND)
        whole = measure.band_rms(frequency, density, frequency[0], frequency[-1])
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
    return frequency, density, band, whole


def read_loop(folder, name):
    """Frequency and the three probe quantities of one loop from its two probe runs."""
    frequency, *voltage = read_columns(folder / f"{name}_voltage.dat", "frequency", "drive_re", "drive_im",
                                       "load_re", "load_im")
    current_frequency, *current = read_columns(folder / f"{name}_current.dat", "frequency", "current_re",
                                               "current_im")
    if len(frequency) != len(current_frequency) or not np.allclose(frequency, current_frequency):
        raise MeasureError(f"{folder}: the two {name} probe runs have different frequencies")
    drive = voltage[0] + 1j * voltage[1]
    load = voltage[2] + 1j * voltage[3]
    into_load = current[0] + 1j * current[1]
    return frequency, drive, load, into_load


def read_release(folder):
    path = folder / "search.log"
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    try:
        return cal.parse_search(path.read_text())["release_s"]
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


def read_ramp(path, name):
    return read_columns(path, "time", name)


def hertz(value):
    for scale, unit in ((1e9, "GHz"), (1e6, "MHz"), (1e3, "kHz")):
        if value >= scale:
            return f"{value / scale:g} {unit}"
    return f"{value:g} Hz"


def spec_limit(row, bound):
    rows = [spec for spec in tomllib.loads(CONFIG.read_text()).get("spec", []) if spec.get("name") == row]
    if len(rows) != 1 or bound not in rows[0]:
        raise MeasureError(f"{CONFIG}: no {bound} in spec row {row}")
    return float(rows[0][bound])


# CURVES

def ramp_deviation(time, value, release):
    """Clock numbers and the distance in mV of the clock samples from their best-fit line."""
    instants, samples = measure.clock_samples(time, value, release + cal.SETTLE_S, cal.FULL_CLOCKS)
    slope, offset = measure.fit_line(instants, samples)
    return np.arange(len(instants)), 1e3 * (samples - (slope * instants + offset))


def loop_curves(frequency, drive, load, into_load):
    """Magnitude of T in dB, its phase in degrees, the phase margin and the crossover frequency."""
    gain = measure.tian_loop_gain(drive, load, into_load)
    margin, crossing = measure.phase_margin_deg(frequency, gain)

    # Shift the unwrapped phase by whole turns so that it meets the margin at the crossover.
    phase = np.degrees(np.unwrap(np.angle(gain)))
    at_crossing = np.interp(np.log10(crossing), np.log10(frequency), phase)
    phase += 360.0 * np.round((margin - 180.0 - at_crossing) / 360.0)
    return 20 * np.log10(np.abs(gain)), phase, margin, crossing


# DATA OF EACH PLOT

def trim_data(run):
    limits = [spec_limit("trim_code0_low", "max"), spec_limit("trim_code63_high", "min")]
    return {corner: read_trim(bench_folder(run, "trim", corner)) for corner in CORNERS}, limits


def noise_data(run):
    data = {}
    for corner in CORNERS:
        folder = bench_folder(run, "noise", corner)
        for ramp, suffix in RAMPS.items():
            data[ramp, corner] = read_noise(folder / f"noise{suffix}.dat")
    return data


def loop_data(run):
    data = {}
    for corner in CORNERS:
        folder = bench_folder(run, "stability", corner)
        for name in LOOPS:
            frequency, *probes = read_loop(folder, name)
            try:
                data[name, corner] = (frequency, *loop_curves(frequency, *probes))
            except MeasureError as error:
                raise MeasureError(f"{folder}: {name}: {error}") from None
    return data


def model_data(run):
    folder = bench_folder(run, "cal", "tt")
    release = read_release(folder)
    data = {}
    for ramp, suffix in RAMPS.items():
        model = read_ramp(folder / "model_ramp.dat", ramp)
        transistors = read_ramp(folder / "ramp1024.dat", f"v({ramp})")
        try:
            data[f"model{suffix}"] = ramp_deviation(*model, release)
            data[f"transistors{suffix}"] = ramp_deviation(*transistors, cal.RAMP_RELEASE_S)
        except MeasureError as error:
            raise MeasureError(f"{folder}: {ramp}: {error}") from None
    return data


# PLOTS

def new_figure(rows=1, columns=1, **options):
    figure, axes = plt.subplots(rows, columns, figsize=SIZE, dpi=DPI, **options)
    return figure, axes


def finish(figure, title, source, path):
    figure.suptitle(f"{title}\n{source}", fontsize=8.5)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_trim(data, path):
    curves, limits = data
    figure, axes = new_figure()
    for corner, (codes, resistance, figures) in curves.items():
        axes.plot(codes, resistance / measure.TYPICAL_RTRIM, ".-", ms=2.5, lw=0.8, color=COLOURS[corner],
                  label=f"{corner}: code 0 at {figures['code0_ratio']:.3f}, code 63 at {figures['code63_ratio']:.3f}")
    for index, limit in enumerate(limits):
        axes.axhline(limit, color="0.5", lw=0.7, ls="--",
                     label=f"limits {' and '.join(f'{value:g}' for value in limits)}" if index == 0 else None)
    axes.set_xlim(0, 63)
    axes.set_xlabel("trim code")
    axes.set_ylabel(f"Rtrim / {measure.TYPICAL_RTRIM / 1e6:.3g} MΩ")
    axes.grid(True, lw=0.3)
    axes.legend(fontsize=7, loc="upper left")
    finish(figure, "Trim resistance against code", TRANSISTORS, path)


def plot_noise(data, path):
    figure, axes = new_figure(1, len(RAMPS), sharey=True)
    start = min(curve[0][0] for curve in data.values())
    stop = max(curve[0][-1] for curve in data.values())
    band = f"{hertz(NOISE_BAND[0])}–{hertz(NOISE_BAND[1])}"
    for panel, ramp in zip(axes, RAMPS):
        panel.axvspan(*NOISE_BAND, color="0.93", lw=0)
        for corner in CORNERS:
            frequency, density, in_band, whole = data[ramp, corner]
            panel.loglog(frequency, 1e9 * density, lw=0.9, color=COLOURS[corner],
                         label=f"{corner}: {1e6 * in_band:.1f}, {1e6 * whole:.1f}")
        panel.set_xlim(start, stop)
        panel.set_title(ramp, fontsize=8)
        panel.set_xlabel("frequency (Hz)", fontsize=8)
        panel.yaxis.set_major_locator(LogLocator(subs=(1, 2, 3, 5)))
        panel.yaxis.set_major_formatter(FuncFormatter(lambda value, _: f"{value:g}"))
        panel.yaxis.set_minor_formatter(NullFormatter())
        panel.tick_params(labelsize=7)
        panel.grid(True, which="both", lw=0.3)
        panel.legend(fontsize=6, title=f"µVrms over {band}, {hertz(start)}–{hertz(stop)}", title_fontsize=6)
    axes[0].set_ylabel("noise density (nV/√Hz)", fontsize=8)
    finish(figure, f"Output noise density at mid-scale, {band} shaded", TRANSISTORS, path)


def plot_loops(data, path):
    figure, axes = new_figure(2, len(LOOPS), sharex="col")
    for column, (name, label) in enumerate(LOOPS.items()):
        magnitude_axes, phase_axes = axes[0, column], axes[1, column]
        for corner in CORNERS:
            frequency, magnitude, phase, margin, crossing = data[name, corner]
            colour = COLOURS[corner]
            magnitude_axes.semilogx(frequency, magnitude, lw=0.8, color=colour,
                                    label=f"{corner}: {crossing / 1e6:.3g} MHz, {margin:.0f}°")
            phase_axes.semilogx(frequency, phase, lw=0.8, color=colour)
            magnitude_axes.plot(crossing, 0, "o", ms=3, color=colour)
            phase_axes.plot(crossing, margin - 180, "o", ms=3, color=colour)
            phase_axes.vlines(crossing, -180, margin - 180, color=colour, lw=0.6, ls=":")
        magnitude_axes.axhline(0, color="0.5", lw=0.6)
        phase_axes.axhline(-180, color="0.5", lw=0.6)
        magnitude_axes.set_title(label, fontsize=8)
        magnitude_axes.legend(fontsize=6, loc="lower left", title="crossover, margin", title_fontsize=6)
        phase_axes.set_xlabel("frequency (Hz)", fontsize=8)
        for panel in (magnitude_axes, phase_axes):
            panel.grid(True, which="major", lw=0.3)
            panel.tick_params(labelsize=7)
        phase_axes.yaxis.set_major_locator(MultipleLocator(90))
    axes[0, 0].set_ylabel("|T| (dB)", fontsize=8)
    axes[1, 0].set_ylabel("phase of T (°)", fontsize=8)
    finish(figure, "Loop gain T at mid-scale (Tian probe)", TRANSISTORS, path)


def plot_model(data, path):
    figure, axes = new_figure(1, len(RAMPS))
    styles = {"model": ("tab:red", "real-number model"), "transistors": ("black", "transistors")}
    for panel, (ramp, suffix) in zip(axes, RAMPS.items()):
        for name, (colour, label) in styles.items():
            clocks, deviation = data[name + suffix]
            panel.plot(clocks, deviation, lw=0.9, color=colour,
                       label=f"{label}, INL {np.max(np.abs(deviation)):.3g} mV")
        panel.axhline(0, color="0.5", lw=0.6)
        panel.set_xlim(0, len(data["model" + suffix][0]) - 1)
        panel.set_title(ramp, fontsize=8)
        panel.set_xlabel(f"clock number from {cal.SETTLE_S * 1e6:g} µs after release", fontsize=8)
        panel.tick_params(labelsize=7)
        panel.grid(True, lw=0.3)
        panel.legend(fontsize=6)
    axes[0].set_ylabel("deviation from best-fit line (mV)", fontsize=8)
    finish(figure, "Deviation of each ramp from its best-fit line at tt",
           "Real-number model against transistor simulation (cal bench, extracted integrator core)", path)


PLOTS = {
    "trim.png": (trim_data, plot_trim),
    "noise.png": (noise_data, plot_noise),
    "loops.png": (loop_data, plot_loops),
    "model.png": (model_data, plot_model),
}


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: plot_datasheet.py RUN_FOLDER OUT_FOLDER")
    run, out = Path(argv[1]), Path(argv[2])

    # Every plot's data is read before the first file is written, so a bad run leaves no plots behind.
    try:
        if not run.is_dir():
            raise MeasureError(f"{run}: missing")
        data = {name: read(run) for name, (read, _) in PLOTS.items()}
        out.mkdir(parents=True, exist_ok=True)
        for name, (_, plot) in PLOTS.items():
            plot(data[name], out / name)
    except MeasureError as error:
        sys.exit(f"plot_datasheet: {error}")


if __name__ == "__main__":
    main(sys.argv)
