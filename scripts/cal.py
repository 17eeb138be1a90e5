#!/usr/bin/env python3
"""Model parameters from block simulations, the search on the model with the RTL, and the macro at the chosen code."""

import re
import subprocess
import sys

import numpy as np

import cosim
import measure

START_CODE = 15          # the highest start code, so the full ramp reaches the top of the output range
LEVEL_CENTRE = 0.9       # level at which the model's current per code is given
LEVEL_RANGE = (0.35, 1.5)
BLOCKS_RELEASE_S = 2e-6  # reset release in the blocks deck's ramp
START_STEP_S = 1e-6      # each start code's time in the start deck, from code 0 at time 0
START_READ = (0.8, 0.98) # part of each start code's time over which its levels are read
RAMP_CODE = 24           # code of the blocks deck's level sweep and ramp
RAMP_RELEASE_S = 3e-6    # reset release in the 1024-clock ramp deck
SETTLE_S = 2e-6          # every ramp is read from 2 us after its release
FULL_CLOCKS = 1024
FIT_CLOCKS = 128

# Comparator deck: the input passes each window tap once in each segment
FAST_RATE = 20e3         # V/s
SLOW_RATE = 10e3
SEGMENTS = {
    "up_low": (3e-6, 8.5e-6, 1),
    "down_low": (8.5e-6, 14e-6, -1),
    "slow_low": (14e-6, 24e-6, 1),
    "up_high": (26e-6, 31.5e-6, 1),
}
TAP_TIMES = {"window_low": 2.9e-6, "window_high": 25.9e-6, "window_hg": 32.9e-6}
HG_RATIO = 4             # ramp_out's slope over ramp_hg's

FIGURE = re.compile(r"^(\w+) = (\S+)$")
SEARCH_FIGURES = ("code", "count", "done", "fail", "count_hg", "fail_hg", "search_us", "release_s", "outside_table")


# BLOCK DATA

def sweep(folder, name, points):
    table = measure.read_table(folder / name)
    index = measure.column(table, "v-sweep")
    if not np.allclose(index, np.arange(points)):
        raise measure.MeasureError(f"{name} does not hold codes 0 to {points - 1} in order")
    return table


def start_levels(table):
    """vs and vint at each of the 16 start codes, each read near the end of its time in the start deck."""
    time = measure.column(table, "time")
    if time[-1] < (15 + START_READ[1]) * START_STEP_S:
        raise measure.MeasureError(f"start.dat ends at {time[-1]:.4g} s, before code 15 is read")
    levels = []
    for name in ("v(xdut.vs)", "v(xdut.vint)"):
        value = measure.column(table, name)
        levels.append(np.array([measure.held_level(time, value, (code + START_READ[0]) * START_STEP_S,
                                                   (code + START_READ[1]) * START_STEP_S)
                                for code in range(16)]))
    return levels


def level_terms(level, current):
    """a and b of I(v) = I0 (1 + a (v - 0.9) + b (v - 0.9)^2), fitted over the level range."""
    level, current = np.asarray(level, dtype=float), np.asarray(current, dtype=float)
    inside = (level >= LEVEL_RANGE[0]) & (level <= LEVEL_RANGE[1])
    if np.count_nonzero(inside) < 4:
        raise measure.MeasureError("fewer than four held levels between 0.35 and 1.5 V")
    quadratic, linear, constant = np.polyfit(level[inside] - LEVEL_CENTRE, current[inside], 2)
    if constant <= 0:
        raise measure.MeasureError("held current is not positive")
    return linear / constant, quadratic / constant


def level_factor(level, a, b):
    return 1.0 + a * (level - LEVEL_CENTRE) + b * (level - LEVEL_CENTRE) ** 2


def comparator_parameters(time, ramp_out, output, threshold):
    """Offsets at both taps, hysteresis and delay, from the trip levels of the comparator deck."""
    trips = {}
    found = measure.crossings(time, output, threshold)
    for name, (start, stop, direction) in SEGMENTS.items():
        inside = [instant for instant, sense in found if start <= instant <= stop and sense == direction]
        if len(inside) != 1:
            raise measure.MeasureError(f"comparator: {len(inside)} trips in segment {name}, expected one")
        trips[name] = float(np.interp(inside[0], time, ramp_out))
    delay = (trips["up_low"] - trips["slow_low"]) / (FAST_RATE - SLOW_RATE)
    if not 0 <= delay < 1e-6:
        raise measure.MeasureError(f"comparator delay {delay:.3g} s out of range")
    return trips, delay


