skiramp ramp generator
======================

skiramp is a self-trimming ramp generator hard macro on IHP SG13G2 for the comparators of 64
column single-slope ADCs. It makes a ramp of 1 mV per 50 ns clock (20 V/ms) over 1.024 V into
5 pF, from a start level that the start code sets between 320 and 440 mV, and for dual-gain
columns a second ramp, ramp_hg, at a quarter of that slope over 256 mV from the same start level.
At power-up a 6-bit search trims the integrating resistor by counting clocks while the ramp
crosses a 512 mV window, and both slopes then lie within 1.5% of their targets at every corner.
The integrator and the buffers are designed for low noise between 10 kHz and 100 kHz, where ramp
noise shows as horizontal lines, and nothing in the macro switches while a ramp runs.

"Extracted blocks" means every drawn block (the integrator core with its OTA, Cint, trim array
and reset switch, the bias, string, divider, both buffers, comparator and level shifters)
simulated from its drawn and extracted layout, with estimated wire loads for the routes between
blocks. "Model" means the real-number model of model/skiramp_model.sv with the unchanged RTL,
whose parameters come from transistor runs of the same netlists at the same corner. Every figure
below names its source. The run is ``signoff run signoff/skiramp.toml`` of commit 72ec6fc (the
sign-off run), and the blocks' own rows come from their own configurations,
signoff/skiramp_<block>.toml, as .ci/run runs them.

Block diagram
-------------

::

   vref ──┬── string: 128 x 8 mV rppd ─────────────────────────────────────────┐
          │     vs  = 320 + 8 x start_code mV ─────────► OTA (+)               │
          │     vlo = vs - 256 mV ──► Rtrim (94 + code units) ──┐              │
          │     vwin = 384, 512 or 1024 mV ──► comparator (-)   x ──► OTA (-)  │
          │                     Cint 10 pF from x to vint, reset switch across it
          │                                  vint ──► buffer ──► ramp_out ──► 5 pF
          │                                   │
          │                   C1 4 pF from vint, reset path from vs
          │                                   hg ──► buffer (hg_en) ──► ramp_hg ──► 5 pF
          │                   C2 12 pF to avss
          │                   comparator (+) ◄── ramp_out or ramp_hg
   clk, rst_n, ramp_run, start_code, cal_req, trim_force, trim_in, hg_en
          └──► calibration logic (1.2 V) ──► level shifters ──► switches and enables

The resistor returns to a second wiper of the start DAC, 256 mV below the start tap, so the
current into Cint does not depend on the start level. One comparator times both window edges
against a switched reference, so its offset and delay cancel in the count. ramp_hg is a
capacitive copy of vint: while the integrator is in reset a switch and an rppd hold hg at the
start wiper vs, and once they open hg = W + g (vint - V0) with g = C1 / (C1 + C2 + Cp) = 1/4,
where W is the wiper's level, V0 the start level of vint (W plus the OTA's offset) and Cp the
44 fF of the second buffer's input and the wiring, which C2's smaller units make up for. Holding
hg at the wiper rather than at vint keeps the OTA's reset noise out of ramp_hg's start level but
for a quarter of it. One search therefore trims both ramps, and their ratio rests on the matching of one
capacitor unit. The comparator is powered down outside calibration, and the logic's clock is
gated off while ramp_run is high.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 22 12 12 54

   * - Pin
     - Direction
     - Level
     - Function
   * - avdd, avss
     - supply
     - 3.0 to 3.6 V
     - analog supply
   * - dvdd, dvss
     - supply
     - 1.2 V
     - logic supply
   * - vref
     - input
     - 1.024 V
     - reference, source impedance at most 10 ohm
   * - clk
     - input
     - 1.2 V
     - 20 MHz clock
   * - rst_n
     - input
     - 1.2 V
     - low resets the logic and powers the analog down; its release starts the search
   * - ramp_run
     - input
     - 1.2 V
     - high runs the ramp, low holds the start level; ignored while cal_busy is high
   * - start_code[3:0]
     - input
     - 1.2 V
     - start level 320 + 8 x code mV, taken on the first clock after ramp_run falls and held
       during a search
   * - cal_req
     - input
     - 1.2 V
     - a rising edge sampled between ramps starts a new search
   * - trim_force, trim_in[5:0]
     - input
     - 1.2 V
     - while trim_force is high no search runs, and trim_in is the code, taken as start_code is
   * - hg_en
     - input
     - 1.2 V
     - high runs ramp_hg; taken with the codes when ramp_run falls and at the start of a search
   * - ramp_out
     - output
     - 0.32 to 1.54 V
     - the ramp, into 5 pF; pulled to avss while rst_n is low
   * - ramp_hg
     - output
     - 0.32 to 0.70 V
     - the second ramp at a quarter of the slope, into 5 pF; pulled to avss while hg_en or rst_n
       is low
   * - cal_busy, cal_done, cal_fail
     - output
     - 1.2 V
     - search status
   * - trim_code[5:0], cal_count[9:0]
     - output
     - 1.2 V
     - code in use, and the window count of the kept code
   * - cal_count_hg[9:0], cal_fail_hg
     - output
     - 1.2 V
     - count of ramp_hg's check trial (512 nominal), and its flag outside 505 to 519; both 0
       with hg_en low or under trim_force

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - avdd
     - 3.0 to 3.6 V
   * - dvdd
     - 1.08 to 1.32 V
   * - Temperature
     - -40 to 85 C
   * - vref
     - 1.024 V through at most 10 ohm
   * - clk
     - 20 MHz, edges of 1 ns or less
   * - Load on ramp_out and on ramp_hg
     - 5 pF each
   * - Reset between ramps (ramp_run low)
     - at least 2 us (40 clocks)
   * - Supply order
     - dvdd up whenever avdd is up

