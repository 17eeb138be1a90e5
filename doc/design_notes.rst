Design notes
============

Each entry is a failure met while building the macro, with its cause and its fix. The figures of
a failure come from the ``signoff sim`` run that showed it, on the schematic unless the entry
says extracted. Figures after a fix name their run: the CI run is ``signoff run`` of the
configurations as .ci/run makes it. Before commit 72ec6fc the macro's benches simulated the
integrator core extracted and the other blocks on their schematics, and from that commit on they
simulate every drawn block extracted.

Circuits
--------

OTA input pair in triode at 0.384 V input
  A 4u/4u NMOS mirror load needed 1.1 V of Vgs and left the PMOS pair 0.09 V of Vsd. It showed
  as 8 mV of offset and a loop gain of 9 dB at 100 Hz. The load became 24u/3u (W/L 8) and the
  pair 96u/2u near weak inversion, which keeps 91 mV of saturation margin at ff_hot.

OTA gain of 68.6 dB at 0.3 V output at ff_hot
  The 40u/4u output NMOS ran at 40 uA with 0.28 V of Vdsat and entered triode. The output stage
  went to 20 uA with W 64u and the tail to 35 uA, giving 82 dB.

Buffer offset of 3.7 mV at 0.32 V input at ff_hot
  The output NMOS and the mirror load ran at different current densities, and the output device
  was near triode. Both now run at one density (100u and 20u), which leaves 0.1 mV.

Bias start-up pull-up drew 4 uA while running
  A 0.5u/10u PMOS had the whole rail across its gate. It became 0.3u/60u (0.5 uA).

Bias core current of 8.4 uA with 80 squares of rppd
  In moderate inversion the current goes about as R to the power -1.6. 111 squares give 5.0 uA.

Reset switch without a dummy
  The pedestal was 2.3 to 4.0 fC at W 1u and 4.7 to 8.1 fC at W 2u against 2 fC, because about
  half the channel charge lands on X. A half-size dummy on the X side, switched after rst falls,
  leaves 0.04 to 0.06 fC.

Reset switch too slow at W 1u
  1.7 to 3.6 kohm on 10 pF took 338 ns to settle to 0.2 mV at ss_cold. W 2u (dummy 1u) settles
  in 105 to 160 ns with the same pedestal.

Level shifter output order
  A single output inverter from the opposite latch node let rstb rise before rst fell, which
  defeats the dummy. Each output is now buffered from its own latch node, so out falls 0.3 to
  0.4 ns before outb rises.

Trim switches sized at the wrong corner
  The unit switch was first sized at ss_cold. The sg13_hv NMOS on-resistance is highest at
  ff_hot, where the rppd unit is also lowest, so W 6u was chosen there (0.083% of a group).

Comparator hysteresis spread of 1.6 to 10.4 mV under mismatch
  It was set by a cross-coupled load ratio, which mismatch moves directly. About 0.2 uA steered
  from the output into the side holding the state now sets it (4.2 to 4.9 mV).

Comparator trip moved 0.2 to 0.34 mV between the two window references
  The latched pair ran at unequal Vds, so channel-length modulation moved with common mode.
  L 2u on the pair and no latch bring it under 0.04 mV.

Comparator pair in triode at 0.512 V, and 7.6 mV of systematic offset
  Narrow long loads raised the load node. W/L 1 loads (4u/4u) and larger gain devices restored
  the pair and cut the offset to about 5 mV, which the count cancels.

OTA phase margin of 57.5 to 59.1 deg at ff_hot and ss with bcs passives
  The 20-square nulling resistor left its zero above the output pole, so the margin fell with
  the faster corners. A 30-square resistor first gave 78 deg or more at every corner and
  crossing, but the start error below needed a smaller Miller capacitor, and the resistor was
  then set again (26 squares: 80 deg or more on the schematic at every corner and crossing;
  with the core extracted, 79.1 deg or more in the CI run and 78.3 deg or more in ``make
  crossings``).

