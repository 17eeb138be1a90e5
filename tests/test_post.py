import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import measure  # noqa: E402
import post  # noqa: E402


def write(path, names, columns):
    rows = np.column_stack(columns)
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{x:.12g}" for x in row) for row in rows) + "\n")


def figures(capsys):
    out = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines()}


def test_trim_adds_back_the_nominal_units(tmp_path, capsys):
    codes = np.arange(64)
    write(tmp_path / "trim.dat", ["code", "excess"], [codes, np.full(64, 100.0)])
    post.trim(tmp_path)
    result = figures(capsys)
    centre = 0.5 * ((94 + 100 / 10.88e3) + (157 + 100 / 10.88e3)) * 10.88e3
    assert result["max_step_pct"] == pytest.approx(100 * 10.88e3 / centre, rel=1e-4)
    assert result["code0_ratio"] == pytest.approx((94 * 10.88e3 + 100) / 1.28e6, rel=1e-5)


def test_trim_refuses_codes_out_of_order(tmp_path):
    codes = np.arange(64)[::-1]
    write(tmp_path / "trim.dat", ["code", "excess"], [codes, np.zeros(64)])
    with pytest.raises(measure.MeasureError):
        post.trim(tmp_path)


@pytest.mark.parametrize("worst_code", [3, 60])
def test_psrr_picks_the_worst_code_either_way(tmp_path, capsys, worst_code):
    ripple = np.full(64, 0.001)
    ripple[worst_code] = 0.009
    ripple[63 - worst_code] = 0.005
    write(tmp_path / "psrr.dat", ["code", "ripple", "ripple_hg"], [np.arange(64), ripple, np.full(64, 2e-4)])
    post.psrr(tmp_path)
    result = figures(capsys)
    assert result["worst_code"] == worst_code
    assert result["psrr_db"] == pytest.approx(-20 * np.log10(0.009), rel=1e-5)
    assert result["psrr_code0_db"] == pytest.approx(60.0)


@pytest.mark.parametrize("worst_code, runner_up", [(5, 50), (50, 5)])
def test_hg_psrr_picks_its_own_worst_code_either_way(tmp_path, capsys, worst_code, runner_up):
    ripple = np.full(64, 0.001)
    ripple[40] = 0.01                      # ramp_out's worst code, which ramp_hg must not take
    ripple_hg = np.full(64, 2e-4)
    ripple_hg[worst_code] = 8e-4
    ripple_hg[runner_up] = 6e-4
    ripple_hg[11] = 4e-4
    write(tmp_path / "psrr.dat", ["code", "ripple", "ripple_hg"], [np.arange(64), ripple, ripple_hg])
    post.psrr(tmp_path)
    result = figures(capsys)
    assert result["hg_worst_code"] == worst_code
    assert result["hg_psrr_db"] == pytest.approx(-20 * np.log10(8e-4), rel=1e-5)
    assert result["hg_psrr_code0_db"] == pytest.approx(-20 * np.log10(2e-4), rel=1e-5)
    assert result["hg_psrr_code11_db"] == pytest.approx(-20 * np.log10(4e-4), rel=1e-5)
    assert result["worst_code"] == 40
    assert result["psrr_db"] == pytest.approx(40.0, rel=1e-5)


def test_psrr_without_ripple_hg_fails(tmp_path):
    write(tmp_path / "psrr.dat", ["code", "ripple"], [np.arange(64), np.full(64, 0.001)])
    with pytest.raises(measure.MeasureError):
        post.psrr(tmp_path)


def test_supply_known_answer(tmp_path, capsys):
    time = np.linspace(0, 130e-6, 13001)
    # power-down, power-up, both ramps, ramp_hg off
    idd = np.select([time < 5e-6, time < 9e-6, time < 70e-6], [4e-9, 1.0, 230e-6], 180e-6)
    write(tmp_path / "supply.dat", ["time", "idd"], [time, idd])
    post.supply(tmp_path)
    result = figures(capsys)
    assert result["idd_ma"] == pytest.approx(0.23, rel=1e-3)
    assert result["powerdown_ua"] == pytest.approx(0.004, rel=1e-3)
    assert result["idd_hg_off_ma"] == pytest.approx(0.18, rel=1e-3)


def deck_pwl(deck, source):
    """Instants and levels of a pwl source of a bench deck, with {vdd_lv} at 1.2 V."""
    text = re.search(rf"^{source} \w+ 0 pwl\(([^)]*)\)", deck, re.M).group(1)
    fields = text.replace("{vdd_lv}", "1.2").split()
    values = [float(field[:-1]) * 1e-6 if field.endswith("u") else float(field) for field in fields]
    return np.array(values[0::2]), np.array(values[1::2])


def test_supply_lines_follow_the_deck_hgen(tmp_path, capsys):
    instants, levels = deck_pwl((ROOT / "benches" / "supply.sp").read_text(), "Vhgen")
    time = np.linspace(0, 130e-6, 13001)
    hgen = np.interp(time, instants, levels) > 0.6
    idd = np.where(time < 5e-6, 4e-9, 300e-6 + 60e-6 * hgen)
    write(tmp_path / "supply.dat", ["time", "idd"], [time, idd])
    post.supply(tmp_path)
    result = figures(capsys)
    assert result["idd_hg_off_ma"] == pytest.approx(0.30, rel=1e-3)
    assert result["idd_ma"] == pytest.approx(0.36, rel=1e-3)


HELD = 0.440
HG_OFFSET = -0.2e-3                        # ramp_hg's buffer sits below hg
DELAY = 200e-9
HG_DELAY = 300e-9
RESET_TAU = 120e-9


