import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import measure  # noqa: E402

CASES = Path(__file__).parent / "cases"


def ramp(slope, start=1e-6, level=0.384, stop=20e-6, points=4001):
    time = np.linspace(0, stop, points)
    value = level + slope * np.clip(time - start, 0, None)
    return time, value


# DATA FILES

def test_table_reads_named_columns():
    table = measure.read_table(CASES / "table_good.dat")
    assert list(table) == ["time", "v(ramp_out)"]
    assert table["v(ramp_out)"][1] == pytest.approx(0.385)


@pytest.mark.parametrize("name", ["table_ragged.dat", "table_text.dat", "table_header_only.dat",
                                  "table_nan.dat", "no_such_file.dat"])
def test_table_refuses_bad_input(name):
    with pytest.raises(measure.MeasureError):
        measure.read_table(CASES / name)


def test_missing_column_fails():
    with pytest.raises(measure.MeasureError):
        measure.column({"time": np.zeros(2)}, "v(out)")


# RAMP

def test_slope_error_known_answer():
    time, value = ramp(measure.TARGET_SLOPE * 1.012)
    assert measure.slope_error_pct(time, value, 3e-6) == pytest.approx(1.2, abs=1e-6)


def test_slope_error_sign_and_factor_of_two():
    time, value = ramp(measure.TARGET_SLOPE / 2)
    assert measure.slope_error_pct(time, value, 3e-6) == pytest.approx(-50.0, abs=1e-6)
    time, value = ramp(measure.TARGET_SLOPE * 2)
    assert measure.slope_error_pct(time, value, 3e-6) == pytest.approx(100.0, abs=1e-6)


def test_slope_error_against_the_hg_target():
    target = measure.TARGET_SLOPE / 4
    time, value = ramp(target * 1.012)
    assert measure.slope_error_pct(time, value, 3e-6, target=target) == pytest.approx(1.2, abs=1e-6)
    assert measure.slope_error_pct(time, value, 3e-6) == pytest.approx(-74.7, abs=1e-6)
    time, value = ramp(measure.TARGET_SLOPE)
    assert measure.slope_error_pct(time, value, 3e-6, target=target) == pytest.approx(300.0, abs=1e-6)


def test_slope_window_outside_data_fails():
    time, value = ramp(measure.TARGET_SLOPE, stop=5e-6)
    with pytest.raises(measure.MeasureError):
        measure.slope_error_pct(time, value, 3e-6)


def test_inl_of_a_bow():
    # a x (1 - x) over the fit has its best-fit line at a/6, so the ends lie a/6 = 0.25 mV off
    time = np.linspace(0, 10e-6, 10001)
    start, span = 1e-6, 128 * measure.CLOCK_S
    share = (time - start) / span
    value = 0.4 + measure.TARGET_SLOPE * (time - start) + 1.5e-3 * share * (1 - share)
    assert measure.inl_mv(time, value, start) == pytest.approx(0.25, rel=0.02)


def test_inl_of_a_straight_ramp_is_zero():
    time, value = ramp(measure.TARGET_SLOPE)
    assert measure.inl_mv(time, value, 3e-6) < 1e-9


def test_inl_sees_a_single_step():
    time, value = ramp(measure.TARGET_SLOPE)
    value = value + np.where(time > 3e-6 + 64 * measure.CLOCK_S, 1e-3, 0.0)
    assert 0.4 < measure.inl_mv(time, value, 3e-6) < 0.6


# START LEVEL

def test_settle_error_known_answer():
    time = np.linspace(0, 10e-6, 10001)
    value = 0.384 + 2e-3 * np.exp(-time / 0.5e-6)
    expected = 2e-3 * np.exp(-2e-6 / 0.5e-6) * 1e3
    assert measure.settle_error_mv(time, value, 2e-6, 8e-6, 10e-6) == pytest.approx(expected, rel=0.01)


def test_settle_error_is_a_magnitude_either_way():
    time = np.linspace(0, 10e-6, 1001)
    above = measure.settle_error_mv(time, 0.384 + np.where(time < 3e-6, 1e-3, 0), 2e-6, 8e-6, 10e-6)
    below = measure.settle_error_mv(time, 0.384 - np.where(time < 3e-6, 1e-3, 0), 2e-6, 8e-6, 10e-6)
    assert above == pytest.approx(1.0) and below == pytest.approx(1.0)