Start error of 0.445 to 0.467 mV against 0.5 mV
  The start bench now reads x as well. x sat 0.46 mV lower while ramping than while held, and
  the release error was 0.44 mV, so the loop's lag was all of it and the reset pedestal under
  0.02 mV. The lag is the slope over the OTA's gm1/Cc. Cc went from 4.1 to 1.9 pF, which needed
  the output pole higher: the output stage went to 40 uA with a 64u/2u drive device (W/L 32,
  the same Vdsat). The lag was then 0.21 to 0.23 mV with the core extracted (CI run and ``make
  crossings``), before the divider's load needed a larger Miller capacitor again (Dual-gain ramp
  below).

ramp_out floated to 3.25 V with rst_n low
  With the bias off, the buffer's mirror gate floated and its output source pulled the output
  up. The buffer now pulls its mirror to avdd and its output to avss while en is low. The
  output sits within a microvolt of avss and the macro draws 3 to 11 nA (CI run, core
  extracted).

Codes taken on the edge that released a ramp
  start_code and trim_in were copied on every clock between ramps, including the one after
  which ramp_run rose, so a code written one clock before a ramp reached the DAC 50 ns before
  the reset opened. They are now taken on the first clock after ramp_run falls. That needs a
  flop on the free clock, because the gated clock never sees ramp_run high.

First ramp after a search read 3.0 to 3.5 mV of INL
  A ramp_run already high starts the ramp as cal_busy falls, and the logic cleared cmp_en on
  that same clock, so the comparator powered down as the reset opened. Its step reached x through
  the shared bias and the string, and the first clock lay 3.2 mV below the held level. Over the
  first 128 clocks the INL read 3.47, 3.01 and 3.38 mV at tt, ss_cold and ff_hot (first bench,
  extracted) and 3.33 mV in the whole bench, and ramp_hg 0.95 to 1.14 mV. The inl128 bench keeps
  the comparator off and the other rows fit from 2 us after the release, so none saw it. cmp_en
  now falls with the last trial's end, 40 or 80 clocks before the release: 0.16, 0.22 and
  0.03 mV (first bench on commit 0fbe2ba) and 0.11 mV in the whole bench.

Dual-gain ramp
--------------

OTA margin of 47 to 56 deg with the divider on vint
  The divider's 3.0 pF in series to avss lowered the OTA's output pole (52.6 deg at tt, 47.1 deg
  at ff_hot on the extracted core, ideal capacitors in a scratch stability run). A longer nulling
  resistor alone made it worse. The Miller capacitor went from 36 x 36 to 42 x 42 um and the
  resistor from 26 to 32 squares: 73.1, 74.1 and 70.2 deg at tt, ss_cold and ff_hot with the drawn
  divider (stability bench, ``signoff sim``, extracted core). The loop's lag at release grew from
  0.21 to about 0.29 mV, because it goes as Cc/gm1.

Divider gain 0.2493 with six equal C2 units
  The second buffer's input, the switch, the dummy and the wiring put about 44 fF on hg, so g
  read 0.27% low in the start bench's ramp at tt. C2's units are drawn 36.39 um square against
  C1's 36.46 um, which takes 46 fF off C2. g then read 0.24999 at tt and 0.24990 at ff_hot.

Charge of the hg switch left on hg
  With a half-size dummy, as the integrator's reset switch has, ramp_hg started 0.23 mV low at tt.
  The rppd on the other side of the switch is a high impedance for a fast edge, so most of the
  channel charge lands on hg rather than half. A full-size dummy gave +0.16 mV. A dummy of 0.8 of
  the switch (1.6u) leaves ramp_hg's start error at 0.045 to 0.049 mV over the corners, most of it
  g times ramp_out's loop lag.

