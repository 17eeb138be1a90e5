"""The start-up search of the calibration logic, run on per-code slope data."""

import numpy as np

import measure

WINDOW_V = 0.512
TARGET_COUNT = 512
PASS_BAND = (505, 519)
SATURATED = 1023


def window_count(slope):
    """Clocks that a ramp of this slope takes across the 512 mV window, as the counter holds them."""
    if not np.isfinite(slope) or slope <= 0:
        return SATURATED
    return min(SATURATED, int(round(WINDOW_V / (slope * measure.CLOCK_S))))


def run(slopes):
    """Six trials MSB first, keeping a bit while the ramp is not slow, then trials at k and k+1."""
    slopes = np.asarray(slopes, dtype=float)
    if slopes.shape != (64,):
        raise measure.MeasureError("the search needs a slope for each of the 64 codes")
    code = 0
    for bit in range(5, -1, -1):
        trial = code | (1 << bit)
        if window_count(slopes[trial]) <= TARGET_COUNT:
            code = trial
    finals = [code] + ([code + 1] if code < 63 else [])
    counts = [window_count(slopes[final]) for final in finals]
    distances = [abs(count - TARGET_COUNT) for count in counts]
    keep = 0 if distances[0] <= distances[-1] else len(finals) - 1
    count = counts[keep]
    return {"code": finals[keep], "count": count,
            "fail": int(not PASS_BAND[0] <= count <= PASS_BAND[1])}