def start_run(reset_tau=RESET_TAU, powerdown_hg=-1.5e-3, hgen_low=4e-3, peaks=((1.6e-6, 2.45, 0.51),)):
    """Columns of the start bench with a known error at every instant that post.start reads."""
    # rounded as the file holds it, so that every edge falls on the sample that post.start sees
    time = np.linspace(0, 113e-6, 113001).round(15)

    def during(start, stop):
        return (time >= start) & (time < stop)

    # ramp_out
    slope = measure.TARGET_SLOPE
    out = np.full_like(time, HELD)
    ramping = (time > 10e-6 + DELAY) & (time < 61.2e-6)
    out[ramping] = HELD + 0.3e-3 + slope * (time[ramping] - 10e-6 - DELAY)
    out[time < 3.5e-6] += 0.8e-3                       # power-up still 0.8 mV off at 3 us
    out[during(61.2e-6, 63.5e-6)] = HELD + 0.1e-3      # 0.1 mV off at 63.2 us
    out[time < 1.5e-6] = -2e-3                         # power-down level, below avss
    out[during(65e-6, 66.5e-6)] = HELD + 0.6e-3
    out[during(66.5e-6, 67.5e-6)] = HELD + 0.15e-3     # 0.15 mV off 2 us after hgen rises
    out[during(68e-6, 70e-6)] = 0.32
    check = during(70e-6, 108.4e-6)
    out[check] = 0.32 + slope * (time[check] - 70e-6)
    out[during(108.4e-6, 111e-6)] = HELD + 0.25e-3     # 0.25 mV off 2 us after the check trial
    vint = out.copy()
    vint[ramping] += slope * DELAY                     # the buffer lags by its delay
    x = np.full_like(time, 0.384)
    x[ramping] -= 0.25e-3                              # the OTA holds x lower while it ramps

    # hg settles to the start wiper in the reset with reset_tau, 0.4 mV under vint (the OTA's offset),
    # and ramps at a quarter of vint's slope
    wiper = HELD - 0.4e-3
    hg_slope = slope / 4
    hg = np.full_like(time, HELD)
    hg_ramping = during(10e-6, 61.2e-6)
    hg[hg_ramping] = HELD + 0.02e-3 + hg_slope * (time[hg_ramping] - 10e-6)
    reset = time >= 61.2e-6
    hg[reset] = wiper + 0.2 * np.exp(-(time[reset] - 61.2e-6) / reset_tau)

    # ramp_hg
    hg_held = HELD + HG_OFFSET
    hg_out = np.full_like(time, hg_held)
    lagging = (time > 10e-6 + HG_DELAY) & (time < 61.2e-6)
    hg_out[lagging] = hg_held + 0.02e-3 + hg_slope * (time[lagging] - 10e-6 - HG_DELAY)
    hg_out[time < 1.5e-6] = powerdown_hg
    # each level holds a larger error until shortly before the instant that post.start reads
    hg_out[during(1.5e-6, 2.5e-6)] = hg_held + 0.4e-3
    hg_out[during(2.5e-6, 3.5e-6)] = hg_held + 0.05e-3
    hg_out[during(61.2e-6, 62.5e-6)] = hg_held + 0.4e-3
    hg_out[during(62.5e-6, 63.5e-6)] = hg_held + 0.03e-3
    hg_out[during(63.5e-6, 64.4e-6)] = 9e-3           # still falling, before the window
    hg_out[during(64.4e-6, 64.8e-6)] = hgen_low
    hg_out[(time >= 64.8e-6) & (time <= 65e-6)] = 0.5e-3   # hgen rises just after 65 us
    hg_out[(time > 65e-6) & (time < 66.5e-6)] = hg_held + 0.4e-3
    hg_out[during(66.5e-6, 67.5e-6)] = hg_held + 0.07e-3
    hg_out[during(68e-6, 70e-6)] = 0.32 + HG_OFFSET
    hg_out[check] = 0.32 + HG_OFFSET + hg_slope * (time[check] - 70e-6)
    hg_out[during(108.4e-6, 111e-6)] = hg_held + 0.5e-3   # what a read 2 us after the check would see
    hg_out[time >= 111e-6] = hg_held + 0.09e-3

    # excursions after power-up: (instant, ramp_out, ramp_hg), each held for 0.1 us
    for instant, level, hg_level in peaks:
        out[during(instant, instant + 0.1e-6)] = level
        hg_out[during(instant, instant + 0.1e-6)] = hg_level

    return {"time": time, "v(ramp_out)": out, "v(ramp_hg)": hg_out, "v(xdut.vint)": vint, "v(xdut.x)": x,
            "v(xdut.xper.hg)": hg}


def write_start(path, columns):
    write(path / "start.dat", list(columns), list(columns.values()))


def test_start_sees_each_error(tmp_path, capsys):
    write_start(tmp_path, start_run())
    post.start(tmp_path)
    result = figures(capsys)
    assert result["powerdown_mv"] == pytest.approx(2.0, abs=1e-6)
    assert result["loop_lag_mv"] == pytest.approx(0.25, abs=1e-6)
    assert result["powerup_mv"] == pytest.approx(0.8, abs=1e-3)
    assert result["after_ramp_mv"] == pytest.approx(0.1, abs=1e-3)
    assert result["release_mv"] == pytest.approx(0.3, abs=2e-3)
    assert result["buffer_delay_ns"] == pytest.approx(200, rel=1e-3)
    assert result["settle_mv"] == pytest.approx(0.8, abs=1e-3)
    assert result["hgen_mv"] == pytest.approx(0.15, abs=1e-4)
    assert result["check_mv"] == pytest.approx(0.25, abs=1e-4)


@pytest.mark.parametrize("peaks", [((1.6e-6, 2.45, 0.51), (5e-6, 1.9, 0.7)), ((1.6e-6, 1.9, 0.7), (5e-6, 2.45, 0.51))])
def test_start_reads_the_highest_level_after_power_up(tmp_path, capsys, peaks):
    write_start(tmp_path, start_run(peaks=peaks))
    post.start(tmp_path)
    result = figures(capsys)
    assert result["powerup_peak_v"] == pytest.approx(2.45, abs=1e-9)
    assert result["hg_powerup_peak_v"] == pytest.approx(0.7, abs=1e-9)


def test_start_power_up_peak_leaves_out_the_ramps(tmp_path, capsys):
    # without excursions the highest level before the release is the held start level, far under the ramps'
    write_start(tmp_path, start_run(peaks=()))
    post.start(tmp_path)
    result = figures(capsys)
    assert result["powerup_peak_v"] == pytest.approx(HELD + 0.8e-3, abs=1e-9)
    assert result["hg_powerup_peak_v"] == pytest.approx(HELD + HG_OFFSET + 0.4e-3, abs=1e-9)


