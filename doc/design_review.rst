Design review
=============

The plan was reviewed before design work by reviewers who saw only the specification and the
plan. Each finding below was worked as a concrete case, the plan was fixed, and no limit was eased.
A second reading of the plan added the cases S1 to S5. "Covered by" names the bench, test or run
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
     - trim bench at every code and corner, 30 mismatch samples; the extracted core is not
       drawn yet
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
     - Icarus case ``start_code_in_window``
   * - R5
     - A wrong trial decision goes unflagged (chatter stops the count early).
     - serious
     - Stop edge accepted only after two low samples since the reference moved, comparator
       hysteresis, final trials at k and k+1, cal_fail outside 505 to 519.
     - Icarus cases ``chatter``, ``out_of_range``, ``upper_final``; whole bench prints the
       kept count
   * - R6
     - The window counter wraps and a very slow ramp reads as fast.
     - moderate
     - The counter saturates at 1023, and a separate 2048-clock timeout ends a trial as slow.
     - Icarus cases ``slow`` and ``timeout``
   * - R7
     - Gating the logic clock blocks cal_req.
     - moderate
     - Clock gate enabled by cal_busy or not ramp_run; cal_req is sampled between ramps.
     - Icarus case ``cal_req``
   * - R8
     - trim_force does not skip the search, so every forced run pays for one.
     - moderate
     - No search runs while trim_force is high; trim_code takes trim_in at once.
     - Icarus case ``trim_force``; the cal bench ramps at its code with trim_force
   * - R9
     - The mid-scale hold resonates at 1.6 Hz, inside a sweep that starts low.
     - moderate
     - Loops swept from 100 Hz; the margin is taken at the first fall through unity above it.
     - stability bench, and a measurement test with a low-frequency dip
   * - R10
     - The slope budget reaches 1.5% at ss_cold.
     - moderate
     - Final trials keep the code nearer 512, segments of 27.6 um2, missing lines budgeted.
     - cal bench at every corner; whole bench at tt
   * - S1
     - Releasing rst_n with ramp_run high stops the gated clock before the search starts, and
       a ramp_run already high at the end of a search ramps on from the last trial level.
     - serious
     - cal_busy resets to 1. It falls only after the search or forced load and 40 clocks (2 us)
       of integrator reset.
     - Icarus cases ``release_with_ramp_run`` and ``run_at_search_end``; the whole and cal
       benches release rst_n with ramp_run already high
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
     - The core layout, its analog configuration and the extracted netlist in the cal bench
       are not built yet.
     - listed in ``signoff/pending``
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
