import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import cal  # noqa: E402
import measure  # noqa: E402

UNIT = 10.88e3


def ideal_blocks(capacitance=10e-12):
    """An ideal macro: 256 mV across 94 + k units, no level terms, exact taps, a plain comparator."""
    level = np.linspace(0.3, 1.6, 14)
    return {
        "current": 0.256 / ((94 + np.arange(64)) * UNIT),
        "start": 0.32 + 0.008 * np.arange(16),
        "buffer": (level, np.zeros_like(level)),
        "capacitance": capacitance,
        "level_a": 0.0,
        "level_b": 0.0,
        "ota_offset": 0.0,
        "window_low": 0.512,
        "window_high": 1.024,
        "offset_low": 0.0,
        "offset_high": 0.0,
        "hysteresis": 2e-3,
        "delay": 100e-9,
    }


def search(folder, blocks_text):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog or vvp not found")
    (folder / "blocks.dat").write_text(blocks_text)
    return cal.run_search(folder)


def test_ideal_macro_ramps_at_its_own_slope(tmp_path):
    blocks = ideal_blocks()
    cal.write_blocks(tmp_path / "blocks.dat", blocks)
    figures = search(tmp_path, (tmp_path / "blocks.dat").read_text())
    code = int(figures["code"])
    slope = blocks["current"][code] / blocks["capacitance"]
    # 512 counts want 1.28 Mohm, 23.6 units over 94, so the search keeps 23 or 24
    assert code in (23, 24)
    assert abs(figures["count"] - 0.512 / (slope * measure.CLOCK_S)) <= 1
    ramp = cal.ramp_figures(measure.read_table(tmp_path / "model_ramp.dat"), figures["release_s"])
    assert ramp["slope"] == pytest.approx(slope, rel=1e-5)
    assert ramp["inl_mv"] < 1e-4


def test_larger_capacitance_takes_a_smaller_code(tmp_path):
    cal.write_blocks(tmp_path / "blocks.dat", ideal_blocks(capacitance=8.5e-12))
    figures = search(tmp_path, (tmp_path / "blocks.dat").read_text())
    # RC 15% low needs about 1.176 x 1.28 Mohm, 138 units
    assert 42 <= figures["code"] <= 46


def test_missing_key_fails(tmp_path):
    cal.write_blocks(tmp_path / "blocks.dat", ideal_blocks())
    text = "\n".join(line for line in (tmp_path / "blocks.dat").read_text().splitlines()
                     if not line.startswith("delay"))
    with pytest.raises(Exception, match="search on the model failed"):
        search(tmp_path, text + "\n")


def test_garbled_value_fails(tmp_path):
    cal.write_blocks(tmp_path / "blocks.dat", ideal_blocks())
    text = (tmp_path / "blocks.dat").read_text().replace("capacitance 1.0", "capacitance x.0")
    with pytest.raises(Exception, match="search on the model failed"):
        search(tmp_path, text)