def test_start_sees_each_error_of_ramp_hg(tmp_path, capsys):
    write_start(tmp_path, start_run())
    post.start(tmp_path)
    result = figures(capsys)
    assert result["hg_powerup_mv"] == pytest.approx(0.05, abs=1e-4)
    assert result["hg_after_ramp_mv"] == pytest.approx(0.03, abs=1e-4)
    assert result["hg_hgen_mv"] == pytest.approx(0.07, abs=1e-4)
    assert result["hg_check_mv"] == pytest.approx(0.09, abs=1e-4)
    assert result["hg_release_mv"] == pytest.approx(0.02, abs=1e-4)
    assert result["hg_buffer_delay_ns"] == pytest.approx(300, rel=1e-3)
    assert result["hg_settle_mv"] == pytest.approx(0.09, abs=1e-4)
    assert result["hg_powerdown_mv"] == pytest.approx(4.0, abs=1e-6)
    assert result["hg_reset_ns"] == pytest.approx(1e9 * RESET_TAU, rel=1e-4)


@pytest.mark.parametrize("powerdown_hg, hgen_low, expected", [(-1.5e-3, 4e-3, 4.0), (-5e-3, 1e-3, 5.0)])
def test_hg_powerdown_takes_the_larger_of_both_windows(tmp_path, capsys, powerdown_hg, hgen_low, expected):
    write_start(tmp_path, start_run(powerdown_hg=powerdown_hg, hgen_low=hgen_low))
    post.start(tmp_path)
    assert figures(capsys)["hg_powerdown_mv"] == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("name", ["v(ramp_hg)", "v(xdut.xper.hg)"])
def test_start_without_a_ramp_hg_column_fails(tmp_path, name):
    columns = start_run()
    del columns[name]
    write_start(tmp_path, columns)
    with pytest.raises(measure.MeasureError):
        post.start(tmp_path)


def test_start_fails_when_hg_does_not_settle_in_the_reset(tmp_path):
    write_start(tmp_path, start_run(reset_tau=np.inf))
    with pytest.raises(measure.MeasureError):
        post.start(tmp_path)


# RESET TIME CONSTANT

def reset_decay(tau, sign=1, step=10e-9):
    time = np.arange(0, 2e-6, step)
    return time, sign * 0.2 * np.exp(-time / tau)


@pytest.mark.parametrize("tau", [60e-9, 150e-9])
@pytest.mark.parametrize("sign", [1, -1])
def test_reset_time_constant_known_answer(tau, sign):
    time, difference = reset_decay(tau, sign)
    assert post.reset_time_constant(time, difference, 0, 2e-6, 30e-3, 0.3e-3) == pytest.approx(tau, rel=1e-6)


def test_reset_time_constant_after_a_zero_crossing():
    # hg lags vint's fall, so the difference swings from -0.77 V through zero before the decay
    time = np.arange(0, 2e-6, 1e-9)
    difference = 0.1 * np.exp(-time / 150e-9) - 0.87 * np.exp(-time / 10e-9)
    assert np.any(np.abs(difference) < 0.3e-3)
    assert post.reset_time_constant(time, difference, 0, 2e-6, 30e-3, 0.3e-3) == pytest.approx(150e-9, rel=1e-4)


def test_reset_time_constant_after_a_step_through_zero():
    time = np.arange(0, 2e-6, 10e-9)
    difference = np.where(time < 100e-9, -0.5, 0.2 * np.exp(-(time - 100e-9) / 80e-9))
    difference[9] = 0.0
    assert post.reset_time_constant(time, difference, 0, 2e-6, 30e-3, 0.3e-3) == pytest.approx(80e-9, rel=1e-6)


def test_reset_time_constant_reads_only_its_window():
    time, difference = reset_decay(100e-9)
    late = time >= 1e-6
    difference[late] = 0.2 * np.exp(-(time[late] - 1e-6) / 50e-9)
    assert post.reset_time_constant(time, difference, 0.9e-6, 2e-6, 30e-3, 0.3e-3) == pytest.approx(50e-9, rel=1e-6)
    assert post.reset_time_constant(time, difference, 0, 0.9e-6, 30e-3, 0.3e-3) == pytest.approx(100e-9, rel=1e-6)


def rising_between_the_bounds(time):
    # above the upper bound at first, then growing from 1 to 20 mV before a drop to zero
    return np.select([time < 20e-9, time < 1.5e-6], [0.1, 1e-3 * np.exp(time / 0.5e-6)], 0.0)


@pytest.mark.parametrize("difference", [
    lambda time: 0.02 * np.exp(-time / 100e-9),               # never above the upper bound
    lambda time: np.full_like(time, 0.2),                     # never decays
    lambda time: 1e-3 * np.exp(time / 0.5e-6),                # grows
    lambda time: np.where(time < 1e-6, 0.1, 0.0),             # a step, no decay to fit
    rising_between_the_bounds,
])
def test_reset_time_constant_refuses_a_difference_without_a_decay(difference):
    time = np.arange(0, 2e-6, 10e-9)
    with pytest.raises(measure.MeasureError):
        post.reset_time_constant(time, difference(time), 0, 2e-6, 30e-3, 0.3e-3)


def startup_data(path, final, settled_at):
    time = np.linspace(0, 110e-6, 11001)
    out = np.where(time < settled_at, final + 5e-3 * np.cos(1e6 * time), final)
    write(path / "startup.dat", ["time", "v(ramp_out)"], [time, out])


def test_startup_known_answer(tmp_path, capsys):
    startup_data(tmp_path, 0.384, 101.5e-6)
    post.startup(tmp_path)
    result = figures(capsys)
    assert result["settle_us"] == pytest.approx(1.5, abs=0.02)
    assert result["final_v"] == pytest.approx(0.384)


def test_startup_settled_during_the_ramp_reads_zero(tmp_path, capsys):
    startup_data(tmp_path, 0.384, 60e-6)
    post.startup(tmp_path)
    assert figures(capsys)["settle_us"] == 0


@pytest.mark.parametrize("final", [0.0, 0.36, 0.41])
def test_startup_fails_away_from_the_wiper(tmp_path, final):
    startup_data(tmp_path, final, 101.5e-6)
    with pytest.raises(measure.MeasureError):
        post.startup(tmp_path)


