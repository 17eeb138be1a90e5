#!/usr/bin/env python3
"""Trim search on per-code slope data from block simulations, then the whole macro at the chosen code."""

import sys

import numpy as np

import cosim
import measure
import search

STOP_S = 14e-6   # forced load, 2 us of reset, 2 us and 128 clocks of ramp
RELEASE_S = 2e-6
RAMP_START_S = 2e-6
RAMP_CODE = 24


def blocks_deck():
    """The macro's own array and amplifiers: the Rtrim current per code with the reset closed
    (through the reset switch, which carries all of it), then one ramp at code 24."""
    return f"""skiramp per-code slope data
.include {cosim.corner_file('SIGNOFF_HEADER')}
.include {cosim.corner_file('SIGNOFF_NETLIST')}
.include {cosim.ROOT}/analog/integrator.sp
.include {cosim.ROOT}/analog/skiramp.sp
.include {cosim.ROOT}/benches/supplies.inc

Xdut avdd 0 dvdd 0 vref ramp_out en st0 st1 st2 st3 tr0 tr1 tr2 tr3 tr4 tr5 rst win cmpen cmp skiramp
Cload ramp_out 0 5p

* CONTROLS: reset closed for the operating points, released at {RELEASE_S * 1e6:g} us in the transient
.param start_code=8 trim_code=0
.include {cosim.ROOT}/benches/codes.inc
Ven en 0 {{vdd_lv}}
Vrst rst 0 pwl(0 {{vdd_lv}} {RELEASE_S:g} {{vdd_lv}} {RELEASE_S + 150e-12:g} 0)
Vwin win 0 0
Vcmpen cmpen 0 0

.control
let level = @Vdvdd[dc]
let code = 0
echo "code current" > current.dat
while code < 64
  .include {cosim.ROOT}/benches/setcode.inc
  op
  let current = @n.xdut.xint.xreset.xswitch.nsg13_hv_nmos[ids]
  echo "$&code $&current" >> current.dat
  * every analysis keeps a plot, so the loop drops them to bound the memory
  destroy all
  let code = code + 1
end
let code = {RAMP_CODE}
.include {cosim.ROOT}/benches/setcode.inc
save v(ramp_out)
tran 10n {RELEASE_S + RAMP_START_S + 110 * measure.CLOCK_S:g} 0 20n
set wr_vecnames
set wr_singlescale
wrdata ramp.dat v(ramp_out)
.endc
.end
"""


def slopes(folder):
    """Slope per code: the current per code over the capacitance that the ramp at code 24 shows."""
    table = measure.read_table(folder / "current.dat")
    codes = measure.column(table, "code")
    if not np.array_equal(codes, np.arange(64)):
        raise measure.MeasureError("current data does not hold codes 0 to 63 in order")
    current = measure.column(table, "current")
    if not np.all((current > 100e-9) & (current < 400e-9)):
        raise measure.MeasureError(f"Rtrim current out of range: {current.min():.3g} to {current.max():.3g} A")
    ramp = measure.read_table(folder / "ramp.dat")
    instants, samples = measure.clock_samples(measure.column(ramp, "time"), measure.column(ramp, "v(ramp_out)"),
                                              RELEASE_S + RAMP_START_S, 100)
    slope, _ = measure.fit_line(instants, samples)
    capacitance = current[RAMP_CODE] / slope
    if not 5e-12 < capacitance < 15e-12:
        raise measure.MeasureError(f"integrating capacitance out of range: {capacitance:.3g} F")
    return current / capacitance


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
