import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import cal  # noqa: E402
import measure  # noqa: E402

# Known block data for the synthetic runs
CAPACITANCE = 10.3e-12
LEVEL_A = 2e-3
LEVEL_B = -6e-4
OTA_OFFSET = 0.4e-3
WINDOW = (0.5118, 1.0236)
OFFSET = (3.0e-3, 4.5e-3)
HYSTERESIS = 4.2e-3
DELAY = 90e-9
GAIN_HG = 0.25
WINDOW_HG = 0.3839

# The comparator deck's own stimulus, so that the test follows the deck
DECK = (Path(__file__).resolve().parents[1] / "benches" / "cal_comparator.sp").read_text()


def deck_pwl(source):
    text = re.search(rf"^{source} \w+ 0 pwl\(([^)]*)\)", DECK, re.M).group(1)
    fields = text.replace("{vdd_lv}", "1.2").split()
    values = np.array([float(field.rstrip("u")) * (1e-6 if field.endswith("u") else 1) for field in fields])
    return values[0::2], values[1::2]


def write(path, names, columns):
    rows = np.column_stack(columns)
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{x:.12g}" for x in row) for row in rows) + "\n")


def current_at(code, level):
    return 0.256 / ((94 + code) * 10.88e3) * cal.level_factor(level, LEVEL_A, LEVEL_B)


def window_taps(time):
    """The deck's tap at each instant (win selects the top, else winhg the 384 mV tap) and its offset."""
    high = np.interp(time, *deck_pwl("Vwin")) > 0.6
    low_hg = np.interp(time, *deck_pwl("Vwinhg")) > 0.6
    window = np.where(high, WINDOW[1], np.where(low_hg, WINDOW_HG, WINDOW[0]))
    return window, np.where(high, OFFSET[1], OFFSET[0])


def comparator_run(time, ramp_out, window, offset, hysteresis):
    """Output of a comparator with the known offsets, hysteresis and delay, on a 1.2 V supply."""
    state, output, pending = 0, np.zeros_like(time), []
    for index, instant in enumerate(time):
        reference = window[index] + offset[index]
        if not state and ramp_out[index] > reference + hysteresis / 2:
            state = 1
            pending.append((instant + DELAY, 1))
        elif state and ramp_out[index] < reference - hysteresis / 2:
            state = 0
            pending.append((instant + DELAY, 0))
        level = 0
        for at, value in pending:
            if at <= instant:
                level = value
        output[index] = 1.2 * level
    return output


def start_run(levels, tau=50e-9, step=1e-6):
    """vs through the start deck's codes, each held for step and settling with tau from the one before."""
    time = np.linspace(0, 16 * step, 16001)
    vs = np.full_like(time, levels[0])
    for code in range(1, 16):
        later = time > code * step
        vs[later] = levels[code] + (levels[code - 1] - levels[code]) * np.exp(-(time[later] - code * step) / tau)
    return time, vs


def make_data(folder, codes=np.arange(64), hysteresis_sign=1, gain_hg=GAIN_HG):
    reset = 0.44 + OTA_OFFSET
    write(folder / "current.dat", ["v-sweep", "i(Vhold)", "v(xdut.vint)"],
          [codes, current_at(np.arange(64), reset), np.full(64, reset)])
    time, vs = start_run(0.32 + 0.008 * np.arange(16))
    write(folder / "start.dat", ["time", "v(xdut.vs)", "v(xdut.vint)"], [time, vs, vs + OTA_OFFSET])
    level = np.linspace(0.30, 1.60, 131)
    hg = 0.25 + 0.45 * (level - 0.3)   # the deck's hold of hg
    write(folder / "level.dat",
          ["v-sweep", "i(Vhold)", "v(xdut.vint)", "v(ramp_out)", "v(xdut.xper.hg)", "v(ramp_hg)"],
          [level - 0.44, current_at(cal.RAMP_CODE, level), level, level + 1e-4 * (level - 0.9), hg,
           hg - 0.3e-3 + 2e-4 * (hg - 0.5)])

    # exact ramp of dv/dt = I(v)/C from the release, and hg = V0 + g (v - V0)
    time = np.linspace(0, 11e-6, 11001)
    ramp = np.full_like(time, reset)
    for index in range(1, len(time)):
        if time[index] > cal.BLOCKS_RELEASE_S:
            step = time[index] - max(time[index - 1], cal.BLOCKS_RELEASE_S)
            ramp[index] = ramp[index - 1] + step * current_at(cal.RAMP_CODE, ramp[index - 1]) / CAPACITANCE
    write(folder / "ramp.dat", ["time", "v(xdut.vint)", "v(xdut.xper.hg)"],
          [time, ramp, reset + gain_hg * (ramp - reset)])

    time = np.linspace(0, 33e-6, 66001)
    vin = np.interp(time, *deck_pwl("Vin"))
    window, offset = window_taps(time)
    output = comparator_run(time, vin, window, offset, hysteresis_sign * HYSTERESIS)
    write(folder / "comparator.dat", ["time", "v(ramp_out)", "v(cmp)", "v(xper.vwin)", "v(dvdd)"],
          [time, vin, output, window, np.full_like(time, 1.2)])