def write_loop(folder, name, pole):
    frequency = np.logspace(2, 9, 281)
    gain = 1e4 / (1 + 1j * frequency / pole)
    # ideal probe: the drive node is stiff, so T_v = T and T_i is infinite in the limit
    load = np.ones_like(frequency, dtype=complex) / (1 + gain)
    drive = load - 1
    into_load = np.full_like(frequency, 1e-12, dtype=complex)
    write(folder / f"{name}_voltage.dat", ["frequency", "drive_re", "drive_im", "load_re", "load_im"],
          [frequency, drive.real, drive.imag, load.real, load.imag])
    write(folder / f"{name}_current.dat", ["frequency", "current_re", "current_im"],
          [frequency, into_load.real, into_load.imag])


def test_loop_from_known_probe_data(tmp_path, capsys):
    write_loop(tmp_path, "ota", 1e2)
    post.loop(tmp_path, "ota")
    result = figures(capsys)
    assert result["ota_pm_deg"] == pytest.approx(90, abs=0.5)
    assert result["ota_ugf_mhz"] == pytest.approx(1.0, rel=0.01)


def test_stability_reads_each_of_the_three_loops(tmp_path, capsys):
    crossings = {"ota": 1.0, "buffer": 5.0, "buffer_hg": 2.0}
    for name, crossing in crossings.items():
        write_loop(tmp_path, name, crossing * 1e2)
    post.stability(tmp_path)
    result = figures(capsys)
    for name, crossing in crossings.items():
        assert result[f"{name}_ugf_mhz"] == pytest.approx(crossing, rel=0.01)
        assert result[f"{name}_pm_deg"] == pytest.approx(90, abs=0.5)


def test_stability_without_the_hg_buffer_loop_fails(tmp_path):
    write_loop(tmp_path, "ota", 1e2)
    write_loop(tmp_path, "buffer", 5e2)
    with pytest.raises(measure.MeasureError):
        post.stability(tmp_path)


# BUFFER LOOP ALONE
# A driver of gain A behind an output resistance R into a capacitive load Z: T = A Z / (R + Z), so the
# load gives the second pole. With R finite both probe runs carry part of T.
FIRST_POLE = 100.0
SECOND_POLE = 5e6
OUTPUT_OHMS = 1e3
CROSSING_GAIN = np.sqrt(2 * (1 + (SECOND_POLE / FIRST_POLE) ** 2))   # |T| = 1 exactly at the second pole


def two_pole_loop(frequency, scale=1.0):
    return scale * CROSSING_GAIN / (1 + 1j * frequency / FIRST_POLE) / (1 + 1j * frequency / SECOND_POLE)


def write_tian(folder, name, scale=1.0):
    frequency = np.logspace(2, 9, 281)
    gain = scale * CROSSING_GAIN / (1 + 1j * frequency / FIRST_POLE)
    load = OUTPUT_OHMS * SECOND_POLE / (1j * frequency)
    # 1 V in series from drive to load, then 1 A into the drive node
    v_load = 1 / (1 + gain + OUTPUT_OHMS / load)
    v_drive = v_load - 1
    into_load = 1 / ((1 + gain) / OUTPUT_OHMS + 1 / load) / load
    write(folder / f"{name}_voltage.dat", ["frequency", "drive_re", "drive_im", "load_re", "load_im"],
          [frequency, v_drive.real, v_drive.imag, v_load.real, v_load.imag])
    write(folder / f"{name}_current.dat", ["frequency", "current_re", "current_im"],
          [frequency, into_load.real, into_load.imag])


def test_buffer_pm_known_two_pole_loop(tmp_path, capsys):
    write_tian(tmp_path, "buffer")
    post.buffer_pm(tmp_path)
    result = figures(capsys)
    assert result["pm_deg"] == pytest.approx(135 - np.degrees(np.arctan(SECOND_POLE / FIRST_POLE)), abs=0.1)
    assert result["ugf_mhz"] == pytest.approx(SECOND_POLE / 1e6, rel=5e-3)
    assert result["gain_100hz_db"] == pytest.approx(20 * np.log10(abs(two_pole_loop(100.0))), abs=0.01)


def test_buffer_pm_with_twice_the_gain(tmp_path, capsys):
    write_tian(tmp_path, "buffer", scale=2.0)
    post.buffer_pm(tmp_path)
    result = figures(capsys)
    frequency = np.logspace(6, 8, 200001)
    crossing = frequency[np.argmin(abs(abs(two_pole_loop(frequency, 2.0)) - 1))]
    assert result["ugf_mhz"] == pytest.approx(crossing / 1e6, rel=5e-3)
    assert result["pm_deg"] == pytest.approx(180 + np.degrees(np.angle(two_pole_loop(crossing, 2.0))), abs=0.1)


def test_buffer_pm_refuses_positive_feedback(tmp_path):
    write_tian(tmp_path, "buffer", scale=-1.0)
    with pytest.raises(measure.MeasureError):
        post.buffer_pm(tmp_path)


def test_buffer_pm_reads_only_the_buffer_runs(tmp_path):
    write_tian(tmp_path, "buffer_hg")
    with pytest.raises(measure.MeasureError):
        post.buffer_pm(tmp_path)


@pytest.mark.parametrize("damage", ["missing", "text", "ragged", "frequencies"])
def test_buffer_pm_fails_on_damaged_probe_data(tmp_path, damage):
    write_tian(tmp_path, "buffer")
    current = tmp_path / "buffer_current.dat"
    lines = current.read_text().splitlines()
    if damage == "missing":
        current.unlink()
    else:
        if damage == "text":
            lines[5] = " ".join([lines[5].split()[0], "-nan", lines[5].split()[2]])
        elif damage == "ragged":
            lines[5] = " ".join(lines[5].split()[:2])
        else:
            lines = lines[:-3]
        current.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError):
        post.buffer_pm(tmp_path)