The corners are tt (3.3 V, 27 C, dvdd 1.2 V), ss_cold (ss transistors, wcs passives, 3.0 V,
-40 C, dvdd 1.08 V) and ff_hot (ff transistors, bcs passives, 3.6 V, 85 C, dvdd 1.32 V).

Electrical characteristics
--------------------------

Each figure is the least, typical (tt) and greatest value over the three corners of the sign-off run,
with hg_en high and both ramps running. Mismatch figures are over the samples that the run draws
at tt.

.. list-table::
   :header-rows: 1
   :widths: 34 8 8 8 8 12 22

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Source

   * - Ramp slope after the power-up search, error against 20 V/ms
     - -0.151
     - +0.142
     - +0.142
     - %
     - within 1.5
     - model, cal bench
   * - The same, 5 mismatch samples at tt
     - -0.435
     -
     - +0.369
     - %
     - within 1.5
     - model, cal bench
   * - Ramp slope at the searched code over 128 clocks
     - -0.173
     - +0.141
     - +0.141
     - %
     - within 1.5
     - extracted blocks, cal bench
   * - The same, 5 mismatch samples at tt
     - -0.434
     -
     - +0.368
     - %
     - within 1.5
     - extracted blocks, cal bench
   * - Power-up search and ramp with the RTL in d_cosim, tt only
     -
     - +0.141
     -
     - %
     - within 1.5
     - extracted blocks, whole bench, ``signoff sim`` on commit 0fbe2ba
   * - Model against transistors, slope at the searched code
     - -0.0206
     - +0.0006
     - +0.0214
     - %
     - within 0.5
     - model and extracted blocks, cal bench
   * - INL over 128 clocks from 2 us after the release, best-fit line
     - 0.0003
     - 0.0010
     - 0.0036
     - mV
     - 0.5
     - extracted blocks, inl128 bench
   * - INL of the first 128 clocks after a search with the check trial, from the first clock
     - 0.027
     - 0.158
     - 0.224
     - mV
     - 0.5
     - extracted blocks, first bench, ``signoff sim`` on commit 0fbe2ba
   * - The same after a search with hg_en low
     - 0.027
     - 0.160
     - 0.226
     - mV
     - 0.5
     - extracted blocks, first bench, ``signoff sim`` on commit 0fbe2ba
   * - The same after the power-up search with the RTL in d_cosim, tt only
     -
     - 0.110
     -
     - mV
     - 0.5
     - extracted blocks, whole bench, ``signoff sim`` on commit 0fbe2ba
   * - INL over 1024 clocks, best-fit line
     - 0.0032
     - 0.0040
     - 0.0048
     - mV
     - 1
     - model, cal bench
   * - INL over the same 1024 clocks on transistors
     - 0.0024
     - 0.0030
     - 0.0058
     - mV
     -
     - extracted blocks, cal bench
   * - Output noise, 10 kHz to 1 MHz, at mid-scale
     - 30.9
     - 36.2
     - 40.8
     - uVrms
     - 150 (stretch 80)
     - extracted blocks, noise bench (.noise estimate)
   * - Output noise, 10 kHz to 100 kHz, at mid-scale
     - 17.7
     - 22.0
     - 26.6
     - uVrms
     -
     - extracted blocks, noise bench (.noise estimate)
   * - Start noise of ramp_out, v(vint) - v(x) in reset, 10 kHz to 1 GHz
     - 17.3
     - 20.7
     - 24.0
     - uVrms
     - 100
     - extracted blocks, noise bench (.noise estimate)
   * - Rejection of avdd at 100 kHz, worst of 64 codes
     - 52.01
     - 52.29
     - 52.42
     - dB
     - at least 40
     - extracted blocks, psrr bench
   * - The same, 10 mismatch samples at tt
     - 52.25
     -
     - 52.28
     - dB
     - at least 40
     - extracted blocks, psrr bench
   * - Phase margin of the integrator OTA, with the divider
     - 65.7
     - 69.2
     - 70.6
     - deg
     - at least 55
     - extracted blocks, stability bench, CI run of commit 532da6f (one route list)
   * - Phase margin of the ramp_out buffer with 5 pF
     - 69.2
     - 72.2
     - 74.6
     - deg
     - at least 55
     - extracted blocks, stability bench
   * - Start level error: the ramp settled 2 us after reset release, extrapolated back to the
       release less the buffer's delay, against the held level
     - 0.284
     - 0.298
     - 0.299
     - mV
     - 0.5
     - extracted blocks, start bench
   * - ramp_out buffer's delay, left out of the row above; at the ramp_out pin the line lies lower
       by 20 V/ms times this delay
     - 11.9
     - 13.6
     - 15.1
     - ns
     -
     - extracted blocks, start bench, ``signoff sim`` on commit 0fbe2ba
   * - Bias start-up after a 100 us avdd ramp
     - 0
     - 0
     - 0
     - us
     - 2
     - extracted blocks, startup bench
   * - Mean avdd current over a ramp cycle, both ramps
     - 0.298
     - 0.392
     - 0.523
     - mA
     - 0.5 at tt
     - extracted blocks, supply bench
   * - Mean avdd current over a ramp cycle, hg_en low
     - 0.184
     - 0.241
     - 0.322
     - mA
     -
     - extracted blocks, supply bench
   * - Trim span over its centre value
     - 50.157
     - 50.166
     - 50.176
     - %
     - at least 50
     - extracted blocks, trim bench
   * - Largest trim step over the centre value
     - 0.7963
     - 0.7964
     - 0.7965
     - %
     - 0.8
     - extracted blocks, trim bench
   * - Smallest trim step, 30 mismatch samples at tt
     - 0.766
     -
     - 0.795
     - %
     - above 0
     - extracted blocks, trim bench
   * - Integrating capacitance, from one ramp
     - 9.02
     - 10.01
     - 11.01
     - pF
     -
     - extracted blocks, cal bench

