#!/usr/bin/env python3
"""Plots the power-up search and the first ramp of a whole-macro run."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import cosim  # noqa: E402
import measure  # noqa: E402


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: plot_whole.py RUN_FOLDER OUT.png")
    try:
        table = measure.read_table(Path(argv[1]) / "whole.dat")
        figures = cosim.ramp_figures(table)
    except measure.MeasureError as error:
        sys.exit(f"plot_whole: {error}")
    time = measure.column(table, "time") * 1e6
    codes = [cosim.bus(table, "tc", 6, index) for index in range(len(time))]

    figure, (ramp, code) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5), dpi=90)
    ramp.plot(time, measure.column(table, "v(ramp_out)"), lw=0.8, label="ramp_out")
    ramp.plot(time, measure.column(table, "v(ramp_hg)"), lw=0.8, label="ramp_hg")
    ramp.plot(time, 0.6 * (measure.column(table, "v(cmp)") > 0.6) + 0.2, lw=0.5, color="0.6", label="comparator")
    ramp.set_ylabel("V")
    ramp.legend(loc="upper left", fontsize=8)
    code.step(time, codes, where="post", lw=0.8)
    code.set_ylabel("trim code")
    code.set_xlabel("time after power-up (us)")
    figure.suptitle(f"Whole macro on transistors, tt (every block extracted): code {figures['code']}, "
                    f"count {figures['count']}, slope {figures['slope_err_pct']:+.2f}%\n"
                    f"check trial count {figures['count_hg']}, ramp_hg slope {figures['hg_slope_err_pct']:+.2f}%",
                    fontsize=8)
    figure.tight_layout()
    figure.savefig(argv[2])


if __name__ == "__main__":
    main(sys.argv)