@pytest.mark.parametrize("bowed", ["v(ramp_out)", "v(ramp_hg)"])
def test_inl128_reads_each_ramp(tmp_path, capsys, bowed):
    # a x (1 - x) over the 128 clocks from 7 us lies a/6 from its best-fit line at the ends
    time = np.linspace(0, 14e-6, 14001)
    share = (time - 7e-6) / (128 * measure.CLOCK_S)
    after = np.clip(time - 5e-6, 0, None)
    columns = {"v(ramp_out)": 0.32 + measure.TARGET_SLOPE * after,
               "v(ramp_hg)": 0.32 + measure.TARGET_SLOPE / 4 * after}
    columns[bowed] = columns[bowed] + 0.6e-3 * share * (1 - share)
    write(tmp_path / "inl128.dat", ["time", *columns], [time, *columns.values()])
    post.inl128(tmp_path)
    result = figures(capsys)
    names = {"v(ramp_out)": "inl_mv", "v(ramp_hg)": "hg_inl_mv"}
    for column, name in names.items():
        if column == bowed:
            assert result[name] == pytest.approx(0.1, rel=0.02)
        else:
            assert result[name] < 1e-6


def test_inl128_without_ramp_hg_fails(tmp_path):
    time = np.linspace(0, 14e-6, 1401)
    write(tmp_path / "inl128.dat", ["time", "v(ramp_out)"], [time, 0.32 + measure.TARGET_SLOPE * time])
    with pytest.raises(measure.MeasureError):
        post.inl128(tmp_path)


# FIRST RAMP AFTER A SEARCH

def first_run(path, bowed=None):
    """Both ramps of the first-ramp deck, with a bow of 0.6 mV x (1 - x) over the 128 clocks from the first
    clock after one release."""
    time = np.linspace(0, 100.2e-6, 50101)
    columns = {}
    for name, slope in (("v(ramp_out)", measure.TARGET_SLOPE), ("v(ramp_hg)", measure.TARGET_SLOPE / 4)):
        after_single = np.clip(time - post.SINGLE_RELEASE_S, 0, 7e-6)
        after_check = np.clip(time - post.CHECK_RELEASE_S, 0, None)
        columns[name] = 0.44 + slope * (after_single + after_check)
    if bowed:
        name, release = bowed
        share = np.clip((time - release - measure.CLOCK_S) / (128 * measure.CLOCK_S), 0, 1)
        columns[name] = columns[name] + 0.6e-3 * share * (1 - share)
    write(path / "first.dat", ["time", *columns], [time, *columns.values()])


# On its 129 samples the bow lies 0.6 mV (1/4 - mean of (x - 1/2)^2) from its best-fit line at both ends
FIRST_BOW_MV = 0.6 * (0.25 - 178880 / (129 * 128 ** 2))


@pytest.mark.parametrize("bowed, name", [(("v(ramp_out)", post.SINGLE_RELEASE_S), "single_inl_mv"),
                                         (("v(ramp_out)", post.CHECK_RELEASE_S), "inl_mv"),
                                         (("v(ramp_hg)", post.CHECK_RELEASE_S), "hg_inl_mv")])
def test_first_reads_each_ramp_after_each_release(tmp_path, capsys, bowed, name):
    first_run(tmp_path, bowed)
    post.first(tmp_path)
    result = figures(capsys)
    assert result.pop(name) == pytest.approx(FIRST_BOW_MV, rel=1e-5)
    assert set(result) == {"single_inl_mv", "inl_mv", "hg_inl_mv"} - {name}
    assert all(value < 1e-6 for value in result.values())


@pytest.mark.parametrize("clock, seen", [(0, False), (1, True), (129, True), (130, False)])
def test_first_samples_129_clocks_from_the_one_after_the_release(tmp_path, capsys, clock, seen):
    # a 5 mV dip at one sample lies (1 - 1/129 - 64^2/178880) of it from the best-fit line at either end
    first_run(tmp_path)
    table = measure.read_table(tmp_path / "first.dat")
    time = table["time"]
    dip = np.where(np.abs(time - (post.CHECK_RELEASE_S + clock * measure.CLOCK_S)) < 5e-9, 5e-3, 0.0)
    write(tmp_path / "first.dat", ["time", "v(ramp_out)", "v(ramp_hg)"],
          [time, table["v(ramp_out)"] - dip, table["v(ramp_hg)"]])
    post.first(tmp_path)
    inl = figures(capsys)["inl_mv"]
    if seen:
        assert inl == pytest.approx(5 * (1 - 1 / 129 - 64 ** 2 / 178880), rel=1e-5)
    else:
        assert inl < 1e-6


def test_first_without_ramp_hg_fails(tmp_path):
    time = np.linspace(0, 100.2e-6, 1003)
    write(tmp_path / "first.dat", ["time", "v(ramp_out)"], [time, 0.44 + measure.TARGET_SLOPE * time])
    with pytest.raises(measure.MeasureError):
        post.first(tmp_path)


def test_first_refuses_a_run_that_stops_inside_the_last_window(tmp_path):
    time = np.linspace(0, 99e-6, 9901)
    ramp = 0.44 + measure.TARGET_SLOPE * time
    write(tmp_path / "first.dat", ["time", "v(ramp_out)", "v(ramp_hg)"], [time, ramp, ramp / 4])
    with pytest.raises(measure.MeasureError):
        post.first(tmp_path)


def pwl_points(deck, source):
    """The (instant, level) points of a deck's pwl source, over continuation lines; a level is 0 or a
    parameter, read as 1."""
    text = re.search(rf"^{source} \w+ 0 pwl\(((?:[^)]|\n\+)*)\)", deck, re.M).group(1).replace("\n+", " ")
    fields = text.split()
    instants = [float(field[:-1]) * 1e-6 if field.endswith("u") else float(field) for field in fields[0::2]]
    return list(zip(instants, [0.0 if field == "0" else 1.0 for field in fields[1::2]]))


def pwl_edges(deck, source):
    """Instants of a deck's pwl source at which it starts to move, each with its level after the move."""
    points = pwl_points(deck, source)
    return [(points[index][0], points[index + 1][1]) for index in range(1, len(points) - 1, 2)
            if points[index + 1][1] != points[index][1]]


def test_first_releases_lie_in_the_deck():
    deck = (ROOT / "benches" / "first.sp").read_text()
    opens = [round(instant, 12) for instant, level in pwl_edges(deck, "Vrst") if level == 0]
    assert post.SINGLE_RELEASE_S in opens and post.CHECK_RELEASE_S in opens
    stop = float(re.search(r"^tran \S+ (\S+)u", deck, re.M).group(1)) * 1e-6
    assert stop >= post.CHECK_RELEASE_S + 129 * measure.CLOCK_S
    assert opens[opens.index(post.SINGLE_RELEASE_S) + 1] >= post.SINGLE_RELEASE_S + 129 * measure.CLOCK_S


