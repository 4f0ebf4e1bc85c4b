Datasheet
=========

kunzite-buffer is a self-calibrating common-mode and bias-line buffer for the receiver of an
optical-link chip in IHP SG13G2. It copies a bias level of 0.25 to 0.35 V onto a line of 1 to
50 pF from a single 1.08 to 1.32 V supply, with sg13_lv devices only. The amplifier is a
three-stage pseudo-class-AB design with a PMOS input pair, reverse nested Miller compensation
with nulling resistors, and bias-line compensation: a cap_cmim from the output to the
diode-connected bias line makes the second stage's current source an inverting current buffer.
After reset, a SAR state machine trims the input offset once through a 6-bit current-steering
DAC with a 0.5 mV step, then closes the loop and holds the code.

.. code-block:: text

     vref ──┬──────────────────────────────┐
            │                         s_ref│  calibration
            └──► inp ┌──────────────┐ inn ◄┴──── s_fb ◄──┐  normal
    bias ─ ibias ──► │ amplifier    │                    │
    ─ ibias_dac ───► │ + trim DAC   ├──── out ───────────┴──► out ── CL
    code, half ────► │              │                    │
                     └──────────────┘        ┌───────────┘
    clk, rst_n ─► sar_logic ── strobe ─► comparator (out against vref)
                     ▲  └─ code, half, fb_on, ref_on, done     │
                     └──────────── decision ◄──────────────────┘

Pins
----

The analog part is the subcircuit buffer (circuits/buffer.spice) and the logic is the module
sar_logic (rtl/sar_logic.sv). The chip connects them pin to pin, and sees the pins below.

.. list-table::
   :header-rows: 1

   * - Pin
     - Block
     - Direction
     - Function
   * - vdd, vss
     - buffer, sar_logic
     - supply
     - 1.08 to 1.32 V, one supply for both
   * - vref
     - buffer
     - in
     - level to buffer, 0.25 to 0.35 V
   * - out
     - buffer
     - out
     - buffered level into 1 to 50 pF
   * - clk
     - sar_logic
     - in
     - calibration clock, 1 MHz
   * - rst_n
     - sar_logic
     - in
     - active-low reset, starts a calibration when released
   * - pd
     - buffer, sar_logic
     - in
     - power-down, active high; out goes to vss and the trim is kept
   * - done
     - sar_logic
     - out
     - high once the code is held, the loop is closed and out is valid; low in power-down and
       for 14 clock edges after pd falls
   * - code[5:0], half, fb_on, ref_on, strobe, decision
     - both
     - internal
     - between the logic and the buffer

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - Supply vdd
     - 1.08 to 1.32 V
   * - Temperature
     - -40 to 85 C
   * - Level vref
     - 0.25 to 0.35 V, from a source of 20 kohm with 10 pF at the pin, as in every bench
   * - Load on out
     - 1 to 50 pF
   * - Calibration clock
     - 1 MHz
   * - Reset
     - low for at least one low phase of clk, released away from a rising edge, with vdd in range;
       from any power-up state of the logic, with pd low at the release, done then rises on the
       fifty-ninth rising edge of clk after it, and a pd that falls while rst_n is low leaves no
       wake count

Calibration sequence
--------------------

While rst_n is low, the loop is closed through s_fb, the code rests at 32 with the half-step
cell on, and done is low. From the release of rst_n, the logic holds the middle code for eight
cycles, then tries each bit from the most significant down. Each trial presets the loop for
three cycles with the bit set, opens it for four cycles with both inputs on vref, so that out
runs away from vref at the amplifier's open-loop gain, and strobes the comparator in the eighth
cycle. A decision that out is above vref clears the bit. After the six trials the loop closes,
the half-step cell turns off, which rounds the result to the nearest code, and done rises at
the end of cycle 58. The code is then held, and the logic's clock stops behind the kit's clock
gate. The schedule is in the calibration logic's page (doc/sar_logic.rst).

Power-down
----------

pd high stops the buffer at once, with no clock: every bias line is forced to its off rail, out
is pulled to vss and the loop is closed through s_fb. After done the code is kept, done falls with
pd and rises again 14 clock edges after pd falls. Before done, the logic returns to the hold
step and starts a new calibration 14 edges after pd falls. The circuit and the node list are in
doc/power_down.rst, and the figures are in the results table (rows pd_current, pd_level,
wake_time and wake_overshoot). The routed logic's leakage, from the flow's power report, is
0.15 uA at slow_1p08V_125C and 0.07 uA at fast_1p32V_m40C; it runs in d_cosim in every bench, so
it never reaches pd_current, and it is added to pd_current here. With the larger of the two, the power-down current is at most
0.48 uA at tt_1p20V_27C and 2.07 uA at ff_1p32V_85C (the flow and pd_state in the CI run at commit
172d2f7, extracted leaves).

Supply current
--------------