Reset path of 198 ns at ss_cold
  With a 38-square rppd the hg path read 198 ns at ss_cold. The wcs capacitors are 10% larger
  (17.6 pF), which the first sizing had left out, so the ss, 85 C, 3.0 V crossing would have
  passed 200 ns. The rppd became 33 squares: 147, 173 and 122 ns at tt, ss_cold and ff_hot
  (hg_reset_ns of the start bench).

Start noise of ramp_hg over its row
  The plan took g times vint's wideband noise as the vint part of v(hg) - v(vint)/4. Below the
  reset path's corner (about 1 MHz) hg follows vint fully, so the release freezes three quarters
  of vint's noise there, and vint in reset carries 33 uVrms from 10 kHz to 2 MHz (19 from the
  string and the start wiper, 27 from the OTA). The figure read 28.5 uVrms at tt with a 30-square
  rppd. A longer path (38 squares) gave 26.6, and switches five times wider in the start wiper
  25.8. The wider wiper put five times the gate capacitance of avdd-driven gates on vs and cost
  3.6 dB of rail rejection at ss_cold (48.3 dB), so it was taken out again, and the path went back
  to 33 squares for the 200 ns limit. The row stood open in ``signoff/pending`` with its figures.
  Third attempt, which met it: the path now returns hg to the start wiper vs, the OTA's reference,
  instead of vint. In reset vint is vs plus the OTA's noise, so the frozen hg - vint/4 takes
  three quarters of the string's noise but only a quarter of the OTA's, and the figure read
  15.9 uVrms at tt and 18.4 uVrms at ff_hot (noise bench). ramp_hg now starts at the wiper rather
  than at the wiper plus the OTA's offset, which the model follows.

Reset path through the start wiper
  With hg's path on vs, the string's tap and the wiper (about 11 kohm at tt) sit in series with
  the path and charge C2, and vint's return at each reset pulls vs by some 20 mV through the
  path, so hg's settling follows the wiper's recovery. Measured as hg - vs, the fit broke on
  that recovery, so hg_reset_ns is now fitted on hg against its own level at the end of the reset.
  With the 33-square rppd the path read 245 ns at tt, and with 10 squares hg settled with 187 ns
  at tt and 242 ns at ss, 85 C, 3.0 V. The rppd became 3 squares, which gives 158, 177 and
  137 ns at tt, ss_cold and ff_hot and 209.6 ns at ss, 85 C, 3.0 V (start bench, CI run and
  ``make crossings``), over the plan's 200 ns. The wiper's share cannot shrink without a
  lower-resistance string. Every settling row holds with margin, because only the ~25 mV
  disturbance is left to settle: ramp_hg's error 2 us after a full ramp reads 0.0004 mV at tt and
  0.006 mV at ss, 85 C, 3.0 V. The 200 ns figure stands open in ``signoff/pending``.

Power-up excursion of ramp_out to 2.46 V
  In the whole bench at tt ramp_out rose from avss to 2.46 V about 0.47 us after rst_n and came
  back to the start level within about 1 us more; ramp_hg reached 0.74 V. While the analog is
  powered down, vint and x are held by nothing but leakage, and the whole deck's operating point
  left them at 3.21 and 2.25 V. When en rises the OTA pulls them down to the start wiper, and the
  buffer follows vint. The start bench's operating point leaves them at 0.18 V, and its outputs
  peak at 0.68 to 0.78 V (ramp_out) and 0.74 to 0.82 V (ramp_hg) over the three corners. The
  circuit is unchanged: the datasheet states the excursion, and both benches print each output's
  peak between power-up and the first release (powerup_peak_v, hg_powerup_peak_v).

Rail rejection sweep past its 10 minutes
  Every code's operating point needed gmin stepping after the divider, the second buffer and
  their holds came in, about 6 s a code at ss_cold with the other benches running, and the sweep
  timed out at ss_cold and ff_hot. The deck now goes straight to gmin stepping (.option noopiter,
  a fifth less time) and the bench has 20 minutes.