The second ramp's own rows take the specification's limits to ramp_hg's LSB of 0.25 mV.

.. list-table::
   :header-rows: 1
   :widths: 34 8 8 8 8 12 22

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Source

   * - Slope ratio of ramp_out to ramp_hg, error against 4
     - -0.035
     - +0.016
     - +0.081
     - %
     - within 0.5
     - extracted blocks, cal bench
   * - The same, 5 mismatch samples at tt
     - -0.010
     -
     - +0.059
     - %
     - within 0.5
     - extracted blocks, cal bench
   * - ramp_hg slope after the power-up search, error against 5 V/ms
     - -0.156
     - +0.126
     - +0.126
     - %
     - within 1.5
     - model, cal bench
   * - The same, 5 mismatch samples at tt
     - -0.463
     -
     - +0.380
     - %
     - within 1.5
     - model, cal bench
   * - ramp_hg slope at the searched code over 128 clocks
     - -0.138
     - +0.125
     - +0.125
     - %
     - within 1.5
     - extracted blocks, cal bench
   * - Model against transistors, ramp_hg slope
     - -0.0177
     - +0.0008
     - +0.0195
     - %
     - within 0.5
     - model and extracted blocks, cal bench
   * - ramp_hg INL over 128 clocks from 2 us after the release
     - 0.0000
     - 0.0002
     - 0.0013
     - mV
     - 0.125
     - extracted blocks, inl128 bench
   * - ramp_hg INL of the first 128 clocks after a search with the check trial, from the first clock
     - 0.006
     - 0.039
     - 0.056
     - mV
     - 0.125
     - extracted blocks, first bench, ``signoff sim`` on commit 0fbe2ba
   * - The same after the power-up search with the RTL in d_cosim, tt only
     -
     - 0.028
     -
     - mV
     - 0.125
     - extracted blocks, whole bench, ``signoff sim`` on commit 0fbe2ba
   * - ramp_hg INL over 1024 clocks
     - 0.0007
     - 0.0009
     - 0.0010
     - mV
     - 0.25
     - model, cal bench
   * - ramp_hg noise, 10 kHz to 1 MHz, at mid-scale
     - 18.6
     - 21.2
     - 22.9
     - uVrms
     - 37.5
     - extracted blocks, noise bench (.noise estimate)
   * - ramp_hg noise, 10 kHz to 100 kHz, at mid-scale
     - 9.8
     - 11.5
     - 12.7
     - uVrms
     -
     - extracted blocks, noise bench (.noise estimate)
   * - Start noise of ramp_hg, v(hg) - v(vint)/4 in reset, 10 kHz to 1 GHz
     - 13.2
     - 15.8
     - 18.3
     - uVrms
     - 25
     - extracted blocks, noise bench (.noise estimate)
   * - Rejection of avdd at ramp_hg at 100 kHz, worst of 64 codes
     - 63.69
     - 64.09
     - 64.45
     - dB
     - at least 52
     - extracted blocks, psrr bench
   * - The same, 10 mismatch samples at tt
     - 64.01
     -
     - 64.10
     - dB
     - at least 52
     - extracted blocks, psrr bench
   * - Phase margin of the ramp_hg buffer with 5 pF
     - 70.7
     - 73.5
     - 75.7
     - deg
     - at least 55
     - extracted blocks, stability bench
   * - ramp_hg start error, every case
     - 0.008
     - 0.022
     - 0.058
     - mV
     - 0.125
     - extracted blocks, start bench
   * - ramp_hg with hg_en or en low
     - 0.011
     - 0.016
     - 0.022
     - mV
     - 10
     - extracted blocks, start bench
   * - Settling time constant of hg in the reset
     - 138
     - 159
     - 178
     - ns
     - 200 (plan, open at a crossing)
     - extracted blocks, start bench
   * - Divider gain g, from one ramp
     - 0.24982
     - 0.24997
     - 0.25009
     -
     -
     - extracted blocks, cal bench
   * - cal_count_hg after the power-up search with the RTL in d_cosim, tt only
     -
     - 511
     -
     -
     - 505 to 519
     - extracted blocks, whole bench