def block_data(folder):
    """The model's parameters, all from the transistor runs in folder."""
    currents = sweep(folder, "current.dat", 64)
    current = measure.column(currents, "i(Vhold)")
    if not np.all((current > 100e-9) & (current < 400e-9)):
        raise measure.MeasureError(f"Rtrim current out of range: {current.min():.3g} to {current.max():.3g} A")
    reset_level = measure.column(currents, "v(xdut.vint)")

    held = measure.read_table(folder / "level.dat")
    held_level = measure.column(held, "v(xdut.vint)")
    a, b = level_terms(held_level, measure.column(held, "i(Vhold)"))
    buffer_error = measure.column(held, "v(ramp_out)") - held_level
    held_hg = measure.column(held, "v(xdut.xper.hg)")
    buffer_hg_error = measure.column(held, "v(ramp_hg)") - held_hg
    if np.any(np.diff(held_level) <= 0) or np.any(np.diff(held_hg) <= 0):
        raise measure.MeasureError("held levels are not increasing")

    start_level, start_vint = start_levels(measure.read_table(folder / "start.dat"))
    ota_offset = start_vint[START_CODE] - start_level[START_CODE]

    # current per code at the centre level
    current = current / level_factor(reset_level, a, b)

    # Cint from vint's ramp, and the divider's gain g from hg's ramp over the same 128 clocks
    ramp = measure.read_table(folder / "ramp.dat")
    ramp_time = measure.column(ramp, "time")
    instants, samples = measure.clock_samples(ramp_time, measure.column(ramp, "v(xdut.vint)"),
                                              BLOCKS_RELEASE_S + SETTLE_S, FIT_CLOCKS)
    slope, _ = measure.fit_line(instants, samples)
    capacitance = current[RAMP_CODE] * float(np.mean(level_factor(samples, a, b))) / slope
    if not 5e-12 < capacitance < 15e-12:
        raise measure.MeasureError(f"integrating capacitance out of range: {capacitance:.3g} F")
    gain_hg = measure.divider_gain(ramp_time, measure.column(ramp, "v(xdut.vint)"),
                                   measure.column(ramp, "v(xdut.xper.hg)"), BLOCKS_RELEASE_S + SETTLE_S, FIT_CLOCKS)
    if not 0.2 < gain_hg < 0.3:
        raise measure.MeasureError(f"divider gain out of range: {gain_hg:.4g}")

    comparator = measure.read_table(folder / "comparator.dat")
    time = measure.column(comparator, "time")
    tap = {name: measure.level_at(time, measure.column(comparator, "v(xper.vwin)"), instant)
           for name, instant in TAP_TIMES.items()}
    threshold = 0.5 * measure.column(comparator, "v(dvdd)")[0]
    trips, delay = comparator_parameters(time, measure.column(comparator, "v(ramp_out)"),
                                         measure.column(comparator, "v(cmp)"), threshold)
    rising = trips["up_low"] - tap["window_low"] - FAST_RATE * delay
    falling = trips["down_low"] - tap["window_low"] + FAST_RATE * delay
    hysteresis = rising - falling
    if hysteresis < 0:
        raise measure.MeasureError(f"comparator hysteresis is negative ({hysteresis:.3g} V)")

    return {
        "current": current,
        "start": start_level,
        "buffer": (held_level, buffer_error),
        "buffer_hg": (held_hg, buffer_hg_error),
        "capacitance": capacitance,
        "gain_hg": gain_hg,
        "window_hg": tap["window_hg"],
        "level_a": a,
        "level_b": b,
        "ota_offset": ota_offset,
        "window_low": tap["window_low"],
        "window_high": tap["window_high"],
        "offset_low": 0.5 * (rising + falling),
        "offset_high": trips["up_high"] - tap["window_high"] - FAST_RATE * delay - 0.5 * hysteresis,
        "hysteresis": hysteresis,
        "delay": delay,
    }


def write_blocks(path, data):
    lines = [f"current {code} {value:.9e}" for code, value in enumerate(data["current"])]
    lines += [f"start {code} {value:.9e}" for code, value in enumerate(data["start"])]
    lines += [f"buffer {level:.9e} {error:.9e}" for level, error in zip(*data["buffer"])]
    lines += [f"buffer_hg {level:.9e} {error:.9e}" for level, error in zip(*data["buffer_hg"])]
    lines += [f"{key} {data[key]:.9e}" for key in ("capacitance", "level_a", "level_b", "ota_offset", "window_low",
                                                   "window_high", "offset_low", "offset_high", "hysteresis", "delay",
                                                   "gain_hg", "window_hg")]
    path.write_text("\n".join(lines) + "\n")


# SEARCH ON THE MODEL

