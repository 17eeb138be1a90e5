import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import cal  # noqa: E402
import measure  # noqa: E402


def write(path, names, columns):
    rows = np.column_stack(columns)
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{x:.12g}" for x in row) for row in rows) + "\n")


def make_data(folder, capacitance=11e-12, codes=np.arange(64)):
    current = 0.256 / ((94 + np.arange(64)) * 10.88e3)
    write(folder / "current.dat", ["code", "current"], [codes, current])
    time = np.linspace(0, 12e-6, 12001)
    ramp = 0.384 + current[cal.RAMP_CODE] / capacitance * np.clip(time - cal.RELEASE_S, 0, None)
    write(folder / "ramp.dat", ["time", "v(ramp_out)"], [time, ramp])
    return current


def test_slopes_known_answer(tmp_path):
    current = make_data(tmp_path, capacitance=11e-12)
    slopes = cal.slopes(tmp_path)
    assert slopes == pytest.approx(current / 11e-12, rel=1e-6)
    # a larger code is a slower ramp
    assert slopes[0] > slopes[63]


def test_slopes_refuse_codes_out_of_order(tmp_path):
    make_data(tmp_path, codes=np.arange(64)[::-1])
    with pytest.raises(measure.MeasureError):
        cal.slopes(tmp_path)


def test_slopes_refuse_a_capacitance_off_by_far(tmp_path):
    make_data(tmp_path, capacitance=30e-12)
    with pytest.raises(measure.MeasureError):
        cal.slopes(tmp_path)


def test_slopes_refuse_missing_ramp(tmp_path):
    make_data(tmp_path)
    (tmp_path / "ramp.dat").unlink()
    with pytest.raises(measure.MeasureError):
        cal.slopes(tmp_path)