Once done is high the comparator and the logic's clock are stopped, and the supply current is
that of the bias generator and the amplifier (bench top, the average over the 5 us after done,
extracted core). The output stage's current follows the bias current, so the spread over the
corners is that of the constant-gm bias and the temperature. The figures come from make
top_spread (doc/runs/top_spread.txt): typical is the nominal run at the two levels, least and
greatest are over the 30 mismatch samples at each level.

.. list-table::
   :header-rows: 1

   * - Corner
     - Least
     - Typical
     - Greatest
   * - tt_1p20V_27C
     - 347 uA
     - 381 to 396 uA
     - 431 uA
   * - ss_1p08V_m40C
     - 215 uA
     - 243 to 255 uA
     - 285 uA
   * - ff_1p32V_85C
     - 503 uA
     - 541 to 559 uA
     - 597 uA


Results
-------

The table below is written by scripts/datasheet_table.py (``make datasheet``) from the three
sign-off runs of .ci/run on a clean clone at commit 172d2f7, the run that the README's table
comes from. It names each figure's configuration and source. Typical is the
nominal run at the corner, or the mean of the samples where a row has only samples. In the
buffer's configuration the core (amplifier, trim DAC and capacitors), the calibration switches,
the nonoverlap block and the comparator are drawn layouts extracted by Magic with capacitance
only, and the bias generator is a schematic. The headroom row simulates the core's amplifier as
a schematic, the model row compares the model with the extracted core and switches, and the
logic rows run in Icarus. The leaves' own configurations (switches, nonoverlap and comparator)
passed in the same run; the README gives their rows.

.. include:: datasheet_table.rst

Curves
------

The plots are drawn by scripts/plot_datasheet.py (``make plots``) from fresh runs of the
benches at the corners named, with the extracted core, except the offsets, which it reads from
the buffer's sign-off run of the same CI run.

.. image:: plots/open_loop.png

Open-loop gain and phase into 50 pF at vref 0.3 V, three corners (bench open_loop).

.. image:: plots/phase_margin_load.png

Phase margin in unity gain against load from 1 to 100 pF, three corners and three levels
(bench loop_gain). The specification's range ends at 50 pF. Beyond it the margin falls to about
43 degrees at 100 pF at ff_1p32V_85C.

.. image:: plots/psrr.png

Supply rejection of the follower against frequency, 50 pF, vref 0.3 V (bench psrr).

.. image:: plots/calibration.png

Calibration at tt_1p20V_27C, vref 0.3 V, 50 pF: out - vref and the trim code against time
(bench top, the whole buffer with its logic in d_cosim).

.. image:: plots/offset_trim.png

Offset before and after trim over the ten mismatch samples at each corner and level (rows
offset_untrimmed and offset_trimmed).

.. image:: plots/core_layout.png

The drawn core, 134.1 um by 131.1 um (17,583 um2).

.. image:: plots/comparator_layout.png

The drawn comparator, 100.60 um by 41.22 um (4,147 um2), symmetric about its vertical axis with
the input filters' MIMs at the sides.

.. image:: plots/nonoverlap_layout.png

The drawn nonoverlap block, 79.94 um by 9.30 um (743 um2): seven kit cells on one row, the delay
MIM at the left and the 78 um delay resistor under the row.

.. image:: plots/cal_switches_layout.png

The drawn calibration switches, 5.47 um by 4.39 um (24 um2): the dummy's inverter, s_fb, the
dummy and s_ref in one row.

Against their schematics, in the clean-clone CI run at commit 25b1db0 and a run of the same
configurations with the three leaves as schematics (doc/runs/leaves_extracted.txt), the drawn
nonoverlap block lengthens both gaps by 9 to 11%, the drawn comparator draws up to 19% less idle
current and still resolves ±0.2 mV at every corner, PSRR at 100 kHz falls by up to 1.1 dB and
the wake overshoot moves by up to 1.2%. The open-loop ringing figure and the power-down latch
difference, both far below their limits, move by up to 20% and a factor of two, the trimmed
offsets take new mismatch draws with the comparator's extracted devices, and the other rows move
by less than 0.5% of their values. The switches' charge step on inn reads
+0.012 to +0.084 mV drawn against -0.133 to -0.009 mV on the schematic (hand runs), within the
±0.5 mV of one trim step.

Output noise
------------

Once done is high the buffer is a continuous-time follower with the switches still and the
comparator idle, so its output noise is that of a small-signal noise analysis (bench noise).
The bench holds the middle code with the half-step cell dumped, drives vref through the 20 kohm
and 10 pF source and takes the noise at out. The figures include the thermal noise of the source
resistance (18.2 nV/rtHz at 27 C). The table gives the larger of the two values at vref 0.25 and
0.35 V, which differ by 2.3% at most (1 MHz at ss_1p08V_m40C). They come from the noise bench's
runs in the buffer's sign-off run of .ci/run at commit d633165, before the power-down switches,
which move the integrated figures by 0.1 uV at most (CI at commit e917039). The core in these runs is Magic's
extraction of its layout, capacitance only, with the fingers of each device joined (make
extracted), and the other blocks are schematics.