Calibration
-----------

When rst_n is released the logic latches start_code, waits 64 clocks for the analog blocks to
settle, and runs six trial ramps, MSB first, then two more at the kept code k and at k + 1. A
trial starts with 40 clocks of integrator reset. The count starts on the comparator's first rising
edge against the 512 mV tap, which also moves the reference to 1024 mV, and stops on its next
rising edge once the comparator has been seen low for two clocks. A bit is kept while the count is
at most 512, and of k and k + 1 the code whose count lies nearer 512 is kept (k on a tie). The
window counter saturates at 1023, and a trial that has not crossed both taps within 2048 clocks
counts as slow.

With hg_en high the search ends with a check trial on ramp_hg at the kept code. The start code
goes to 0 (320 mV), because ramp_hg must start below its 384 mV tap, and the comparator takes
ramp_hg through its input selector. The trial is timed as the others, from the 384 mV tap to the
512 mV tap, which is 512 clocks at 5 V/ms. Its count goes to cal_count_hg, and cal_fail_hg is set
outside 505 to 519. The latched start code then returns and the integrator stays in reset for
4 us (80 clocks), because the wipers' step of up to 120 mV reaches hg through C1 and must settle
before a ramp_run that is already high starts the ramp. cal_count_hg / cal_count gives the slope
ratio of the two ramps to about 0.3%. With hg_en low, or under trim_force, no check trial runs
and cal_count_hg reads 0.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Search length from the release of rst_n, check trial included
     - 305.5 us at start code 15 (extracted blocks, whole bench at tt); 305.4 to 319.9 us at
       start code 15 (model, cal bench)
   * - cal_fail
     - set when the kept count lies outside 505 to 519
   * - Count per code
     - 512 / (94 + k) counts, 3.6 to 5.2 at the codes that the search chose; larger codes give
       slower ramps
   * - Reset between ramps
     - at least 2 us (40 clocks), in which start_code and trim_in are taken
   * - trim_force
     - trim_code takes trim_in at once and cal_done rises; no trial runs
   * - Reset after the check trial
     - 4 us (80 clocks)

