import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import measure  # noqa: E402
import search  # noqa: E402


def slopes(rc_factor, unit=10.88e3):
    """Slope per code of an integrator whose RC is rc_factor times typical."""
    resistance = (94 + np.arange(64)) * unit
    return measure.TARGET_SLOPE * measure.TYPICAL_RTRIM / (resistance * rc_factor)


def test_count_known_answer():
    assert search.window_count(measure.TARGET_SLOPE) == 512
    assert search.window_count(measure.TARGET_SLOPE / 2) == 1023
    assert search.window_count(measure.TARGET_SLOPE * 2) == 256
    assert search.window_count(0.0) == 1023


def test_typical_lands_near_code_24():
    result = search.run(slopes(1.0))
    # 1.28 Mohm / 10.88 kohm - 94 = 23.6
    assert result["code"] == 24
    assert result["fail"] == 0
    assert abs(result["count"] - 512) <= 3


@pytest.mark.parametrize("rc_factor, code", [(0.80, 53), (1.2, 4)])
def test_corners_of_the_range(rc_factor, code):
    result = search.run(slopes(rc_factor))
    assert result["code"] == code
    assert result["fail"] == 0


def test_out_of_range_sets_fail():
    assert search.run(slopes(0.6))["fail"] == 1
    slow = search.run(slopes(2.5))
    assert slow["code"] == 0 and slow["fail"] == 1 and slow["count"] == 1023


def counts_to_slopes(counts):
    return search.WINDOW_V / (measure.CLOCK_S * np.asarray(counts, dtype=float))


def test_final_trials_keep_the_nearer_count_above():
    # the bits settle on 27 (count 509); 28 counts 513, which is nearer
    result = search.run(counts_to_slopes(401 + 4 * np.arange(64)))
    assert (result["code"], result["count"]) == (28, 513)


def test_final_trials_keep_the_nearer_count_below():
    # the bits settle on 27 (count 511); 28 counts 515, so 27 stays
    result = search.run(counts_to_slopes(403 + 4 * np.arange(64)))
    assert (result["code"], result["count"]) == (27, 511)


def test_search_refuses_short_data():
    with pytest.raises(measure.MeasureError):
        search.run(np.ones(63))
