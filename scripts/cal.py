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
    (where it leaves the integrator through vlo), then one ramp at code 24."""
    return f"""skiramp per-code slope data
.include {cosim.corner_file('SIGNOFF_HEADER')}
.include {cosim.corner_file('SIGNOFF_NETLIST')}
.include {cosim.ROOT}/analog/integrator.sp
.include {cosim.ROOT}/benches/supplies.inc

* The macro is wired here from its blocks, so that the integrator's vlo port can carry a current probe.
Xlsen dvdd 0 avdd 0 en enh enbh lshift
Xlss0 dvdd 0 avdd 0 st0 s0 s0b lshift
Xlss1 dvdd 0 avdd 0 st1 s1 s1b lshift
Xlss2 dvdd 0 avdd 0 st2 s2 s2b lshift
Xlss3 dvdd 0 avdd 0 st3 s3 s3b lshift
Xlst0 dvdd 0 avdd 0 tr0 t0 t0b lshift
Xlst1 dvdd 0 avdd 0 tr1 t1 t1b lshift
Xlst2 dvdd 0 avdd 0 tr2 t2 t2b lshift
Xlst3 dvdd 0 avdd 0 tr3 t3 t3b lshift
Xlst4 dvdd 0 avdd 0 tr4 t4 t4b lshift
Xlst5 dvdd 0 avdd 0 tr5 t5 t5b lshift
Xlsrst dvdd 0 avdd 0 rst rsth rstbh lshift
Xlswin dvdd 0 avdd 0 win winh winbh lshift
Xlscmp dvdd 0 avdd 0 cmpen cmph cmpbh lshift
Xbias avdd 0 enh enbh ibota ibbuf ibcmp bias
Xdac vref 0 s0 s0b s1 s1b s2 s2b s3 s3b winh winbh vs vlo vwin refdac
Xint avdd 0 vs vlo x vint ibota t0 t0b t1 t1b t2 t2b t3 t3b t4 t4b t5 t5b rsth rstbh integrator
Xbuf avdd 0 vint ramp_out ramp_out ibbuf enh enbh buffer
Xcmp avdd 0 dvdd 0 ramp_out vwin cmp ibcmp cmph cmpbh comparator
Cwout ramp_out 0 100f
Cload ramp_out 0 5p
.probe I(Xint,4)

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
  let current = -i(xint:vlo)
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