def parse_search(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in SEARCH_FIGURES:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise measure.MeasureError(f"search: unreadable line {line!r}") from None
    missing = [name for name in SEARCH_FIGURES if name not in figures]
    if missing:
        raise measure.MeasureError(f"search printed no {', '.join(missing)}")
    if not figures["done"] or not 0 <= figures["code"] <= 63 or figures["code"] != int(figures["code"]):
        raise measure.MeasureError(f"search ended without a code: {figures}")
    if figures["outside_table"]:
        raise measure.MeasureError("the model's ramp left the buffer's sweep")
    return figures


def run_search(folder):
    image = folder / "cal_search.vvp"
    sources = [str(path) for path in cosim.RTL_FILES] + [str(cosim.ROOT / "model" / "skiramp_model.sv"),
                                                         str(cosim.ROOT / "benches" / "cal_search.sv")]
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + sources, capture_output=True, text=True)
    if build.returncode != 0:
        raise cosim.SimulationError(f"iverilog failed: {build.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", str(image), "+blocks=blocks.dat", "+ramp=model_ramp.dat",
                          f"+start_code={START_CODE}"], cwd=folder, capture_output=True, text=True)
    (folder / "search.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "FATAL" in run.stdout + run.stderr:
        raise cosim.SimulationError(f"the search on the model failed (see {folder / 'search.log'})")
    return parse_search(run.stdout)


# RAMPS

def ramp_figures(table, release, name="ramp_out", target=measure.TARGET_SLOPE):
    """Slope error over 128 clocks and best-fit INL over 1024 clocks, both from 2 us after release."""
    time, value = measure.column(table, "time"), measure.column(table, name)
    slope, _ = measure.fit_line(*measure.clock_samples(time, value, release + SETTLE_S, FIT_CLOCKS))
    return {
        "slope_err_pct": 100.0 * (slope / target - 1.0),
        "slope": slope,
        "inl_mv": measure.inl_mv(time, value, release + SETTLE_S, FULL_CLOCKS),
    }


def main():
    folder = cosim.run_folder()
    try:
        cosim.write_setup(folder)
        # the three block runs are independent, so they run side by side
        cpu = cosim.run_ngspice_decks(folder, ["cal_blocks.sp", "cal_start.sp", "cal_comparator.sp"])
        data = block_data(folder)
        write_blocks(folder / "blocks.dat", data)

        search = run_search(folder)
        code = int(search["code"])
        (folder / "code.inc").write_text(f".param start_code={START_CODE} trim_code={code}\n")
        cpu += cosim.run_ngspice_deck(folder, "cal_ramp.sp")[0]

        model_ramp = measure.read_table(folder / "model_ramp.dat")
        model = ramp_figures(model_ramp, search["release_s"])
        model_hg = ramp_figures(model_ramp, search["release_s"], "ramp_hg", measure.TARGET_SLOPE / HG_RATIO)
        ramp = measure.read_table(folder / "ramp1024.dat")
        transistors = ramp_figures(ramp, RAMP_RELEASE_S, "v(ramp_out)")
        transistors_hg = ramp_figures(ramp, RAMP_RELEASE_S, "v(ramp_hg)", measure.TARGET_SLOPE / HG_RATIO)
    except (cosim.SimulationError, measure.MeasureError) as error:
        sys.exit(f"cal: {error}")
    cosim.print_figures({
        "code": code,
        "search_count": search["count"],
        "search_fail": search["fail"],
        "search_us": search["search_us"],
        "model_slope_err_pct": model["slope_err_pct"],
        "model_inl_mv": model["inl_mv"],
        "model_diff_pct": 100 * (model["slope"] / transistors["slope"] - 1),
        "tr_slope_err_pct": transistors["slope_err_pct"],
        "tr_inl_mv": transistors["inl_mv"],
        "search_count_hg": search["count_hg"],
        "search_fail_hg": search["fail_hg"],
        "hg_gain_ratio_pct": 100 * (transistors["slope"] / transistors_hg["slope"] / HG_RATIO - 1),
        "hg_model_slope_err_pct": model_hg["slope_err_pct"],
        "hg_model_inl_mv": model_hg["inl_mv"],
        "hg_model_diff_pct": 100 * (model_hg["slope"] / transistors_hg["slope"] - 1),
        "hg_tr_slope_err_pct": transistors_hg["slope_err_pct"],
        "hg_tr_inl_mv": transistors_hg["inl_mv"],
        "gain_hg": data["gain_hg"],
        "capacitance_pf": 1e12 * data["capacitance"],
        "level_a": data["level_a"],
        "level_b": data["level_b"],
        "window_mv": 1e3 * (data["window_high"] - data["window_low"]),
        "offset_low_mv": 1e3 * data["offset_low"],
        "offset_high_mv": 1e3 * data["offset_high"],
        "hysteresis_mv": 1e3 * data["hysteresis"],
        "delay_ns": 1e9 * data["delay"],
        "cpu_s": cpu,
    })


if __name__ == "__main__":
    main()