def test_first_deck_ends_each_search_as_the_logic_does():
    # the reset closes with the comparator's power-down after the last trial, 40 clocks before the release
    # without the check trial and 80 after it (logic bench case comparator_off)
    deck = (ROOT / "benches" / "first.sp").read_text()
    closes = [round(instant, 12) for instant, level in pwl_edges(deck, "Vrst") if level == 1]
    cmp_off = [round(instant, 12) for instant, level in pwl_edges(deck, "Vcmpen") if level == 0]
    for release, clocks in ((post.SINGLE_RELEASE_S, 40), (post.CHECK_RELEASE_S, 80)):
        end = round(release - clocks * measure.CLOCK_S, 12)
        assert end in closes and end in cmp_off


# LEVEL SHIFTER DELAY
EDGE_S = 150e-12
IN_EDGES_S = (2e-9, 22e-9)
KNOWN_NS = {"rise_out": 1.2, "rise_outb": 0.7, "fall_out": 0.9, "fall_outb": 1.6}


def edge(time, middle, length=1e-9):
    """0 before and 1 after a linear edge whose half-way point is at middle."""
    return np.clip((time - middle) / length + 0.5, 0.0, 1.0)


def lshift_run(path, delays_ns, dvdd=1.08, avdd=3.0, outb_follows_in=False, out_stays_high=False):
    time = np.arange(0.0, 40e-9, 5e-12)
    rise, fall = (start + EDGE_S / 2 for start in IN_EDGES_S)
    vin = dvdd * (edge(time, rise, EDGE_S) - edge(time, fall, EDGE_S))
    out = edge(time, rise + 1e-9 * delays_ns["rise_out"])
    if not out_stays_high:
        out = out - edge(time, fall + 1e-9 * delays_ns["fall_out"])
    outb = 1.0 - edge(time, rise + 1e-9 * delays_ns["rise_outb"]) + edge(time, fall + 1e-9 * delays_ns["fall_outb"])
    if outb_follows_in:
        outb = 1.0 - outb
    write(path / "lshift_delay.dat", ["time", "v(in)", "v(out)", "v(outb)", "v(dvdd)", "v(avdd)"],
          [time, vin, avdd * out, avdd * outb, np.full_like(time, dvdd), np.full_like(time, avdd)])


@pytest.mark.parametrize("dvdd, avdd", [(1.08, 3.0), (1.32, 3.6)])
def test_lshift_delay_reads_each_edge_at_half_supply(tmp_path, capsys, dvdd, avdd):
    lshift_run(tmp_path, KNOWN_NS, dvdd, avdd)
    post.lshift_delay(tmp_path)
    result = figures(capsys)
    for name, value in KNOWN_NS.items():
        assert result[f"{name}_ns"] == pytest.approx(value, abs=1e-3)
    assert result["delay_ns"] == pytest.approx(1.6, abs=1e-3)


@pytest.mark.parametrize("slowest, runner_up", [("rise_out", "fall_outb"), ("fall_outb", "rise_out")])
def test_lshift_delay_takes_the_slowest_edge_either_way(tmp_path, capsys, slowest, runner_up):
    delays = dict(KNOWN_NS, **{slowest: 1.9, runner_up: 1.5})
    lshift_run(tmp_path, delays)
    post.lshift_delay(tmp_path)
    assert figures(capsys)["delay_ns"] == pytest.approx(1.9, abs=1e-3)


def test_lshift_delay_refuses_an_output_of_the_wrong_sense(tmp_path):
    lshift_run(tmp_path, KNOWN_NS, outb_follows_in=True)
    with pytest.raises(measure.MeasureError):
        post.lshift_delay(tmp_path)


def test_lshift_delay_fails_without_the_falling_output(tmp_path):
    lshift_run(tmp_path, KNOWN_NS, out_stays_high=True)
    with pytest.raises(measure.MeasureError):
        post.lshift_delay(tmp_path)


def test_lshift_delay_fails_without_outb(tmp_path):
    time = np.arange(0.0, 40e-9, 5e-12)
    write(tmp_path / "lshift_delay.dat", ["time", "v(in)", "v(out)", "v(dvdd)", "v(avdd)"],
          [time, 1.08 * edge(time, 2e-9, EDGE_S), 3.0 * edge(time, 3e-9), np.full_like(time, 1.08), np.full_like(time, 3.0)])
    with pytest.raises(measure.MeasureError):
        post.lshift_delay(tmp_path)


def divider_ramp(gain, points=6001):
    """vint held to 3 us and ramping at 20 V/ms after it; hg follows at gain, with a step at the release."""
    time = np.linspace(0, 54e-6, points)
    vint = 0.384 + measure.TARGET_SLOPE * np.clip(time - 3e-6, 0, None)
    hg = 0.384 + gain * (vint - 0.384) + np.where(time > 2e-6, 0.2e-3, 0.0)
    return time, vint, hg


@pytest.mark.parametrize("gain, error_pct", [(0.2505, 0.2), (0.2495, -0.2), (0.125, -50.0)])
def test_hgdivratio_reads_the_slope_ratio(tmp_path, capsys, gain, error_pct):
    time, vint, hg = divider_ramp(gain)
    write(tmp_path / "hgdiv_ratio.dat", ["time", "v(vint)", "v(hg)"], [time, vint, hg])
    post.hgdivratio(tmp_path)
    result = figures(capsys)
    assert result["g"] == pytest.approx(gain, rel=1e-5)
    assert result["g_error_pct"] == pytest.approx(error_pct, abs=1e-3)


def test_hgdivratio_takes_the_columns_by_name(tmp_path, capsys):
    time, vint, hg = divider_ramp(0.2505)
    write(tmp_path / "hgdiv_ratio.dat", ["time", "v(hg)", "v(vint)"], [time, hg, vint])
    post.hgdivratio(tmp_path)
    assert figures(capsys)["g_error_pct"] == pytest.approx(0.2, abs=1e-3)