# START LEVELS

def test_start_levels_known_answer():
    levels = 0.32 + 0.008 * np.arange(16) + 1e-4 * np.sin(np.arange(16))
    time, vs = start_run(levels)
    table = {"time": time, "v(xdut.vs)": vs, "v(xdut.vint)": vs + 2e-3}
    start, vint = cal.start_levels(table)
    assert np.allclose(start, levels, rtol=0, atol=1e-9)
    assert np.allclose(vint - start, 2e-3, rtol=0, atol=1e-9)


def test_start_levels_follow_the_deck_timing():
    # codes stepped one step late are read one code behind, not matched to their own codes
    levels = 0.32 + 0.008 * np.arange(16)
    time, vs = start_run(levels)
    late = np.interp(time - 1e-6, time, vs)
    start, _ = cal.start_levels({"time": time, "v(xdut.vs)": late, "v(xdut.vint)": late})
    assert np.allclose(start[1:], levels[:-1], rtol=0, atol=1e-9)


def test_start_levels_refuse_a_short_run():
    levels = 0.32 + 0.008 * np.arange(16)
    time, vs = start_run(levels)
    short = time < 15.9e-6
    with pytest.raises(measure.MeasureError):
        cal.start_levels({"time": time[short], "v(xdut.vs)": vs[short], "v(xdut.vint)": vs[short]})


def test_start_levels_refuse_a_missing_column():
    time, vs = start_run(0.32 + 0.008 * np.arange(16))
    with pytest.raises(measure.MeasureError):
        cal.start_levels({"time": time, "v(xdut.vs)": vs})


# LEVEL TERMS

def test_level_terms_known_answer():
    level = np.linspace(0.3, 1.6, 27)
    current = 2e-7 * cal.level_factor(level, LEVEL_A, LEVEL_B)
    current[0] *= 3   # outside the range, so ignored
    a, b = cal.level_terms(level, current)
    assert a == pytest.approx(LEVEL_A, rel=1e-6)
    assert b == pytest.approx(LEVEL_B, rel=1e-6)


def test_level_terms_need_four_levels():
    with pytest.raises(measure.MeasureError):
        cal.level_terms([0.3, 0.5, 0.9, 1.6], [2e-7] * 4)


# BLOCK DATA

def test_block_data_known_answer(tmp_path):
    make_data(tmp_path)
    data = cal.block_data(tmp_path)
    assert data["capacitance"] == pytest.approx(CAPACITANCE, rel=2e-4)
    assert data["level_a"] == pytest.approx(LEVEL_A, rel=1e-4)
    assert data["level_b"] == pytest.approx(LEVEL_B, rel=1e-3)
    assert data["current"][0] == pytest.approx(current_at(0, cal.LEVEL_CENTRE), rel=1e-6)
    assert data["current"][63] == pytest.approx(current_at(63, cal.LEVEL_CENTRE), rel=1e-6)
    assert data["ota_offset"] == pytest.approx(OTA_OFFSET, abs=1e-9)
    assert data["window_low"] == pytest.approx(WINDOW[0])
    assert data["window_high"] == pytest.approx(WINDOW[1])
    # trips are resolved to the 0.5 ns grid of the synthetic run
    assert data["delay"] == pytest.approx(DELAY, abs=2e-9)
    assert data["hysteresis"] == pytest.approx(HYSTERESIS, abs=0.05e-3)
    assert data["offset_low"] == pytest.approx(OFFSET[0], abs=0.05e-3)
    assert data["offset_high"] == pytest.approx(OFFSET[1], abs=0.05e-3)
    level, error = data["buffer"]
    assert error[-1] == pytest.approx(0.7e-4) and error[0] == pytest.approx(-0.6e-4)
    assert data["gain_hg"] == pytest.approx(GAIN_HG, rel=1e-9)
    assert data["window_hg"] == pytest.approx(WINDOW_HG)
    level, error = data["buffer_hg"]
    assert level[0] == pytest.approx(0.25) and level[-1] == pytest.approx(0.835)
    assert error[0] == pytest.approx(-0.35e-3) and error[-1] == pytest.approx(-0.233e-3)