cal_busy stays high from reset until the search, or the forced load, and 2 us of integrator
reset (4 us after a check trial) are over. cal_done rises at the same point. A ramp_run already high then starts the ramp as cal_busy falls. The comparator powers down as
that reset closes, so its step on the shared bias and the string settles before the release. The
first 128 clocks of that ramp then read 0.226 mV of INL or less at the three corners (first bench
above), and up to 0.496 mV at 85 C and 3.0 V with wcs passives (``make crossings`` of commit
0fbe2ba, doc/crossings.rst), nearly all of it the ramp's own start transient. A code written
one clock before ramp_run rises reaches the string only at the next reset, so a code change never
steps the start level while the reset switch opens.

Power-down
----------

While rst_n is low the bias, the amplifiers and the comparator carry no current, both buffers
pull their outputs to avss and their mirrors to avdd, and the logic is held in reset. ramp_out
then reads 0.34 uV or less and the macro draws 5.0 to 13.9 nA from avdd (extracted blocks, start
and supply benches, sign-off run). With rst_n high and hg_en low, the second buffer and its bias
branch carry no current and ramp_hg stays within 22 uV of avss (start bench).

The power-down current holds only with dvdd up. With avdd up and dvdd at 0 neither pull-down of a
level shifter's latch is driven, its true and complement outputs go high together, and the macro
draws far more from avdd than in power-down until dvdd rises.

.. list-table::
   :header-rows: 1

   * - Mode
     - Mean avdd current over a ramp cycle at tt
   * - rst_n low
     - 5.6 nA
   * - hg_en low, ramp_out running
     - 0.241 mA
   * - hg_en high, both ramps running
     - 0.392 mA

The currents come from the supply bench of the sign-off run (extracted blocks), over 60 us lines of a
1024-clock ramp and its reset.

Power-up excursion
------------------

When rst_n rises, both outputs swing before they settle to the start level, because vint and x
float while the analog is powered down and the OTA must first pull them to the start wiper. The
columns see this swing on their inputs; no conversion should start before the first ramp.

.. list-table::
   :header-rows: 1

   * - Run (every block extracted)
     - Level of vint and x before power-up
     - ramp_out peak
     - ramp_hg peak
   * - whole bench at tt, with the logic
     - 3.2 and 2.25 V
     - 2.46 V
     - 0.74 V
   * - start bench at tt, ss_cold, ff_hot
     - 0.18 V
     - 0.72, 0.78, 0.68 V
     - 0.78, 0.82, 0.74 V

Both peaks are read between power-up and the first release, in ``signoff sim
signoff/skiramp.toml whole --corner tt`` and ``signoff sim signoff/skiramp.toml start --corner
tt,ss_cold,ff_hot`` on the benches of commit dc08269. In the whole bench
ramp_out is back within 2 mV of the start level 1.5 us after rst_n rises, long before the search's
first release (5.7 us at tt). No row bounds the excursion.

Trim
----

The code k sets Rtrim to 94 + k units of about 10.9 kohm, so a larger code gives a slower ramp.
The span over the centre value is 63/125.5 (50.2%) in equal steps of 0.797%, and the centre sits
at 1.067 times the typical resistance so that the trim corrects RC from 25% low to 25% high.

.. image:: trim.png

Code 0 gives 0.799 and code 63 gives 1.335 times the typical resistance at tt. With its
passives the ss_cold corner needs a low code (the search chose 4) and ff_hot a high one (49). At
the crossing of wcs passives with 85 C and 3.0 V the search on the model chose code 2, with ss
and with ff transistors (extracted blocks, ``make crossings``, doc/crossings.rst), which leaves 2
codes (1.6% of slope) of margin at that end. Under mismatch the
largest step reads 0.798% to 0.828% over 30 samples at each corner (extracted blocks, the
sign-off run at tt and ``signoff sim`` runs at ss_cold and ff_hot); the locked rows hold the step
at each corner's typical values only.