def test_hgdivratio_refuses_a_vint_that_does_not_ramp(tmp_path):
    time, _, hg = divider_ramp(0.25)
    write(tmp_path / "hgdiv_ratio.dat", ["time", "v(vint)", "v(hg)"], [time, np.full_like(time, 0.384), hg])
    with pytest.raises(measure.MeasureError):
        post.hgdivratio(tmp_path)


def test_hgdivratio_refuses_a_short_run(tmp_path):
    time, vint, hg = divider_ramp(0.25)
    inside = time < 40e-6
    write(tmp_path / "hgdiv_ratio.dat", ["time", "v(vint)", "v(hg)"], [time[inside], vint[inside], hg[inside]])
    with pytest.raises(measure.MeasureError):
        post.hgdivratio(tmp_path)


def test_hgdivratio_refuses_a_garbled_table(tmp_path):
    time, vint, hg = divider_ramp(0.25, points=11)
    write(tmp_path / "hgdiv_ratio.dat", ["time", "v(vint)", "v(hg)"], [time, vint, hg])
    text = (tmp_path / "hgdiv_ratio.dat").read_text().splitlines()
    text[5] = text[5].replace(text[5].split()[2], "nan(ind)")
    (tmp_path / "hgdiv_ratio.dat").write_text("\n".join(text) + "\n")
    with pytest.raises(measure.MeasureError):
        post.hgdivratio(tmp_path)
    write(tmp_path / "hgdiv_ratio.dat", ["time", "v(vint)"], [time, vint])
    with pytest.raises(measure.MeasureError):
        post.hgdivratio(tmp_path)


def test_missing_data_fails(tmp_path):
    for bench in ("inl128", "start", "startup", "supply", "trim", "psrr", "stability", "lshiftdelay", "bufferpm",
                  "hgdivratio", "refdacwindow", "biasstart", "cmpshift"):
        with pytest.raises(measure.MeasureError):
            post.BENCHES[bench](tmp_path)