def drop_column(path, name):
    table = measure.read_table(path)
    del table[name]
    write(path, list(table), list(table.values()))


@pytest.mark.parametrize("gain_hg", [0.25, 0.2625])
def test_block_data_takes_the_divider_gain_from_the_slopes(tmp_path, gain_hg):
    make_data(tmp_path, gain_hg=gain_hg)
    assert cal.block_data(tmp_path)["gain_hg"] == pytest.approx(gain_hg, rel=1e-9)


def test_divider_gain_is_fitted_over_the_ramps_own_clocks(tmp_path):
    # hg is disturbed just before and just after the 128 clocks that start 2 us after release
    make_data(tmp_path)
    table = measure.read_table(tmp_path / "ramp.dat")
    time = table["time"]
    start = cal.BLOCKS_RELEASE_S + cal.SETTLE_S
    outside = (time < start - 50e-9) | (time > start + cal.FIT_CLOCKS * measure.CLOCK_S + 50e-9)
    table["v(xdut.xper.hg)"] = table["v(xdut.xper.hg)"] + np.where(outside, 5e-3 * time / time[-1], 0.0)
    write(tmp_path / "ramp.dat", list(table), list(table.values()))
    assert cal.block_data(tmp_path)["gain_hg"] == pytest.approx(GAIN_HG, rel=1e-9)


@pytest.mark.parametrize("gain_hg", [0.125, 0.5, -0.25])
def test_block_data_refuses_a_divider_gain_out_of_range(tmp_path, gain_hg):
    make_data(tmp_path, gain_hg=gain_hg)
    with pytest.raises(measure.MeasureError):
        cal.block_data(tmp_path)


@pytest.mark.parametrize("name, column", [("level.dat", "v(xdut.xper.hg)"), ("level.dat", "v(ramp_hg)"),
                                          ("ramp.dat", "v(xdut.xper.hg)")])
def test_block_data_refuses_a_missing_hg_column(tmp_path, name, column):
    make_data(tmp_path)
    drop_column(tmp_path / name, column)
    with pytest.raises(measure.MeasureError):
        cal.block_data(tmp_path)


def test_block_data_refuses_falling_hg_levels(tmp_path):
    make_data(tmp_path)
    table = measure.read_table(tmp_path / "level.dat")
    table["v(xdut.xper.hg)"][70] = table["v(xdut.xper.hg)"][68]
    write(tmp_path / "level.dat", list(table), list(table.values()))
    with pytest.raises(measure.MeasureError):
        cal.block_data(tmp_path)


def test_block_data_refuses_a_comparator_run_without_the_hg_tap(tmp_path):
    # ended at 31.5 us, before the 384 mV tap is read at 32.9 us
    make_data(tmp_path)
    table = measure.read_table(tmp_path / "comparator.dat")
    early = table["time"] <= 31.5e-6
    write(tmp_path / "comparator.dat", list(table), [column[early] for column in table.values()])
    with pytest.raises(measure.MeasureError):
        cal.block_data(tmp_path)


def test_write_blocks_keeps_both_buffers_and_the_divider(tmp_path):
    make_data(tmp_path)
    data = cal.block_data(tmp_path)
    cal.write_blocks(tmp_path / "blocks.dat", data)
    lines = [line.split() for line in (tmp_path / "blocks.dat").read_text().splitlines()]
    values = {fields[0]: float(fields[1]) for fields in lines if len(fields) == 2}
    assert values["gain_hg"] == pytest.approx(GAIN_HG, rel=1e-9)
    assert values["window_hg"] == pytest.approx(WINDOW_HG, rel=1e-9)
    for key in ("buffer", "buffer_hg"):
        points = np.array([[float(field) for field in fields[1:]] for fields in lines if fields[0] == key])
        assert points.shape == (131, 2)
        assert np.allclose(points.T, data[key], rtol=1e-9, atol=0)


def test_block_data_refuses_codes_out_of_order(tmp_path):
    make_data(tmp_path, codes=np.arange(64)[::-1])
    with pytest.raises(measure.MeasureError):
        cal.block_data(tmp_path)