The search trims RC at the temperature where it runs. The rppd's temperature coefficient then
moves the slope: at tt, code 0 reads 0.79207, 0.79944 and 0.80814 of the typical resistance at
-40, 27 and 85 C, so a ramp trimmed at 27 C runs about 0.9% fast at -40 C and 1.1% slow at 85 C
(``signoff sim signoff/skiramp.toml trim --corner tt --samples 0 --at temp=-40,27,85``, extracted
core). Both lie within the 1.5% row, but together with the search's own error they can pass it, so
a system whose die temperature moves should raise cal_req between frames, which runs the search
again and removes the drift.

Noise
-----

The noise is a ``.noise`` estimate at mid-scale, because ngspice has no periodic noise analysis.
An ideal 0.512 V source and a 1 GH inductor hold Cint, and hg, which has no DC path while the
reset is open, is held through 1 GH at vs + (vint - vs)/4. Ramp noise between 10 kHz and
100 kHz shows as horizontal lines, and in that band ramp_out carries 22.0, 17.7 and 26.6 uVrms
and ramp_hg 11.5, 9.8 and 12.7 uVrms at tt, ss_cold and ff_hot (sign-off run, extracted blocks). The
figures from 10 kHz to 1 MHz, which the rows hold, are in the tables above.

.. image:: noise.png

Each block's share of ramp_out's noise from 10 kHz to 1 MHz at tt, from the integrated device
list of the same run (the shares add in power to the total):

.. list-table::
   :header-rows: 1

   * - Block
     - uVrms
   * - Integrator core (OTA, trim array, Cint, reset switch)
     - 26.4
   * - ramp_out buffer
     - 19.4
   * - String and start DAC
     - 13.8
   * - Bias
     - 6.9
   * - Reference source, divider, comparator, level shifters
     - under 0.2
   * - Total
     - 36.2

Each ramp also starts with a random offset that the release freezes, and that changes from ramp
to ramp. It is the noise of v(vint) - v(x) across Cint for ramp_out, and of v(hg) - v(vint)/4 for
ramp_hg, both read as ``.noise`` in the reset state from 10 kHz to 1 GHz. ramp_out's is close to
kT/Cint. ramp_hg's reads 15.8, 13.2 and 18.3 uVrms at tt, ss_cold and ff_hot (sign-off run,
extracted blocks) against 25 uVrms. In reset hg is held at the start wiper, not at vint, so the release
freezes three quarters of the string's noise but only a quarter of the OTA's, beside the
divider's own kT/C. With the path across C1 it read 27.5 and 32.1 uVrms at tt and ff_hot.

Loop gains
----------

Each loop is opened with a series probe at mid-scale, with 5 pF on each output and the divider
on vint. The OTA's phase starts near +90 degrees at 100 Hz because of the mid-scale hold, and the
margin is taken where the gain falls through unity in the MHz range.

.. image:: loops.png

Model against transistors
-------------------------

The model follows its equations: dv/dt = I(k, v)/C with I(k, v) = I(k) (1 + a (v - 0.9) +
b (v - 0.9)^2), ramp_out = v + e(v) with the buffer's error e(v) from a table, the start level
held at the start wiper W plus the OTA's offset (V0), hg = W + g (v - V0) after the release (hg = W
in reset), ramp_hg = hg + e_hg(hg) while hg_en is high, and a comparator on ramp_out or ramp_hg that
trips at its tap plus its offset and half its hysteresis after its delay, seen by the RTL through
its two flops. The cal bench takes each parameter from transistor runs at the same corner or
sample: the current at the 64 codes and the start levels from DC sweeps, a and b from the
integrator held at 116 levels between 0.35 and 1.5 V, e(v) and e_hg from the same sweep (vint
0.30 to 1.60 V, hg held from 0.25 to 0.84 V), Cint and g from one ramp (g as the ratio of the
fitted slopes of hg and vint over 128 clocks), and the comparator from ramps at 10 and 20 V/ms
across the taps. The check trial's 384 mV tap uses the 512 mV tap's offset.

.. list-table::
   :header-rows: 1

   * - Parameter at tt
     - Value
   * - Cint
     - 10.01 pF
   * - g
     - 0.24997
   * - a, b
     - -1.1e-4 /V, 4.0e-5 /V^2
   * - Window taps
     - 511.84 mV apart
   * - Comparator offset at 512 and 1024 mV
     - 6.43 and 5.86 mV
   * - Comparator hysteresis
     - 2.0 mV
   * - Comparator delay at 20 V/ms
     - 339 ns