def test_main_exits_non_zero_on_missing_data(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        post.main(["post.py", "trim"])
    assert stop.value.code != 0


# WINDOW OF THE STRING
TOP, LOW, HG = 1.02368, 0.51184, 0.38388


def window_run(tau=20e-9, levels=(TOP, LOW, HG)):
    """vwin through the deck's three selector states, each settling with tau from the one before."""
    time = np.linspace(0, 6e-6, 6001)
    vwin = np.full_like(time, levels[0])
    for edge, before, after in ((2e-6, levels[0], levels[1]), (4e-6, levels[1], levels[2])):
        later = time > edge
        vwin[later] = after + (before - after) * np.exp(-(time[later] - edge) / tau)
    return time, vwin


def test_window_known_answer(tmp_path, capsys):
    time, vwin = window_run()
    write(tmp_path / "refdacwindow.dat", ["time", "v(vwin)", "v(vref)"], [time, vwin, np.full_like(time, TOP)])
    post.refdacwindow(tmp_path)
    result = figures(capsys)
    assert result["window_mv"] == pytest.approx(1e3 * (TOP - LOW), abs=1e-4)
    assert result["hg_window_mv"] == pytest.approx(1e3 * (LOW - HG), abs=1e-4)
    assert result["low_mv"] == pytest.approx(1e3 * LOW, abs=1e-4)


def test_window_takes_the_top_first(tmp_path, capsys):
    # the low tap held first and the top second gives a negative window, not the same one
    time, vwin = window_run(levels=(LOW, TOP, HG))
    write(tmp_path / "refdacwindow.dat", ["time", "v(vwin)"], [time, vwin])
    post.refdacwindow(tmp_path)
    assert figures(capsys)["window_mv"] == pytest.approx(-1e3 * (TOP - LOW), abs=1e-4)


def test_window_refuses_an_unsettled_tap(tmp_path):
    time, vwin = window_run(tau=0.5e-6)
    write(tmp_path / "refdacwindow.dat", ["time", "v(vwin)"], [time, vwin])
    with pytest.raises(measure.MeasureError):
        post.refdacwindow(tmp_path)


def test_window_refuses_a_short_or_garbled_run(tmp_path):
    time, vwin = window_run()
    short = time < 5e-6
    write(tmp_path / "refdacwindow.dat", ["time", "v(vwin)"], [time[short], vwin[short]])
    with pytest.raises(measure.MeasureError):
        post.refdacwindow(tmp_path)
    write(tmp_path / "refdacwindow.dat", ["time", "v(vref)"], [time, vwin])
    with pytest.raises(measure.MeasureError):
        post.refdacwindow(tmp_path)
    (tmp_path / "refdacwindow.dat").write_text("time v(vwin)\n0 1.02\n1e-6 nan-ish\n")
    with pytest.raises(measure.MeasureError):
        post.refdacwindow(tmp_path)


def test_window_holds_lie_in_the_deck_states():
    deck = (ROOT / "benches" / "refdac_window.sp").read_text()

    def edges(source):
        return [instant for instant, _ in pwl_points(deck, source)][1:]

    stop = float(re.search(r"^tran \S+ (\S+)u", deck, re.M).group(1)) * 1e-6
    win_falls, winhg_rises = edges("Vwin")[0], edges("Vwinhg")[0]
    assert edges("Vwinb")[0] == win_falls and edges("Vwinhgb")[0] == winhg_rises
    states = {"top": (0, win_falls), "low": (edges("Vwin")[1], winhg_rises), "hg": (edges("Vwinhg")[1], stop)}
    for name, (start, end) in post.WINDOW_HOLDS_S.items():
        assert states[name][0] + 1e-6 <= start < end < states[name][1], name


# BIAS START

BIAS_FINAL = 5e-6


def bias_run(path, current):
    time = np.linspace(0, 120e-6, 12001)
    write(path / "biasstart.dat", ["time", "i(Vsense)"], [time, current(time)])


def settling(start_error, tau):
    """Current that tracks the ramp, then decays from start_error (relative) after 100 us."""
    def current(time):
        after = np.clip(time - 100e-6, 0, None)
        ramp = BIAS_FINAL * np.clip(time / 100e-6, 0, 1)
        return np.where(time < 100e-6, ramp, BIAS_FINAL * (1 + start_error * np.exp(-after / tau)))
    return current


@pytest.mark.parametrize("start_error", [0.1, -0.1])
def test_biasstart_known_answer_from_either_side(tmp_path, capsys, start_error):
    # 10% decays into the 1% band after tau ln 10
    bias_run(tmp_path, settling(start_error, 0.3e-6))
    post.biasstart(tmp_path)
    result = figures(capsys)
    assert result["settle_us"] == pytest.approx(0.3 * np.log(10), abs=0.02)
    assert result["final_ua"] == pytest.approx(5.0, rel=1e-4)


def test_biasstart_settled_during_the_ramp_reads_zero(tmp_path, capsys):
    bias_run(tmp_path, settling(0.005, 0.3e-6))
    post.biasstart(tmp_path)
    assert figures(capsys)["settle_us"] == 0


@pytest.mark.parametrize("first, second", [(0.05, 0.02), (0.02, 0.05)])
def test_biasstart_takes_the_last_excursion(tmp_path, capsys, first, second):
    def current(time):
        value = np.full_like(time, BIAS_FINAL)
        value[(time >= 100.4e-6) & (time < 100.6e-6)] *= 1 + first
        value[(time >= 101.4e-6) & (time < 101.6e-6)] *= 1 - second
        return value
    bias_run(tmp_path, current)
    post.biasstart(tmp_path)
    assert figures(capsys)["settle_us"] == pytest.approx(1.6, abs=0.011)


@pytest.mark.parametrize("current", [
    lambda time: np.full_like(time, 0.2e-9),                               # stuck at zero current
    lambda time: np.full_like(time, -BIAS_FINAL),                          # sensed the wrong way round
    lambda time: BIAS_FINAL * (1 + 0.05 * np.sin(2 * np.pi * time / 1e-6)),  # never settles
])
def test_biasstart_refuses_a_bias_that_does_not_settle(tmp_path, current):
    bias_run(tmp_path, current)
    with pytest.raises(measure.MeasureError):
        post.biasstart(tmp_path)


def test_biasstart_refuses_garbled_data(tmp_path):
    (tmp_path / "biasstart.dat").write_text("time i(Vsense)\n0 0\n1e-6 nan-ish\n")
    with pytest.raises(measure.MeasureError):
        post.biasstart(tmp_path)


def test_biasstart_without_its_column_fails(tmp_path):
    time = np.linspace(0, 120e-6, 1201)
    write(tmp_path / "biasstart.dat", ["time", "i(Vbuf)"], [time, np.full_like(time, BIAS_FINAL)])
    with pytest.raises(measure.MeasureError):
        post.biasstart(tmp_path)


def comparator_run(trips, falling=(), glitch=None):
    """Columns of the shift bench whose output rises where the ramp passes each reference plus its trip."""
    time = np.linspace(0, 17.5e-6, 17501)
    reference = np.where(time < 9.00015e-6, 0.512, 1.024)
    ramp = np.select([time < 3e-6, time < 8e-6, time < 9e-6, time < 12e-6],
                     [0.462, 0.462 + 20e3 * (time - 3e-6), 0.562, 0.974], 0.974 + 20e3 * (time - 12e-6))
    out = np.zeros_like(time)
    for start, stop, trip in ((3e-6, 9e-6, trips[0]), (12e-6, 17.5e-6, trips[1])):
        level = 0.512 if stop < 10e-6 else 1.024
        out[(time >= start) & (time < stop) & (ramp > level + trip)] = 1.2
    for start, stop in falling:
        out[(time >= start) & (time < stop)] = 1.2
    if glitch is not None:
        out[(time >= glitch) & (time < glitch + 50e-9)] = 1.2
    return time, ramp, reference, out


def write_comparator(path, columns):
    time, ramp, reference, out = columns
    write(path / "cmpshift.dat", ["time", "v(ramp)", "v(inn)", "v(out)", "v(dvdd)"],
          [time, ramp, reference, out, np.full_like(time, 1.2)])


@pytest.mark.parametrize("trips", [(3.0e-3, 3.4e-3), (3.4e-3, 3.0e-3)])
def test_cmpshift_known_answer_either_way(tmp_path, capsys, trips):
    write_comparator(tmp_path, comparator_run(trips))
    post.cmpshift(tmp_path)
    result = figures(capsys)
    assert result["trip_low_mv"] == pytest.approx(1e3 * trips[0], abs=0.03)
    assert result["trip_high_mv"] == pytest.approx(1e3 * trips[1], abs=0.03)
    assert result["shift_mv"] == pytest.approx(1e3 * (trips[1] - trips[0]), abs=0.05)


def test_cmpshift_takes_the_rising_edge_only(tmp_path, capsys):
    # out starts high and falls at 1 us, which must not count as a trip
    write_comparator(tmp_path, comparator_run((2.0e-3, 2.5e-3), falling=[(0.0, 1e-6)]))
    post.cmpshift(tmp_path)
    result = figures(capsys)
    assert result["trip_low_mv"] == pytest.approx(2.0, abs=0.03)
    assert result["shift_mv"] == pytest.approx(0.5, abs=0.05)


def test_cmpshift_refuses_a_second_rising_edge(tmp_path):
    write_comparator(tmp_path, comparator_run((2.0e-3, 2.5e-3), glitch=10.5e-6))
    with pytest.raises(measure.MeasureError):
        post.cmpshift(tmp_path)


def test_cmpshift_refuses_a_ramp_that_never_trips(tmp_path):
    write_comparator(tmp_path, comparator_run((2.0e-3, 80e-3)))
    with pytest.raises(measure.MeasureError):
        post.cmpshift(tmp_path)


def test_cmpshift_refuses_missing_and_garbled_data(tmp_path):
    with pytest.raises(measure.MeasureError):
        post.cmpshift(tmp_path)
    (tmp_path / "cmpshift.dat").write_text("time v(ramp) v(inn) v(out) v(dvdd)\n0 0.46 0.512 nan 1.2\n1e-9 0.46 0.512\n")
    with pytest.raises(measure.MeasureError):
        post.cmpshift(tmp_path)
    write(tmp_path / "cmpshift.dat", ["time", "v(ramp)", "v(out)", "v(dvdd)"], [np.arange(3.0), np.zeros(3), np.zeros(3), np.ones(3)])
    with pytest.raises(measure.MeasureError):
        post.cmpshift(tmp_path)