@pytest.mark.parametrize("name", ["current.dat", "start.dat", "level.dat", "ramp.dat", "comparator.dat"])
def test_block_data_refuses_a_missing_file(tmp_path, name):
    make_data(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(measure.MeasureError):
        cal.block_data(tmp_path)


def test_block_data_refuses_a_garbled_file(tmp_path):
    make_data(tmp_path)
    text = (tmp_path / "level.dat").read_text().splitlines()
    text[5] = text[5].replace("e", "x", 1)
    (tmp_path / "level.dat").write_text("\n".join(text) + "\n")
    with pytest.raises(measure.MeasureError):
        cal.block_data(tmp_path)


def test_comparator_refuses_chatter(tmp_path):
    # negative hysteresis toggles the output on every sample inside the band
    make_data(tmp_path, hysteresis_sign=-1)
    with pytest.raises(measure.MeasureError):
        cal.block_data(tmp_path)


# SEARCH OUTPUT

SEARCH_LOG = """code = 23
count = 510
done = 1
fail = 0
count_hg = 514
fail_hg = 0
search_us = 282.100
release_s = 2.821000000e-04
outside_table = 0
"""


def test_parse_search_known_answer():
    figures = cal.parse_search("VCD info: nothing\n" + SEARCH_LOG)
    assert figures["code"] == 23 and figures["count"] == 510 and figures["release_s"] == pytest.approx(282.1e-6)
    assert figures["count_hg"] == 514 and figures["fail_hg"] == 0


@pytest.mark.parametrize("log", [
    SEARCH_LOG.replace("count = 510\n", ""),
    SEARCH_LOG.replace("510", "5x0"),
    SEARCH_LOG.replace("done = 1", "done = 0"),
    SEARCH_LOG.replace("code = 23", "code = 64"),
    SEARCH_LOG.replace("outside_table = 0", "outside_table = 3"),
    SEARCH_LOG.replace("count_hg = 514\n", ""),
    SEARCH_LOG.replace("514", "5x4"),
    SEARCH_LOG.replace("fail_hg = 0\n", ""),
    "",
])
def test_parse_search_refuses_broken_output(log):
    with pytest.raises(measure.MeasureError):
        cal.parse_search(log)


# RAMPS

def test_ramp_figures_known_answer():
    release = 3e-6
    time = np.linspace(0, 60e-6, 60001)
    after = np.clip(time - release, 0, None)
    bow = 2e3   # V/s^2
    value = 0.44 + 20.2 * after + bow * after ** 2
    figures = cal.ramp_figures({"time": time, "ramp_out": value}, release)
    length = cal.FULL_CLOCKS * measure.CLOCK_S
    # the best-fit line of a parabola over a length T is furthest from it at the ends, by bow T^2 / 6
    assert figures["inl_mv"] == pytest.approx(1e3 * bow * length ** 2 / 6, rel=0.01)
    start = cal.SETTLE_S
    expected = 20.2 + 2 * bow * (start + 0.5 * cal.FIT_CLOCKS * measure.CLOCK_S)
    assert figures["slope"] == pytest.approx(expected, rel=1e-6)
    assert figures["slope_err_pct"] == pytest.approx(100 * (expected / measure.TARGET_SLOPE - 1), rel=1e-4)


def test_ramp_figures_against_the_hg_target():
    release = 3e-6
    time = np.linspace(0, 60e-6, 60001)
    target = measure.TARGET_SLOPE / cal.HG_RATIO
    table = {"time": time, "ramp_hg": 0.44 + 1.01 * target * np.clip(time - release, 0, None)}
    figures = cal.ramp_figures(table, release, "ramp_hg", target)
    assert figures["slope"] == pytest.approx(5050.0, rel=1e-9)
    assert figures["slope_err_pct"] == pytest.approx(1.0, abs=1e-6)
    assert figures["inl_mv"] < 1e-6
    # against ramp_out's target the same ramp reads a quarter of it
    assert cal.ramp_figures(table, release, "ramp_hg")["slope_err_pct"] == pytest.approx(-74.75, abs=1e-6)


def test_ramp_figures_refuse_a_short_ramp():
    time = np.linspace(0, 20e-6, 2001)
    with pytest.raises(measure.MeasureError):
        cal.ramp_figures({"time": time, "ramp_out": 20 * time}, 3e-6)