def test_start_error_sees_a_pedestal():
    time, value = ramp(measure.TARGET_SLOPE, start=4e-6)
    value = value + np.where(time > 4e-6, 2e-3, 0.0)
    error = measure.start_error_mv(time, value, 4e-6, 0.0, 6e-6, 100, 0.384)
    assert error == pytest.approx(2.0, abs=1e-6)


def test_start_error_corrects_the_delay():
    delay = 100e-9
    time, value = ramp(measure.TARGET_SLOPE, start=4e-6 + delay)
    assert measure.start_error_mv(time, value, 4e-6, delay, 6e-6, 100, 0.384) < 1e-6
    # without the correction the delay reads as 2 mV low
    assert measure.start_error_mv(time, value, 4e-6, 0.0, 6e-6, 100, 0.384) == pytest.approx(2.0, abs=1e-6)


def test_peak_level_is_a_magnitude_either_way():
    time = np.linspace(0, 1e-6, 101)
    for sign in (1, -1):
        value = sign * np.where(time < 0.5e-6, 3e-3, 1e-3)
        assert measure.peak_level(time, value, 0.2e-6, 1e-6) == pytest.approx(3e-3)
    assert measure.peak_level(time, np.where(time < 0.5e-6, 3e-3, 1e-3), 0.6e-6, 1e-6) == pytest.approx(1e-3)


def test_settle_time_known_answer():
    time = np.linspace(0, 10e-6, 10001)
    value = np.where(time < 4.5e-6, 0.5 + 2e-3, 0.5)
    assert measure.settle_time(time, value, 3e-6, 0.5, 0.5e-3) == pytest.approx(1.5e-6, abs=2e-9)
    assert measure.settle_time(time, value, 5e-6, 0.5, 0.5e-3) == 0.0


def test_settle_time_fails_when_never_settled():
    time = np.linspace(0, 10e-6, 1001)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, np.where(time > 9.99e-6, 0.6, 0.5), 3e-6, 0.5, 0.5e-3)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, np.full_like(time, 0.5), 20e-6, 0.5, 0.5e-3)


def test_held_level_needs_points():
    time = np.linspace(0, 1e-6, 3)
    with pytest.raises(measure.MeasureError):
        measure.held_level(time, time, 0.1e-6, 0.2e-6)


