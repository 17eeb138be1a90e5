#!/usr/bin/env python3
"""Power-up search and a 128-clock ramp of the whole macro on transistors, with the RTL."""

import sys

import cosim
import measure

STOP_S = 330e-6   # release, search and check trial of about 300 us at start code 15, reset, 2 us and 128 clocks of ramp


def main():
    folder = cosim.run_folder()
    try:
        cosim.write_spiceinit(folder)
        vvp = cosim.compile_rtl(folder)
        cpu, log = cosim.run_ngspice(folder, "whole.sp", cosim.whole_deck(STOP_S, start_code=15, vvp=vvp.name))
        table = measure.read_table(folder / "whole.dat")
        figures = cosim.ramp_figures(table)
        reversals = cosim.check_reversals(log, table, cosim.LOGIC_NODES)
    except (cosim.SimulationError, measure.MeasureError) as error:
        sys.exit(f"whole: {error}")
    figures["cpu_s"] = cpu
    figures["time_reversals"] = reversals
    cosim.print_figures(figures)


if __name__ == "__main__":
    main()