The model's slope at the searched code lies within 0.021% of the transistors' at every corner on
both ramps, and within 0.001% over the mismatch samples. The plot shows both 1024-clock ramps of
each output against their own best-fit lines at tt. The model's bow follows the transistors' in
shape and is about 0.001 mV larger on ramp_out, and the INLs stay near 0.005 mV on ramp_out and
0.001 mV on ramp_hg, far under the 1 mV and 0.25 mV limits. The delay and the
split between offset and hysteresis depend on the ramp rates chosen to measure them; the count
depends only on the rising trip at 20 V/ms at each tap, which the model reproduces.

.. image:: model.png

Layout
------

Every analog leaf block is its own cell, clean in the kit's DRC deck, matched by LVS and
extracted (capacitance only) in its own configuration, signoff/skiramp_<block>.toml, which also
judges one row of the block alone. The kit's density and antenna rules were not run on them.
The routes between the blocks stay estimated wire loads, listed once in benches/routes.inc, until
the top level is drawn. The macro's figures in this datasheet simulate every block extracted from its
layout.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Area (um2)
     - Placed
     - Own row
   * - core
     - 242.58 x 162.15
     - 39,334
     - once
     - trim span and largest step
   * - hgdiv
     - 160.84 x 84.32
     - 13,562
     - once
     - divider gain g against 1/4, within 0.1%
   * - refdac
     - 114.50 x 73.08
     - 8,368
     - once
     - 512 mV window, 510.976 to 513.024 mV
   * - buffer
     - 48.40 x 47.60
     - 2,304
     - twice
     - phase margin into 5 pF, at least 55 deg
   * - bias
     - 52.70 x 34.10
     - 1,797
     - once
     - start-up after a 100 us avdd ramp, 2 us
   * - comparator
     - 32.70 x 47.00
     - 1,537
     - once
     - trip shift between the 512 and 1024 mV references, within 0.77 mV
   * - lshift
     - 15.40 x 8.94
     - 138
     - 17 times
     - worst delay into 0.5 pF, 2.5 ns

.. image:: core_layout.png

The integrator core's OTA input pair and mirror are common-centroid with end dummies, its Miller
capacitor is a 42 x 42 um cap_cmim, Cint is a 2 x 2 block of cap_cmim with its bottom plate on
vint, and the 157 trim units stand in rows with a dummy at each end.

.. image:: hgdiv_layout.png

The divider's eight units stand in a 4 x 2 block with C1's two units on its diagonal, so both
capacitors share the block's centre, inside a ring of avss dummies. hg leaves at a free corner
between avss shields and crosses no control line. The drawn block adds 58 fF from hg to avss,
which C2's units (36.335 um against C1's 36.46 um) make up for.

.. image:: refdac_layout.png

The string is 8 rows of 16 segments with a dummy segment at each row end. The taps run in order
onto their switches, the low wiper between rows 0 and 1, and the start wiper and the window
selector between rows 2 and 3, so the window taps and the start wiper come from the same rows.
The two halves of the window (rows 0 to 3 against 4 to 7) are not common-centroid.

.. image:: buffer_layout.png

The buffer's input pair and mirrors are common-centroid between end dummies, and its Miller
capacitor sits over the transistors on an avss shield with its bottom plate on out, the
low-impedance side.

.. image:: comparator_layout.png

The comparator's input pair is drawn AB over BA with end dummies in a well of its own on tail,
and its selector is a mirror image about the pair's axis, with equal routes for ramp_out and
ramp_hg. The 1.2 V output stage sits on a substrate region of its own for dvss.

.. image:: bias_layout.png

The bias cell's 1:4 core pair shares one centroid, the PMOS pair is interdigitated with end
dummies, and the rppd lies between dummy bodies. The start-up branch is kept apart from the pair.

.. image:: lshift_layout.png

The level shifter's latch and output buffers are a mirror image, so out and outb are loaded
alike. Only avss ties the substrate in the cell, and the input inverter's nmos body is on avss.

Open items
----------

These stand in ``signoff/pending``:

- The core is 243 x 162 um against the plan's 200 x 150 um.
- hg settles in the reset with 210.3 ns at ss, 85 C, 3.0 V with wcs passives against the plan's
  200 ns, because the string's tap and the start wiper are now in its path. ramp_hg's settling
  rows hold there.