Layout
------

Trim step unseen by the extracted netlist
  Extraction is capacitance only, so a few ohms of bypass bus in series with a group move the
  step with no bench seeing it. The buses are three-metal stacks, and layout/trim.py prints
  each group's worst bypass path from the kit's highest sheet resistance (0.33 to 1.32 ohm).

Cint total of 10.02 pF after extraction
  The 2 x 2 block of 40.77 um cap_cmim gave 9.999 pF, and the extracted wiring between x and
  vint adds 22 fF in the extraction, most of it where the top plate tabs cross the bottom
  plate's edge. The units became 40.73 um, for 10.00 pF at tt.

Via stacks missing from the core
  The kit's via_stack PCell takes its via counts as integers. Passed as strings, it failed
  inside KLayout with only a printed error, and the core lost its x and vint stacks. LVS then
  reported x open at the OTA. The parameters are now passed with their own types.

Layout fault that LVS caught first
  A swap of the two top groups' gate lines shorted t4b and t5b where the lines cross, and any
  change of unit count fails LVS, so neither could reach the trim rows. The planted layout
  fault is a row of units drawn 0.23 um long, which each stay within LVS's 1% but add 0.055
  of a unit to the MSB group, and the 31-to-32 step reads 0.837% on the extracted core (faults
  check of the CI run of signoff/skiramp_core.toml).

Divider gain 0.204% low once drawn
  The drawn capacitor block puts 58 fF from hg to avss and 8 fF from hg to vint on top of the
  junctions, the second buffer's input and the 20 fF route, so with C2's units at 36.39 um the
  extracted divider read g 0.204% low at tt. C2's units became 36.335 um, one size for all six,
  for +0.006% at tt. The parasitic does not follow the MIM corners, so g spreads by +-0.055% over
  them (hgdiv_gain of signoff/skiramp_hgdiv.toml).

Buffer's first cut against the kit's deck
  The first buffer layout broke NW.e1 (n-tap enclosure), TGO.a at the substrate ties, M2.c1 at
  the line that feeds the drive gates, V1.c at the pull-down drain and Slt.c.M4 on the 48 um
  Metal4 shield under the Miller capacitor. The well grew by 0.62 um, the ties lost 0.3 um, the
  line reaches the last vias, the drain's Metal1 is wider, and the shield has two 1 um slits.

Level shifter's two grounds
  dvss and avss both tap the substrate, so a cell that ties each to its own tap shorts them.
  Only avss ties the substrate in the level shifter, and the input inverter's nmos body is on
  avss in the schematic as well, so LVS matches. dvss reaches only that nmos source. Every bench
  ties both grounds to 0, so the macro's behaviour is unchanged. Rows of the cell pass DRC only
  once the level above joins dvdd between neighbours (NW.b1).

Comparator's dvss shorted to avss, and contacts past the gate
  The comparator's 1.2 V output nmos sits on a substrate region of its own. With only DigiSub
  (60/0) drawn over it, Magic ignored the layer and LVS reported avss and dvss shorted, while the
  KLayout deck and the sign-off's open check read 60/0 alone, so both DigiSub and DigiBnd (16/0)
  are drawn there. The shared bar() helper put one contact 0.01 um past the last finger's poly
  on a 0.4 um gate (Cnt.g, Cnt.h, M1.c), and stacked rows at the same x got overlapping contacts
  (ContBar); the comparator draws those gate bars itself.

Benches and tools
-----------------

Comparator deck without an operating point on the drawn string
  With every block extracted, the cal bench's comparator deck found no operating point at tt
  mismatch sample 3 ("timestep too small", trouble at vref), and the sample gave no figures in
  the CI run. Going straight to gmin stepping (.option noopiter, as the start and rail rejection
  decks do) was not enough, and the same deck converged with any one block on its schematic, so
  the operating point was marginal rather than broken. With 1000 iterations a step (itl1=1000)
  the sample converges, and in the sign-off run of commit 72ec6fc all five tt samples gave their
  figures with every block extracted.

