Design review
=============

The plan was reviewed before design work by reviewers who saw only the specification and the
plan. Each finding below was worked as a concrete case, the plan was fixed, and no limit was eased.
A second reading of the plan added the cases S1 to S5. A review of the first cut on transistors
added F1 to F5, a review of the plan's layout, model and logic sections added L1 to L5, and a review
of the dual-gain ramp added DG1 to DG5, and a review of the plan's top level added TL1 to TL5.
"Covered by" names the bench, test or run
that exercises the case. Where a case is only partly covered, the open part is listed in
``signoff/pending``.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The 3.3 V rail reaches X through the gates of the on trim switches. With the groups at the
       X end this path alone gives -36 to -41 dB against the 40 dB row.
     - serious
     - Switched groups at the vlo end, LSB group nearest vlo. OTA input well on its tail. Each
       loop aimed at 50 dB.
     - psrr bench with the level shifters in, every trim code, three corners and 10 mismatch
       samples (worst code printed)
   * - R2
     - Span and step can only hold together while the step lies between 0.7937% and 0.8000% of
       the centre. Switch loss moves both.
     - serious
     - Bypass switches built from one unit device (32 across the LSB group, 1 across the MSB
       group), switch loss under 0.1% at the worst corner, which is ff_hot.
     - trim bench at every code and corner on the extracted core, 30 mismatch samples at tt;
       coretrim bench of the core's own configuration at every corner
   * - R3
     - A whole-circuit search with an analog 20 MHz clock overruns CI.
     - serious
     - The clock enters the logic in d_cosim as a digital source; the analog blocks see edges
       only from the bridges. Benches without logic take no clock.
     - whole bench prints its CPU time (``whole.cpu_s``)
   * - R4
     - start_code written during a search steps the ramp inside a window and corrupts a trial.
     - serious
     - start_code is latched for the length of a search and taken only between ramps.
     - logic bench case ``start_code_in_window``
   * - R5
     - A wrong trial decision goes unflagged (chatter stops the count early).
     - serious
     - Stop edge accepted only after two low samples since the reference moved, comparator
       hysteresis, final trials at k and k+1, cal_fail outside 505 to 519.
     - logic bench cases ``chatter``, ``out_of_range``, ``final_upper`` and ``cal_fail_505`` to
       ``cal_fail_520``; whole bench prints the kept count
   * - R6
     - The window counter wraps and a very slow ramp reads as fast.
     - moderate
     - The counter saturates at 1023, and a separate 2048-clock timeout ends a trial as slow.
     - logic bench cases ``slow`` and ``stuck_ramp``
   * - R7
     - Gating the logic clock blocks cal_req.
     - moderate
     - Clock gate enabled by cal_busy or not ramp_run; cal_req is sampled between ramps.
     - logic bench case ``cal_req``
   * - R8
     - trim_force does not skip the search, so every forced run pays for one.
     - moderate
     - No search runs while trim_force is high; trim_code takes trim_in at once.
     - logic bench case ``trim_force``
   * - R9
     - The mid-scale hold resonates at 1.6 Hz, inside a sweep that starts low.
     - moderate
     - Loops swept from 100 Hz; the margin is taken at the first fall through unity above it.
     - stability bench, and a measurement test with a low-frequency dip
   * - R10
     - The slope budget reaches 1.5% at ss_cold.
     - moderate
     - Final trials keep the code nearer 512, segments of 27.6 um2, missing lines budgeted.
     - cal bench (search on the model) at every corner and five mismatch samples at tt; whole
       bench at tt
   * - S1
     - Releasing rst_n with ramp_run high stops the gated clock before the search starts, and
       a ramp_run already high at the end of a search ramps on from the last trial level.
     - serious
     - cal_busy resets to 1. It falls only after the search or forced load and 40 clocks (2 us)
       of integrator reset.
     - logic bench cases ``release_with_ramp_run`` and ``run_at_search_end``; the whole bench
       and the cal bench's search on the model release rst_n with ramp_run already high
   * - S2
     - With the centre at 1.04 times typical, code 63 reaches only 1.301 times the typical
       resistance, so an RC 25% low stays 2.5% fast. The span row cannot see it.
     - serious
     - Centre placed at 1.067 times the typical resistance (unit 10.88 kohm, typical near code
       24). Own rows hold code 0 at or below 0.80 and code 63 at or above 1.333 times typical.
     - trim bench rows ``trim_code0_low`` and ``trim_code63_high``
   * - S3
     - No bench uses the extracted core, which the binding slope row requires; 0.2 pF of
       wiring between X and vint would move the slope by 2% unseen.
     - serious
     - The core is drawn (layout/core.py) and every bench that includes the integrator
       simulates its extraction. X runs between avss shields; Cint is drawn for 10.00 pF total
       with the 22 fF of extracted wiring between X and vint.
     - cal and whole benches on the extracted core; core_trim rows of the core's configuration
   * - S4
     - The start bench measures with the reset switch closed, so the reset pedestal is never
       checked.
     - moderate
     - The start bench also opens the switch, fits the ramp, extrapolates it back to the
       release less the buffer delay, and holds it to the held level.
     - start bench figure ``release_mv``, part of ``start.settle_mv``
   * - S5
     - Codes 0, 32 and 63 are exactly the codes at which the switch-gate path vanishes.
     - moderate
     - The psrr bench sweeps all 64 codes, which includes code 11 and every calibrated code,
       and reports the worst.
     - psrr bench figures ``worst_code`` and ``psrr_db``
   * - F1
     - OTA phase margin of 59.1 deg at ff_hot and 57.5 deg at ss with bcs passives at -40 C,
       with the drawn core still to add its wiring.
     - serious
     - Nulling resistor and output stage reworked with F2 (Cc 1.9 pF, 40 uA output stage, 26
       squares). At least 60 deg asked at every corner and crossing on the schematic. With the
       divider on vint (DG2) Cc became 2.65 pF and the resistor 32 squares.
     - stability bench at every corner on the extracted core; doc/crossings.rst
   * - F2
     - Start error 0.445 mV at ff_hot and 0.467 mV at ss, 85 C, 3.0 V, wcs, against 0.5 mV.
     - serious
     - The start bench reads x too, which separates the loop's lag (0.46 mV) from the reset
       pedestal (under 0.02 mV). The lag is slope times Cc/gm1, so Cc was cut to 1.9 pF. At most
       0.35 mV asked at every corner and crossing.
     - start bench figures ``release_mv`` and ``loop_lag_mv``; doc/crossings.rst
   * - F3
     - ramp_out floats to 3.25 V while rst_n is low.
     - serious
     - The buffer pulls its output to avss and its mirror to avdd while en is low.
     - own rows ``powerdown_level`` (start bench) and ``powerdown_current`` (supply bench) at
       every corner
   * - F4
     - The self-biased start-up was never shown from a supply ramp.
     - serious
     - Bench startup: avdd ramps over 100 us with en high and the reset closed. A final level
       more than 20 mV from the start wiper fails the bench.
     - row ``bias_startup`` at every corner; doc/crossings.rst
   * - F5
     - At wcs passives and 85 C the search lands at code 2, 1.6% of slope from the end of the
       trim range, and the drawn core could eat that margin.
     - moderate
     - Cint drawn to 10.00 pF total with its extracted wiring (22 fF between x and vint), so the
       core adds nothing to the RC product.
     - cal bench on the extracted core at the crossings (doc/crossings.rst)
   * - L1
     - The trim rows on the extracted core cannot see wiring resistance, and 15 to 27 ohm of
       thin bus would move the step over its limit.
     - serious
     - Three-metal bypass buses. layout/trim.py prints each group's worst path from the kit's
       highest sheet resistance, 0.33 to 1.32 ohm against 2 ohm. The buses are fed from their
       end columns rather than their centre, which the printed paths include.
     - output of ``make layout``
   * - L2
     - The planted trim fault edits a netlist that is no longer simulated once the core is drawn.
     - serious
     - The trim circuit fault was dropped. The layout fault is a row of trim units drawn 0.23 um
       long, within LVS's size match, which fails the core's trim step row. A circuit fault in
       the buffer, which stays schematic, ties the output pull-down's gate to en and fails
       powerdown_level. The fault that must move a model figure acts on the window.
     - faults checks of signoff/skiramp_core.toml and signoff/skiramp.toml, which also plant a
       window tap one segment low in the string's generator (fails slope_cal on the model) and a
       tie rule that keeps k + 1 in the RTL (fails logic_bench)
   * - L3
     - start_code and trim_in reach the DAC on the clock edge that releases a ramp, up to 2.7 mV
       off.
     - serious
     - Codes are taken on the first clock after ramp_run falls, through a flop on the free
       clock. The reset between ramps must last at least 2 us (40 clocks).
     - logic bench case ``code_before_release``
   * - L4
     - The clock gate does not reach the kit's gating cell in the stock flow.
     - serious
     - The RTL instantiates sg13g2_lgcp_1 in rtl/skiramp_clock_gate.sv (a behavioural latch in
       simulation), and the flow passes the do-not-use list without it.
     - flow bench: one gating cell and 100 of the 101 flops behind it in the routed netlist (the
       101st takes the codes on the free clock)
   * - L5
     - The logic bench's best-code check fails a correct RTL on count ties.
     - moderate
     - The logic bench predicts each code's whole-clock count from its table and keeps the
       nearer count to 512, k on a tie.
     - logic bench case ``final_tie`` (510 and 514 at codes 23 and 24, 23 kept)
   * - DG1
     - hg has no DC path while the reset is open, so the mid-scale benches and the held-level
       sweeps leave it at a few mV and rail the second buffer.
     - serious
     - Every bench that holds vint at mid-scale also holds hg through 1 GH to a noiseless source at
       vs + (vint - vs) / 4 (benches/holds.inc, benches/stability.sp). The cal bench holds hg from
       0.25 to 0.84 V in its level sweep for e_hg and takes g from the fitted slopes of hg and vint
       over the same 128 clocks of its block ramp.
     - the ramp_hg figures of the stability, noise and psrr benches; hg_gain_ratio and gain_hg of
       the cal bench
   * - DG2
     - The per-ramp start noise was taken on v(hg) alone, and the OTA loses its margin with the
       divider's 3.0 pF on vint.
     - serious
     - The noise bench reads v(hg) - v(vint) / 4 and v(vint) - v(x) in the reset state through
       noiseless E-sources, 10 kHz to 1 GHz. The divider is 16 pF. The OTA's Miller capacitor went
       to 42 x 42 um and its zero resistor to 32 squares. With the reset path across C1 the start
       noise of ramp_hg missed its row, because hg followed vint's low-frequency noise fully below
       the path's corner; the path now returns hg to the start wiper vs, so the OTA's noise is
       frozen at a quarter only.
     - hg_start_noise and start_noise rows of the noise bench; pm_ota in the stability bench with
       the divider in
   * - DG3
     - A long hgsw makes the hg reset path 309 ns at ss, 85 C, 3.0 V, and the check trial's code
       change leaves 0.19 mV on ramp_hg at the next release.
     - serious
     - A 3-square rppd in series with a 2u/0.45u switch and a 1.6u dummy, from the start wiper to
       hg. The string's tap and the wiper now sit in the path, and hg settles with 210 ns at the
       slowest crossing, over the 200 ns (open in ``signoff/pending``); only the disturbance left
       after vint's return must settle, and ramp_hg's settling rows hold. The logic holds 80
       clocks (4 us) of reset after the check trial.
     - start bench: hg_reset_ns and hg_check_mv at every corner and at the crossings (``make
       crossings``); logic bench case ``hg_reset_after_check``
   * - DG4
     - ramp_hg's slope budget did not close (1.55% against 1.5%).
     - moderate
     - Comparator term taken from its measured shift between taps; own rows for ramp_hg's slope on
       the model and on transistors.
     - hg_slope_cal and hg_slope_chosen_code rows of the cal bench
   * - DG5
     - The check trial adds about 40 us to the whole bench and may push it past its CPU budget.
     - moderate
     - The whole bench runs at start code 15, where the search is shortest, and prints its CPU time.
     - whole.cpu_s, recorded in the README with its run
   * - TL1
     - The top schematic keeps the estimated wire loads, so LVS of the macro cannot match.
     - serious
     - The route loads moved to one bench-side list, benches/routes.inc, which every bench that
       wires the macro places; the hierarchy under analog/ holds kit devices only.
     - tests/test_netlist.py on analog/skiramp.sp. LVS of the top cell is not run yet: the top
       level is not drawn.
   * - TL2
     - The logic's planned die cannot hold its cells, and the floorplan does not fit.
     - serious
     - Die sized from the cells at about 60% with a power grid fed from the top's ring, and a
       floorplan of about 425 x 325 um. Not built yet.
     - not yet covered: the top level and the fixed-die flow are not built
   * - TL3
     - The own row with the logic in transistors runs far past its time.
     - serious
     - Clock only the forced load and the hold, hold clk low through the ramp, start from the reset
       state's initial conditions, and time one corner first. Not built yet.
     - not yet covered: the top configuration is not built
   * - TL4
     - Level shifters stacked in a column short their rails.
     - serious
     - Side by side as drawn, in two rows of 9 and 8 mirrored about a shared avss rail. Not drawn
       yet.
     - not yet covered: the top level is not drawn
   * - TL5
     - More of the clock switches during a ramp than the rule named.
     - moderate
     - The free clock is every net that switches during a ramp, kept 20 um from every analog net;
       the clock gate and the ungated flop in a region beside the clk pin, the flop out of latency
       balancing. Not built yet.
     - not yet covered: the flow bench does not print the free clock's cells yet
   * - FR1
     - Comparator powered down on the clock releasing the first ramp after a search; its first 128
       clocks read 3.0 to 3.5 mV INL.
     - serious
     - Powered down as the last trial's reset closes.
     - first and whole benches, logic case comparator_off
