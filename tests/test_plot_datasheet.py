import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPTS = Path(__file__).resolve().parents[1] / "scripts"
sys.path.insert(0, str(SCRIPTS))
import cal  # noqa: E402
import measure  # noqa: E402
import plot_datasheet  # noqa: E402

PLOTS = ("trim.png", "noise.png", "loops.png", "model.png")
MODEL_RELEASE_S = 259.775e-6
BOW = 4.6e6            # V/s^2, about 2 mV at the ends of the 1024-clock fit
HG_SCALE = 0.25        # ramp_hg's slope, bow and noise against ramp_out's


def write(path, names, columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    rows = np.column_stack(columns)
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{x:.12g}" for x in row) for row in rows) + "\n")


def probe_runs(frequency, gain):
    """Tian probe quantities of a source -T v(load) behind 1 ohm into 1 Gohm."""
    out_impedance, load = 1.0, 1e9
    v_load = 1.0 / (1.0 + gain + out_impedance / load)
    v_drive = v_load - 1.0
    node = 1.0 / ((1.0 + gain) / out_impedance + 1.0 / load)
    return v_drive, v_load, node / load


def two_poles(frequency):
    return 1e4 / (1 + 1j * frequency / 1e2) / (1 + 1j * frequency / 1e6)


def bowed_ramp(release, bow=BOW, step=10e-9):
    """Time, ramp_out and ramp_hg, each a parabola from its release."""
    time = np.arange(0.0, release + cal.SETTLE_S + 60e-6, step)
    after = np.maximum(time - release, 0.0)
    ramp = 0.4 + measure.TARGET_SLOPE * after + bow * after ** 2
    return time, ramp, 0.4 + HG_SCALE * (ramp - 0.4)


def noise_density(frequency, scale):
    return scale * 2e-7 / np.sqrt(1 + frequency / 1e5)


def drop_column(path, name):
    rows = [line.split() for line in path.read_text().splitlines()]
    keep = [index for index, field in enumerate(rows[0]) if field != name]
    path.write_text("\n".join(" ".join(row[index] for index in keep) for row in rows) + "\n")


# SYNTHETIC RUN FOLDER

@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "spec"
    codes = np.arange(64)
    frequency = np.logspace(2, 9, 281)
    v_drive, v_load, i_load = probe_runs(frequency, two_poles(frequency))
    for scale, corner in zip((1.0, 1.1, 0.9), plot_datasheet.CORNERS):
        write(folder / "trim" / corner / "trim.dat", ["code", "excess"], [codes, np.full(64, 500.0 * scale)])
        noise = np.logspace(4, 6, 101)
        write(folder / "noise" / corner / "noise.dat", ["frequency", "noise1.onoise_spectrum"],
              [noise, noise_density(noise, scale)])
        write(folder / "noise" / corner / "noise_hg.dat", ["frequency", "noise1.onoise_spectrum"],
              [noise, noise_density(noise, HG_SCALE * scale)])
        for name in plot_datasheet.LOOPS:
            write(folder / "stability" / corner / f"{name}_voltage.dat",
                  ["frequency", "drive_re", "drive_im", "load_re", "load_im"],
                  [frequency, v_drive.real, v_drive.imag, v_load.real, v_load.imag])
            write(folder / "stability" / corner / f"{name}_current.dat", ["frequency", "current_re", "current_im"],
                  [frequency, i_load.real, i_load.imag])

    cal_folder = folder / "cal" / "tt"
    write(cal_folder / "model_ramp.dat", ["time", "ramp_out", "ramp_hg"], bowed_ramp(MODEL_RELEASE_S))
    write(cal_folder / "ramp1024.dat", ["time", "v(ramp_out)", "v(ramp_hg)"],
          bowed_ramp(cal.RAMP_RELEASE_S, bow=-BOW))
    (cal_folder / "search.log").write_text(
        f"code = 23\ncount = 511\ndone = 1\nfail = 0\ncount_hg = 512\nfail_hg = 0\nsearch_us = 259.775\n"
        f"release_s = {MODEL_RELEASE_S:.9e}\noutside_table = 0\n")
    return folder


# PLOTS

def test_writes_the_four_plots(run, tmp_path):
    out = tmp_path / "plots"
    result = subprocess.run([sys.executable, str(SCRIPTS / "plot_datasheet.py"), str(run), str(out)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    for name in PLOTS:
        size = (out / name).stat().st_size
        assert 5e3 < size < 100e3, name


def test_model_deviation_of_a_parabola(run):
    data = plot_datasheet.model_data(run)
    length = cal.FULL_CLOCKS * measure.CLOCK_S
    clocks, deviation = data["model"]
    assert clocks[0] == 0 and clocks[-1] == cal.FULL_CLOCKS
    # the best-fit line of a parabola lies k T^2 / 6 from it at the ends and k T^2 / 12 at the middle
    assert deviation[0] == pytest.approx(1e3 * BOW * length ** 2 / 6, rel=2e-3)
    assert deviation[-1] == pytest.approx(deviation[0], rel=1e-6)
    assert deviation[cal.FULL_CLOCKS // 2] == pytest.approx(-1e3 * BOW * length ** 2 / 12, rel=2e-3)
    assert data["transistors"][1][0] == pytest.approx(-deviation[0], rel=1e-6)


def test_model_deviation_of_ramp_hg(run):
    data = plot_datasheet.model_data(run)
    deviation = data["model"][1]
    assert data["model_hg"][1] == pytest.approx(HG_SCALE * deviation, abs=1e-6)
    assert data["transistors_hg"][1][0] == pytest.approx(-HG_SCALE * deviation[0], rel=1e-6)


def test_noise_rms_of_a_known_density(run):
    data = plot_datasheet.noise_data(run)
    # the density squared is 4e-14 / (1 + f / 1e5), which integrates to 4e-9 ln(1 + f / 1e5)
    for ramp, scale in (("ramp_out", 1.0), ("ramp_hg", HG_SCALE)):
        frequency, density, band, whole = data[ramp, "tt"]
        assert band == pytest.approx(scale * np.sqrt(4e-9 * np.log(2.0 / 1.1)), rel=1e-3)
        assert whole == pytest.approx(scale * np.sqrt(4e-9 * np.log(11.0 / 1.1)), rel=1e-3)


def test_loop_margin_of_two_poles(run):
    data = plot_datasheet.loop_data(run)
    frequency, magnitude, phase, margin, crossing = data["ota", "tt"]
    # crossing where f^2 (1 + f^2/1e12) = 1e12, so f = 786 kHz and the margin is 51.8 deg
    assert margin == pytest.approx(51.83, abs=0.3)
    assert crossing == pytest.approx(786e3, rel=0.01)
    assert np.interp(np.log10(crossing), np.log10(frequency), magnitude) == pytest.approx(0.0, abs=0.05)
    assert np.interp(np.log10(crossing), np.log10(frequency), phase) == pytest.approx(margin - 180, abs=0.1)


def test_trim_ratio_adds_back_the_nominal_units(run):
    curves, limits = plot_datasheet.trim_data(run)
    codes, resistance, figures = curves["tt"]
    assert resistance[0] == pytest.approx(94 * 10.88e3 + 500.0)
    assert figures["code63_ratio"] == pytest.approx((157 * 10.88e3 + 500.0) / 1.28e6)
    assert limits == [0.80, 1.333]


# BAD RUNS

@pytest.mark.parametrize("victim", ["noise/ss_cold/noise.dat", "stability/ff_hot/buffer_current.dat",
                                    "cal/tt/search.log", "trim/tt"])
def test_missing_data_stops_the_script(run, tmp_path, victim):
    path = run / victim
    if path.is_dir():
        for child in path.iterdir():
            child.unlink()
        path.rmdir()
    else:
        path.unlink()
    out = tmp_path / "plots"
    with pytest.raises(SystemExit, match=victim.split("/")[-1]):
        plot_datasheet.main(["plot_datasheet.py", str(run), str(out)])
    assert not any(out.glob("*.png"))


@pytest.mark.parametrize("victim, message", [
    ("noise/ff_hot/noise_hg.dat", "noise_hg.dat: missing"),
    ("stability/tt/buffer_hg_voltage.dat", "buffer_hg_voltage.dat: missing"),
    ("stability/ss_cold/buffer_hg_current.dat", "buffer_hg_current.dat: missing"),
    ("cal/tt/model_ramp.dat:ramp_hg", "model_ramp.dat: no column ramp_hg"),
    ("cal/tt/ramp1024.dat:v(ramp_hg)", r"ramp1024.dat: no column v\(ramp_hg\)"),
])
def test_missing_ramp_hg_data_stops_the_script(run, tmp_path, victim, message):
    name, _, column = victim.partition(":")
    if column:
        drop_column(run / name, column)
    else:
        (run / name).unlink()
    out = tmp_path / "plots"
    with pytest.raises(SystemExit, match=message):
        plot_datasheet.main(["plot_datasheet.py", str(run), str(out)])
    assert not any(out.glob("*.png"))


def test_missing_column_names_the_file(run):
    path = run / "noise" / "tt" / "noise.dat"
    write(path, ["frequency", "onoise_spectrum"], [np.logspace(4, 6, 11), np.full(11, 1e-7)])
    with pytest.raises(measure.MeasureError, match="noise.dat.*no column noise1.onoise_spectrum"):
        plot_datasheet.noise_data(run)


def test_garbled_data_raises(run):
    path = run / "cal" / "tt" / "ramp1024.dat"
    path.write_text(path.read_text().replace("e-", "x-", 1))
    with pytest.raises(measure.MeasureError, match="ramp1024.dat"):
        plot_datasheet.model_data(run)