.. list-table:: Output noise, follower in hold, extracted core
   :header-rows: 1

   * - Corner
     - Load
     - 1 kHz (nV/rtHz)
     - 100 kHz (nV/rtHz)
     - 1 MHz (nV/rtHz)
     - 1 kHz to 10 MHz (uV rms)
   * - tt_1p20V_27C
     - 1 pF
     - 182.1
     - 32.4
     - 26.0
     - 84.9
   * - tt_1p20V_27C
     - 50 pF
     - 182.1
     - 32.4
     - 26.2
     - 97.7
   * - ss_1p08V_m40C
     - 1 pF
     - 167.8
     - 30.4
     - 24.9
     - 78.5
   * - ss_1p08V_m40C
     - 50 pF
     - 167.8
     - 30.4
     - 25.1
     - 90.7
   * - ff_1p32V_85C
     - 1 pF
     - 188.9
     - 34.0
     - 26.9
     - 89.8
   * - ff_1p32V_85C
     - 50 pF
     - 188.9
     - 34.0
     - 27.1
     - 102.5

At 1 kHz the noise is almost wholly the flicker noise of the input pair and the stage-1 mirror.
At 100 kHz (shares at tt_1p20V_27C) the source resistance, the thermal noise of the same devices
and what is left of their flicker noise give about a third each. Up to 1 MHz the load hardly
changes the density. It shapes the peak near the loop's unity-gain frequency, which makes the
integrated figure larger at 50 pF. The contributors and the cost of lowering the flicker part
are given in Amplifier and trim DAC, section Noise.

.. image:: plots/noise.png

Output noise density at tt_1p20V_27C, vref 0.3 V, 1 and 50 pF, extracted core (bench noise,
drawn by ``scripts/plot_datasheet.py noise`` at the same commit from ``signoff sim
signoff/buffer.toml noise --corner tt_1p20V_27C --at vref=0.3 --at cload=1p,50p --samples 0
-j 2``). The shaded band is the one that the integrated figure covers.

Bias-line compensation
----------------------

The bias line is fed with 50 uA and mp2 runs at 1.2 times it, so the line is a fast current buffer
for ccb: its pole is 3.5 to 4.7 times the loop's crossover on the extracted core at every corner
and crossing (row bias_line_pole). ccb is 14 um, the largest side that keeps that ratio above 3.
The table compares the design with the amplifier without ccb, cc1 resized to the same worst phase
margin (make ccb_worth, doc/runs/ccb_worth.txt, on the schematic of every block, worst over the
loads 1 to 50 pF and both extreme levels; phase margin and bandwidth worst at each corner).

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - ccb 14 um, cc1 46 um
     - no ccb, cc1 46 um
     - ccb buys
   * - Total compensation capacitance
     - tt_1p20V_27C
     - 4.83 pF (3212 um2)
     - 4.54 pF (3016 um2)
     - -0.30 pF (-6.5%)
   * - Worst phase margin
     - ff_1p32V_85C
     - 58.34 deg
     - 58.93 deg
     - -0.6 deg
   * - Least gain margin
     - ff_1p32V_85C
     - 12.76 dB
     - 12.07 dB
     - +0.69 dB
   * - UGB into 50 pF
     - tt / ss / ff
     - 7.96 / 6.56 / 9.73 MHz
     - 8.10 / 6.65 / 9.94 MHz
     - -1.7 / -1.3 / -2.1%
   * - PSRR at 1 kHz, worst
     - tt / ss / ff
     - 88.75 / 89.22 / 86.03 dB
     - 88.75 / 89.22 / 86.03 dB
     - none
   * - PSRR at 10 kHz, worst
     - tt / ss / ff
     - 84.18 / 83.53 / 83.57 dB
     - 84.18 / 83.55 / 83.57 dB
     - within 0.02 dB
   * - PSRR at 100 kHz, worst
     - tt / ss / ff
     - 65.89 / 64.90 / 67.03 dB
     - 65.90 / 64.92 / 67.04 dB
     - within 0.02 dB

ccb buys 0.7 dB of gain margin and nothing else: it costs 1 to 2% of bandwidth and 6.5% of
capacitance, and leaves supply rejection where it was. The bias-line compensation paper reports
42% more bandwidth and 40% less capacitance (its Table III). Here the margin at 50 pF is set by
the output pole close to the crossover, which a current buffer across stage 3 cannot move, and
three attempts at the paper's gain are recorded in doc/design_failures.rst (make ccb_worth and
make blc_attempts). Larger ccb buys more gain margin (2.6 dB at 28 um) but takes the line's pole
below three times the crossover.

Real-number model
-----------------

rtl/buffer_model.sv models the buffer at its pins for the chip's simulations (doc/model.rst).
Its parameters come from block runs at the corner, and its UGB agrees with the transistors within
the specification's 15% at typical (row model_ugb in the table). The logic benches run around it
and print two records, both from the model with its typical parameters: the calibration of
1,000 random offsets with random step errors, and the full code linearity. Their figures are in
the README.

Not provided
------------

The offset after trim is shown on ten mismatch samples at each corner and level in CI and on 30
in make top_spread, not on a yield run.