def test_mean_current_known_answer():
    time = np.linspace(0, 10e-6, 1001)
    current = np.where(time < 5e-6, 200e-6, 300e-6)
    assert measure.mean_current(time, current, 0, 10e-6) == pytest.approx(250e-6, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.mean_current(time, current, 5e-6, 5e-6)


# TRIM

def trim_array(unit=10.88e3, loss=0.0):
    return np.array([(94 + code) * unit * (1 - loss) for code in range(64)])


def test_trim_figures_known_answer():
    figures = measure.trim_figures(trim_array())
    assert figures["span_pct"] == pytest.approx(100 * 63 / 125.5)
    assert figures["max_step_pct"] == pytest.approx(100 / 125.5)
    assert figures["min_step_pct"] == pytest.approx(100 / 125.5)
    assert figures["code0_ratio"] == pytest.approx(94 * 10.88e3 / 1.28e6)
    assert figures["code63_ratio"] == pytest.approx(157 * 10.88e3 / 1.28e6)


def test_trim_sees_a_swapped_group():
    # groups 4 and 5 swapped: code 31 to 32 steps down
    resistance = np.array([(94 + (code & 15) + 32 * ((code >> 4) & 1) + 16 * ((code >> 5) & 1)) * 10e3
                           for code in range(64)])
    figures = measure.trim_figures(resistance)
    assert figures["min_step_pct"] < 0
    assert figures["max_step_pct"] > 10


def test_trim_refuses_short_or_bad_data():
    with pytest.raises(measure.MeasureError):
        measure.trim_figures(trim_array()[:63])
    bad = trim_array()
    bad[5] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.trim_figures(bad)


# LOOPS

def single_pole(frequency, gain, pole):
    return gain / (1 + 1j * frequency / pole)


def test_phase_margin_single_pole_is_ninety():
    frequency = np.logspace(1, 9, 801)
    margin, crossing = measure.phase_margin_deg(frequency, single_pole(frequency, 1e4, 1e2))
    assert margin == pytest.approx(90.0, abs=0.5)
    assert crossing == pytest.approx(1e6, rel=0.01)


def test_phase_margin_two_poles_known_answer():
    frequency = np.logspace(1, 9, 1601)
    gain = single_pole(frequency, 1e4, 1e2) / (1 + 1j * frequency / 1e6)
    # crossing where f^2 (1 + f^2/1e12) = 1e12 (f in Hz), so f = 786 kHz and the margin is 51.8 deg
    margin, crossing = measure.phase_margin_deg(frequency, gain)
    assert margin == pytest.approx(51.83, abs=0.3)
    assert crossing == pytest.approx(786e3, rel=0.01)


def test_phase_margin_skips_the_hold_resonance():
    frequency = np.logspace(0, 9, 1801)
    gain = single_pole(frequency, 1e4, 1e2) * np.where(frequency < 3, 1e-3, 1.0)
    margin, _ = measure.phase_margin_deg(frequency, gain)
    assert margin == pytest.approx(90.0, abs=0.5)


def test_phase_margin_without_crossing_fails():
    frequency = np.logspace(2, 6, 101)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin_deg(frequency, single_pole(frequency, 1e4, 1e8))


def test_tian_recovers_the_return_ratio():
    # a controlled source -A v(load) behind Zo drives a load Zl across the probe
    frequency = np.logspace(2, 8, 61)
    gain = single_pole(frequency, 1e3, 1e3)
    out_impedance = 1e3 + 1j * frequency * 1e-6
    load = 1e4 / (1 + 1j * frequency * 1e-5)
    ratio = out_impedance / load
    v_load = 1.0 / (1.0 + gain + ratio)
    v_drive = v_load - 1.0
    node = 1.0 / ((1.0 + gain) / out_impedance + 1.0 / load)
    i_load = node / load
    expected = gain * load / (load + out_impedance)
    assert np.allclose(measure.tian_loop_gain(v_drive, v_load, i_load), expected, rtol=1e-9)


def test_rejection_known_answer_and_zero():
    assert measure.rejection_db(0.01) == pytest.approx(40.0)
    assert measure.rejection_db(complex(0, -0.001)) == pytest.approx(60.0)
    with pytest.raises(measure.MeasureError):
        measure.rejection_db(0.0)


def test_worst_in_both_orders():
    assert measure.worst({"code0": 45.0, "code11": 41.0}, min) == ("code11", 41.0)
    assert measure.worst({"code11": 41.0, "code0": 45.0}, min) == ("code11", 41.0)
    assert measure.worst({"a": 0.2, "b": 0.4}, max) == ("b", 0.4)
    assert measure.worst({"b": 0.4, "a": 0.2}, max) == ("b", 0.4)
    with pytest.raises(measure.MeasureError):
        measure.worst({}, min)


# DIVIDER GAIN

def divider_run(gain, slope=20e3, start=2e-6, stop=10e-6):
    time = np.linspace(0, stop, 8001)
    vint = 0.4 + slope * np.clip(time - 1e-6, 0, None)
    hg = 0.35 + gain * (vint - 0.4)
    return time, vint, hg


@pytest.mark.parametrize("gain", [0.2497, 0.2512])
def test_divider_gain_known_answer(gain):
    time, vint, hg = divider_run(gain)
    assert measure.divider_gain(time, vint, hg, 2e-6, 128) == pytest.approx(gain, rel=1e-9)


def test_divider_gain_is_hg_over_vint_not_the_inverse():
    time, vint, hg = divider_run(0.25, slope=36e3)
    assert measure.divider_gain(time, vint, hg, 2e-6, 128) == pytest.approx(0.25, rel=1e-9)
    with pytest.raises(measure.MeasureError):
        measure.divider_gain(time, hg, vint, 2e-6, 128)   # hg at 9 V/ms reads as a vint that does not ramp


def test_divider_gain_refuses_a_fit_past_the_data():
    time, vint, hg = divider_run(0.25, stop=5e-6)
    with pytest.raises(measure.MeasureError):
        measure.divider_gain(time, vint, hg, 2e-6, 128)