Whole bench past its time with every block extracted
  The whole bench, the power-up search with the check trial on transistors with the RTL, took
  650 s of CPU with the core alone extracted. With the string, the divider, both buffers, the
  comparator, the bias and the 17 level shifters extracted as well, it did not finish in the
  15 minutes that it then had in the CI run, and a ``signoff sim`` run at tt took 1276 s. The
  deck's charge tolerance of 1e-16, which had taken the check trial's end on the schematics,
  doubled the time points on the extracted blocks' many small capacitances: over the first 30 us
  the deck took 5403 accepted points and 195 s with it and 3003 points and 106 s without. The
  whole 330 us without it passed the check trial's end with no error and no time reversal, and
  KLU took another sixth off (559 s). Code, counts and slopes came out as with the tight
  tolerance. The deck now runs on KLU at the default charge tolerance, and took 705 s in the
  sign-off run of commit 72ec6fc.

Rail rejection deck on KLU without an operating point
  With every block extracted a rail rejection run takes about 9 minutes, about 900 Newton
  iterations for each of its 64 operating points. On KLU the operating points of codes 0 and 2
  failed after gmin and source stepping (singular matrix at a string segment's internal node),
  and an operating point by transient (optran) left ramp_hg's ripple unsettled. The operating
  points from scratch stay on the default solver with gmin stepping (benches/psrr_op.sp).

Rail rejection runs of 9 minutes with every block extracted
  Each of the 64 codes' operating points started from scratch: about 900 iterations of gmin
  stepping, and Sparse's ordering of the extracted netlist, about 3.5 s of each. Started from a
  converged operating point's node voltages as nodesets, a code took 27 iterations, 3.9 s on
  Sparse and 1.8 s on KLU. The bench is now scripts/psrr.py: one run finds the operating points
  at codes 0, 16, 32 and 48 by gmin stepping, and each group of 16 codes then runs on KLU with
  its first code's voltages as nodesets. With code 0's voltages alone, codes 40 to 47 and 56 to
  63 fell back to gmin stepping in mismatch sample 3 at ss_cold (346 s instead of about 195 s);
  with the four groups no code of that sample or of tt fell back. A run takes about 160 s of
  CPU instead of about 500 s, and psrr_db and hg_psrr_db read as before to 0.001 dB (52.289 and
  64.092 dB at tt).

Stability deck's vwin loaded twice
  The stability deck wires the macro from its blocks and carried its own copy of the route loads,
  with 30 fF and 50 fF on vwin. The loads are now one list, benches/routes.inc, which every bench
  that wires the macro places once; without the extra 30 fF the OTA's margin at tt reads 69.22
  instead of 69.32 degrees (`signoff sim signoff/skiramp.toml stability --corner tt` on commit
  dc08269, every block extracted).

Start levels by DC sweep from scratch at every code
  With every block extracted, each point of the cal blocks deck's start-code sweep failed the
  Newton step from the point before and went through gmin stepping from scratch: 112 of the
  deck's 176 s at tt. The sweep took 108 s on KLU and 131 s with 200 iterations a point and one
  gmin step, so neither helped. The start levels now come from benches/cal_start.sp, a
  transient whose start code counts up by one every microsecond, read over the last fifth of
  each microsecond, beside the other two block decks. It takes about 80 s, and its levels agree
  with the sweep's within 0.25 uV at tt.

Cal bench past its 10 minutes in CI
  In the CI run of commit 7cd9244 the cal bench at ss_cold had not finished after its 10
  minutes (it took 533 s in the sign-off run of commit 72ec6fc on this machine), so its rows
  failed, and the two planted faults whose rows it gives could catch nothing. With the rail
  rejection and start-level changes above the bench has less company and less work, and the
  cal, start and whole benches now have 20, 20 and 30 minutes.

Whole bench at its 15 minutes with the core alone extracted
  On this machine the whole bench takes 650 s of CPU run alone, and in a CI run with a second
  simulation sharing the cores it reached its 15-minute time-out and gave no figures. Its
  time-out is now 25 minutes. The plan's 10 minutes for the bench stays open in
  ``signoff/pending`` (whole_cpu).

Rtrim current read from a renamed device
  The cal bench read the Rtrim current from the reset switch's drain current. On the extracted
  core the devices are renumbered, so the deck now wires the macro from its blocks and reads
  the current with a probe on the integrator's vlo port.

Buffer loop gain read as 0.5 at 180 degrees
  The probe was first placed at the buffer input, where the load is a bare gate. The current run
  then measures a femtoampere against a 1 A injection, below double precision. Both loops now
  open at an amplifier output, where the load takes real current.

Loop gain skewed below a few kHz
  The supplies include carried an AC magnitude on avdd, so the probe runs were also driven from
  the rail. Only the psrr and noise decks now set the AC magnitude, inside their control blocks.

Operating points failed at some trim codes in the psrr sweep
  The rppd model's thermal node is tied only by 1e-12 S, so an operating point from scratch can
  go singular, and gmin and source stepping then failed at one code in 64. rshunt=1e12 is set for
  every simulation. It adds 0.4 pA at X against 200 nA.

Control-block variables vanished after an analysis
  A vector made with let after an op lives in that op's plot, and the next op starts another.
  Loop variables are now made before the first analysis, and the level is read as
  ``@Vdvdd[dc]``.

Level shifters stalled the whole bench with "timestep too small"
  d_cosim delays its outputs by 1 ns by default, so each logic output arrived inside an analog
  step that had already passed, and the rollback failed in the level shifter latches. With
  ``delay=0`` the outputs change on the clock edge, where the step already stops. A rejected step
  that falls behind the Icarus time is then reported by the shim as a time reversal; the bench
  counts these (``whole.time_reversals``) instead of failing on them.

First-ramp deck stopped at ff_hot
  On the default sparse solver the run stopped with a time step too small at 62.4 us, in the
  check trial, naming a node of the en level shifter. The deck runs on KLU, as the whole bench
  does, which passes at every corner and gives the same figures at tt.

psrr runs killed by the kernel
  Each of the 64 operating points and AC runs in a control loop keeps its plot, and with the
  kit's models a run grew to 4 GB; the mismatch samples running side by side then ran the
  machine out of memory. The loops drop their plots after each code (``destroy all``).

Per-code slope data disagreed with the transistor ramp under mismatch
  The first cal bench measured Rtrim on a separate copy of the array and Cint on a separate
  capacitor. Under mismatch those copies draw their own deviations, so the data missed the
  macro's own array by up to 0.9% of slope at ff_hot. The data now comes from the macro itself:
  the Rtrim current per code is read from the closed reset switch, which carries all of it, and
  the capacitance from one ramp at code 24. Data and transistor ramp then agree within 0.01% at
  tt, over five mismatch samples.

Model and calibration
---------------------

Comparator trip read from too short an approach
  The first comparator deck ramped 22 mV up to each tap. At the 512 mV tap the comparator had not
  reached its steady lag and tripped 1.9 mV earlier than from further below, so the model saw an
  offset that moved between the taps and widened the window by 0.37%. The search always reaches
  the 512 mV tap from the start level (72 mV or more below), and the 1024 mV tap from 512 mV
  below. The deck's ramps now start 44 mV or more below each tap, where the trip no longer moves
  (the same to 0.01 mV from 52 and 72 mV below at tt).

Comparator deck missed trips under mismatch
  Ramps that spanned 15 mV either side of a tap held the offsets at tt, but two of five mismatch
  samples tripped outside them (offsets up to 15 mV). The ramps now span 50 mV either side.

Comparator deck stalled in one mismatch sample
  With a 10 ns step limit, the fifth tt sample stopped with "timestep too small" at the 1024 mV
  trip. A 5 ns limit runs every sample, at 43 s instead of 25 s.

Per-code currents took three minutes
  The cal bench ran 64 operating points from scratch, one per trim code, and each needed gmin
  stepping (about 3 s each). The code now comes from one swept source through behavioural bit
  sources, so each point of a DC sweep starts from the last. The same sweep reads the start levels
  and, with the integrator held by a source across Cint, the level terms and the buffer's error.
  The block runs took 187 s before and about 80 s after, at tt.

Capacitance fit ran past the end of its ramp
  The first blocks deck stopped its ramp at 7.5 us, while the fit of 100 clocks from 2 us after
  the 2 us release needs 9 us. The clock sampling refused it, and the transient now runs to
  9.5 us.

Block data file unreadable in Icarus
  The model read each key into a string variable, which Icarus left empty, and a line of 64 values
  failed at the seventeenth. The file now holds one value a line, and the key is read into a
  vector.

Search on the model took 39 s
  The model stepped every 1 ns and searched the buffer table from its start at every step. It now
  steps every 5 ns, places each comparator crossing inside its step, and searches the table by
  halving. The search and the 1024-clock ramp take 3 s.

Planted window fault at the 1024 mV tap caught by 0.005%
  With the selector's 1024 mV input on tap 127 (a 504 mV window) the search on the model trimmed
  the slope to -1.505% at tt, -1.13% at ss_cold and -1.42% at ff_hot. The search's half-step
  residual moves a 1.56% window error by up to 0.4%, so slope_cal caught that fault at tt by
  0.005% only. The planted fault puts the 512 mV input on tap 63 instead (a 520 mV window), which
  reads +1.91% at tt, +1.95% at ss_cold and +1.37% at ff_hot (``signoff sim ... cal --samples 0``
  on a patched copy).

Logic flow
----------

Yosys's own reader rejected the logic RTL
  ORFS reads the RTL with Yosys's read_verilog by default, which stopped with a syntax error at
  the return statement of the distance function in rtl/skiramp_ctrl.sv. The RTL is legal
  SystemVerilog and stays as it is. The flow now reads it with the slang frontend, whose Yosys
  plugin is loaded through YOSYS_FLAGS because ORFS does not load it by itself.

cmp_out counted as unconstrained
  With only a max delay on cmp_out, check_setup reported the port without an input delay and the
  first synchroniser flop's D pin as an unconstrained endpoint, although the bound was timed.
  cmp_out now has an input delay of 0 ns on clk, and the 10 ns max delay still replaces its setup
  check (9.7 ns of slack at slow). The flow bench fails on any check_setup finding.

Logic bench
-----------

The tie case found no tie
  RC 0.975 of typical gave no whole-count tie between k and k + 1. The bench's own count
  prediction was swept over RC, and RC 0.9948 from start code 15 gives 510 and 514 at codes 23
  and 24, where the RTL must keep 23.

Slope check against 20 V/ms failed a correct RTL
  With the table's comparator offsets of 4 and 6 mV the window reads 514 mV, so the code that the
  RTL rightly keeps lies +0.82% from 20 V/ms against a limit of 0.63% (half a step and one
  count). The bench checks the slope against the one that reads 512 counts across the model's
  window and prints the error against 20 V/ms beside it. The window's own error is the cal
  bench's.

Slope check failed past the ends of the trim range
  The cal_fail cases at kept counts of 505 and 519 read -1.39% against 0.72%, because no code
  comes within half a step there. The slope is checked only on tables that the trim covers.

Icarus built the model twice
  Without a named top, iverilog also elaborated skiramp_model as a second root, with a second
  copy of the RTL and the model. scripts/logic.py names the top.
