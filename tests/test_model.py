import re
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import cal  # noqa: E402
import measure  # noqa: E402

UNIT = 10.88e3
SCALARS = ("capacitance", "level_a", "level_b", "ota_offset", "window_low", "window_high", "window_hg", "offset_low",
           "offset_high", "hysteresis", "delay", "gain_hg")


def ideal_blocks(capacitance=10e-12):
    """An ideal macro: 256 mV across 94 + k units, no level terms, exact taps, a plain comparator, g = 1/4."""
    level = np.linspace(0.3, 1.6, 14)
    level_hg = np.linspace(0.3, 0.8, 6)
    return {
        "current": 0.256 / ((94 + np.arange(64)) * UNIT),
        "start": 0.32 + 0.008 * np.arange(16),
        "buffer": (level, np.zeros_like(level)),
        "buffer_hg": (level_hg, np.zeros_like(level_hg)),
        "capacitance": capacitance,
        "level_a": 0.0,
        "level_b": 0.0,
        "ota_offset": 0.0,
        "window_low": 0.512,
        "window_high": 1.024,
        "window_hg": 0.384,
        "offset_low": 0.0,
        "offset_high": 0.0,
        "hysteresis": 2e-3,
        "delay": 100e-9,
        "gain_hg": 0.25,
    }


def block_text(blocks):
    """The block file in the model's format, one key a line."""
    lines = [f"current {code} {value:.9e}" for code, value in enumerate(blocks["current"])]
    lines += [f"start {code} {value:.9e}" for code, value in enumerate(blocks["start"])]
    for key in ("buffer", "buffer_hg"):
        lines += [f"{key} {level:.9e} {error:.9e}" for level, error in zip(*blocks[key])]
    lines += [f"{key} {blocks[key]:.9e}" for key in SCALARS]
    return "\n".join(lines) + "\n"


def search(folder, text):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog or vvp not found")
    (folder / "blocks.dat").write_text(text)
    return cal.run_search(folder)


def search_log_figure(folder, name):
    match = re.search(rf"^{name} = (\d+)$", (folder / "search.log").read_text(), re.M)
    assert match, f"search.log has no {name} line"
    return int(match.group(1))


# SEARCH

def test_ideal_macro_ramps_at_its_own_slope(tmp_path):
    blocks = ideal_blocks()
    figures = search(tmp_path, block_text(blocks))
    code = int(figures["code"])
    slope = blocks["current"][code] / blocks["capacitance"]
    # 512 counts want 1.28 Mohm, 23.6 units over 94, so the search keeps 23 or 24
    assert code in (23, 24)
    assert abs(figures["count"] - 0.512 / (slope * measure.CLOCK_S)) <= 1
    ramp = cal.ramp_figures(measure.read_table(tmp_path / "model_ramp.dat"), figures["release_s"])
    assert ramp["slope"] == pytest.approx(slope, rel=1e-5)
    assert ramp["inl_mv"] < 1e-4


def test_ramp_hg_runs_at_a_quarter_of_the_slope(tmp_path):
    blocks = ideal_blocks()
    figures = search(tmp_path, block_text(blocks))
    table = measure.read_table(tmp_path / "model_ramp.dat")
    ramp_out = cal.ramp_figures(table, figures["release_s"])
    ramp_hg = cal.ramp_figures(table, figures["release_s"], "ramp_hg")
    assert ramp_hg["slope"] == pytest.approx(0.25 * ramp_out["slope"], rel=1e-6)
    assert ramp_hg["inl_mv"] < 1e-4
    # 128 mV of ramp_hg is 512 mV of the integrator, the same span as the main window
    assert abs(search_log_figure(tmp_path, "count_hg") - figures["count"]) <= 1
    assert search_log_figure(tmp_path, "fail_hg") == 0


def test_larger_capacitance_takes_a_smaller_code(tmp_path):
    figures = search(tmp_path, block_text(ideal_blocks(capacitance=8.5e-12)))
    # RC 15% low needs about 1.176 x 1.28 Mohm, 138 units
    assert 42 <= figures["code"] <= 46


# FILE READER

def without(text, key):
    return "".join(line + "\n" for line in text.splitlines() if line.split()[0] != key)


@pytest.mark.parametrize("key", ["delay", "gain_hg", "window_hg", "buffer_hg"])
def test_missing_key_fails(tmp_path, key):
    text = without(block_text(ideal_blocks()), key)
    with pytest.raises(Exception, match="search on the model failed"):
        search(tmp_path, text)


@pytest.mark.parametrize("old, new", [
    ("capacitance 1.0", "capacitance x.0"),
    ("gain_hg 2.5", "gain_hg x.5"),
    ("window_hg 3.84", "window_hg 3,84"),
    ("buffer_hg 3.000000000e-01 0.0", "buffer_hg 3.000000000e-01 x.0"),
    ("buffer_hg 3.000000000e-01 0.000000000e+00", "buffer_hg 3.000000000e-01"),
])
def test_garbled_value_fails(tmp_path, old, new):
    text = block_text(ideal_blocks())
    assert old in text
    with pytest.raises(Exception, match="search on the model failed"):
        search(tmp_path, text.replace(old, new, 1))


@pytest.mark.parametrize("points", [
    np.array([0.3]),
    np.array([0.3, 0.5, 0.5, 0.8]),
    np.array([0.3, 0.6, 0.5, 0.8]),
    np.linspace(0.3, 0.8, 257),
])
def test_broken_hg_sweep_fails(tmp_path, points):
    blocks = ideal_blocks()
    blocks["buffer_hg"] = (points, np.zeros_like(points))
    with pytest.raises(Exception, match="search on the model failed"):
        search(tmp_path, block_text(blocks))


def test_gain_hg_out_of_range_fails(tmp_path):
    blocks = ideal_blocks()
    blocks["gain_hg"] = 0.0
    with pytest.raises(Exception, match="search on the model failed"):
        search(tmp_path, block_text(blocks))
