#!/usr/bin/env python3
"""Trim search on per-code slope data from block simulations, then the whole macro at the chosen code."""

import sys

import numpy as np

import cosim
import measure
import search

STOP_S = 14e-6   # forced load, 2 us of reset, 2 us and 128 clocks of ramp


def blocks_deck():
    """The macro held in reset gives the voltage across Rtrim, the array alone its resistance per code."""
    return f"""skiramp per-code slope data
.include {cosim.corner_file('SIGNOFF_HEADER')}
.include {cosim.corner_file('SIGNOFF_NETLIST')}
.include {cosim.ROOT}/analog/integrator.sp
.include {cosim.ROOT}/analog/skiramp.sp
.include {cosim.ROOT}/benches/supplies.inc
.include {cosim.ROOT}/benches/trimbench.inc

* MACRO HELD IN RESET: start code 8, trim code 24
Xdut avdd 0 dvdd 0 vref ramp_out dvdd 0 0 0 dvdd 0 0 0 dvdd dvdd 0 dvdd 0 0 cmp skiramp
Cload ramp_out 0 5p

* INTEGRATING CAPACITOR
Xcap ctop 0 intcap
Vcap ctop 0 dc 0.4 ac 1

.control
* made before any analysis, so that they outlive each analysis' own plot
let across = 0
let cint = 0
.include {cosim.ROOT}/benches/trimsweep.inc
op
let across = v(xdut.x) - v(xdut.vlo)
ac lin 1 100k 100k
let cint = imag(-i(Vcap)) / (2 * pi * 100e3)
echo "across cint" > blocks.dat
echo "$&across $&cint" >> blocks.dat
.endc
.end
"""


def slopes(folder):
    trim = measure.read_table(folder / "trim.dat")
    codes = measure.column(trim, "code")
    if not np.array_equal(codes, np.arange(64)):
        raise measure.MeasureError("trim data does not hold codes 0 to 63 in order")
    resistance = measure.column(trim, "excess") + (94 + codes) * 10.88e3
    blocks = measure.read_table(folder / "blocks.dat")
    across, cint = measure.column(blocks, "across")[0], measure.column(blocks, "cint")[0]
    if not (0.2 < across < 0.3 and 5e-12 < cint < 15e-12):
        raise measure.MeasureError(f"block data out of range: across {across} V, cint {cint} F")
    return across / (resistance * cint)


def main():
    folder = cosim.run_folder()
    try:
        cosim.write_spiceinit(folder)
        cpu, _ = cosim.run_ngspice(folder, "blocks.sp", blocks_deck())
        data = slopes(folder)
        result = search.run(data)
        vvp = cosim.compile_rtl(folder)
        deck = cosim.whole_deck(STOP_S, trim_force=True, trim_in=result["code"], vvp=vvp.name)
        ramp_cpu, reversals = cosim.run_ngspice(folder, "ramp.sp", deck)
        cpu += ramp_cpu
        ramp = cosim.ramp_figures(measure.read_table(folder / "whole.dat"))
    except (cosim.SimulationError, measure.MeasureError) as error:
        sys.exit(f"cal: {error}")
    if ramp["code"] != result["code"]:
        sys.exit(f"cal: the logic applied code {ramp['code']}, the search chose {result['code']}")
    cosim.print_figures({
        "code": result["code"],
        "search_count": result["count"],
        "search_fail": result["fail"],
        "data_slope_err_pct": 100 * (data[result["code"]] / measure.TARGET_SLOPE - 1),
        "tr_slope_err_pct": ramp["slope_err_pct"],
        "cpu_s": cpu,
        "time_reversals": reversals,
    })


if __name__ == "__main__":
    main()
