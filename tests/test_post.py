import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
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
    write(tmp_path / "psrr.dat", ["code", "ripple"], [np.arange(64), ripple])
    post.psrr(tmp_path)
    result = figures(capsys)
    assert result["worst_code"] == worst_code
    assert result["psrr_db"] == pytest.approx(-20 * np.log10(0.009), rel=1e-5)
    assert result["psrr_code0_db"] == pytest.approx(60.0)


def test_supply_known_answer(tmp_path, capsys):
    time = np.linspace(0, 70e-6, 7001)
    idd = np.select([time < 5e-6, time < 9e-6], [4e-9, 1.0], 230e-6)   # power-down, power-up, ramping
    write(tmp_path / "supply.dat", ["time", "idd"], [time, idd])
    post.supply(tmp_path)
    result = figures(capsys)
    assert result["idd_ma"] == pytest.approx(0.23, rel=1e-3)
    assert result["powerdown_ua"] == pytest.approx(0.004, rel=1e-3)


def test_start_sees_each_error(tmp_path, capsys):
    time = np.linspace(0, 72e-6, 72001)
    held = 0.440
    slope = measure.TARGET_SLOPE
    delay = 200e-9
    out = np.full_like(time, held)
    ramping = (time > 10e-6 + delay) & (time < 61.2e-6)
    out[ramping] = held + 0.3e-3 + slope * (time[ramping] - 10e-6 - delay)
    out[time < 3.5e-6] += 0.8e-3                       # power-up still 0.8 mV off at 3 us
    after = (time >= 61.2e-6) & (time < 63.5e-6)
    out[after] = held + 0.1e-3                         # 0.1 mV off at 63.2 us
    out[time < 1.5e-6] = -2e-3                         # power-down level, below avss
    vint = out.copy()
    vint[ramping] += slope * delay                     # the buffer lags by its delay
    x = np.full_like(time, 0.384)
    x[ramping] -= 0.25e-3                              # the OTA holds x lower while it ramps
    write(tmp_path / "start.dat", ["time", "v(ramp_out)", "v(xdut.vint)", "v(xdut.x)"], [time, out, vint, x])
    post.start(tmp_path)
    result = figures(capsys)
    assert result["powerdown_mv"] == pytest.approx(2.0, abs=1e-6)
    assert result["loop_lag_mv"] == pytest.approx(0.25, abs=1e-6)
    assert result["powerup_mv"] == pytest.approx(0.8, abs=1e-3)
    assert result["after_ramp_mv"] == pytest.approx(0.1, abs=1e-3)
    assert result["release_mv"] == pytest.approx(0.3, abs=2e-3)
    assert result["buffer_delay_ns"] == pytest.approx(200, rel=1e-3)
    assert result["settle_mv"] == pytest.approx(0.8, abs=1e-3)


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


def test_loop_from_known_probe_data(tmp_path, capsys):
    frequency = np.logspace(2, 9, 281)
    gain = 1e4 / (1 + 1j * frequency / 1e2)
    # ideal probe: the drive node is stiff, so T_v = T and T_i is infinite in the limit
    load = np.ones_like(frequency, dtype=complex) / (1 + gain)
    drive = load - 1
    into_load = np.full_like(frequency, 1e-12, dtype=complex)
    write(tmp_path / "ota_voltage.dat", ["frequency", "drive_re", "drive_im", "load_re", "load_im"],
          [frequency, drive.real, drive.imag, load.real, load.imag])
    write(tmp_path / "ota_current.dat", ["frequency", "current_re", "current_im"],
          [frequency, into_load.real, into_load.imag])
    post.loop(tmp_path, "ota")
    result = figures(capsys)
    assert result["ota_pm_deg"] == pytest.approx(90, abs=0.5)
    assert result["ota_ugf_mhz"] == pytest.approx(1.0, rel=0.01)


def test_missing_data_fails(tmp_path):
    for bench in ("inl128", "start", "startup", "supply", "trim", "psrr", "stability"):
        with pytest.raises(measure.MeasureError):
            post.BENCHES[bench](tmp_path)


def test_main_exits_non_zero_on_missing_data(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        post.main(["post.py", "trim"])
    assert stop.value.code != 0
