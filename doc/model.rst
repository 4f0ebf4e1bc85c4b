Real-number model
=================

rtl/buffer_model.sv models the buffer at its pins for the chip's simulations in Icarus. The level
being buffered (vref) and the output (out) are real volts, and the logic pins are those of the
calibration logic.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Type
     - Function
   * - vref
     - in
     - real
     - level to buffer, and the comparator's reference
   * - out
     - out
     - real
     - buffered level
   * - code[5:0], half
     - in
     - logic
     - trim code and half-step cell, as driven by the logic
   * - fb_on, ref_on
     - in
     - logic
     - feedback switch and reference switch onto the inverting input
   * - strobe
     - in
     - logic
     - comparator strobe, deciding on its rising edge
   * - decision
     - out
     - logic
     - out above vref at the last strobe, held between strobes
   * - done
     - in
     - logic
     - calibration finished, the comparator is held idle
   * - pd
     - in
     - logic
     - power-down: out decays to vss through R_PULLDOWN and stays there until WAKE_DELAY_NS
       after pd falls, then the loop resumes

The wake delay comes from the wake bench at tt_1p20V_27C (vref 0.3 V, 50 pF), as the time from
pd's fall to out at a tenth of its level, and make model_parameters writes it beside the other
typical parameters. The model has no slew limit, so once its bias is back it reaches its level
within about 100 ns, faster than the transistors.

Equations
---------

The model is the small-signal circuit of the amplifier about its operating point, with eight
node voltages as its state: v1 and v2 (outputs of the first two stages), out, the bias line,
the internal nodes of the two compensation branches (c1 between cc1 and rc, c2 between cc2 and
r2), a lag node for the d3 mirror of the output stage, and the inverting input inn. Each node
obeys Kirchhoff's current law,

.. math::

   C \frac{dx}{dt} + G x = b(t)

where C holds every capacitor (the stages' own node capacitances, cc1, cc2, ccb, the gate-drain
capacitance of mnf, mn2 and mp2 across their nodes, the load and the input capacitance on inn)
and G the conductances and transconductances:

- stage 1 drives v1 with -gm1 (vref - inn + vos) against its output conductance g1;
- stage 2 drives v2 with -gm2 v1 from mn2 and -gm_bias v_bias from mp2 on the bias line,
  against g2;
- stage 3 drives out with gm3 v_d3 through the d3 mirror and -gmf v1 from mnf, against g3,
  where v_d3 follows v2 with the time constant tau3;
- the bias line is the diode mbias (g_bias, c_bias), and ccb ties it to out, so that a change of
  out moves the current of mp2 into v2 (the bias-line compensation);
- the feedback switch ties inn to out and the reference switch ties inn to vref, each through
  its on-resistance.

The UGB and the non-dominant poles follow from these parts, and no bandwidth or margin is a
parameter. The input offset vos is the offset at the reset code (code 32 with the half step on)
plus the weight of each code bit that differs from the reset code and the half step's weight.
The comparator decides on out against vref at each rising edge of strobe and holds its
decision like the set-reset latch behind the StrongARM. v1, v2 and out stop at their rails,
which in open loop makes the output run to the rail that the sign of the offset selects.

The model steps with a fixed time step (TIME_STEP_NS). The step is exact for inputs held over
it: x' = P x + K b with P = exp(-C⁻¹G dt), computed once for each of the four switch states by
scaling and squaring. A large step therefore keeps the loop's dynamics, and only the instants
at which the inputs are read are coarse. The UGB run uses 0.5 ns and the logic benches 50 ns.

Parameters
----------

The model bench (benches/model.py, bench model) measures every parameter at the corner it is
given. No parameter is typed in.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Measured by
   * - GM1, G1, C1
     - AC run of stage 1 (input pair, mirror and trim DAC) alone, v1 held at its operating point;
       C1 adds the gate capacitance of mn2 and mnf from the other stages' runs
   * - GM2, GM_BIAS, G2, C2
     - AC run of mn2 and mp2 alone, v2 held; C2 adds the gate capacitance of mn3
   * - GM3, TAU3, GMF, G3, C3
     - AC run of mn3, mp3d, mp3 and mnf alone, out held; TAU3 from the phase of gm3 at 10 MHz
   * - C_V1_OUT, C_V1_V2, C_BIAS_V2
     - the same runs with the drain driven (out or v2) and the current into the held gate (v1 or
       the bias line); each is taken off the ground capacitance of both its nodes
   * - G_BIAS, C_BIAS
     - AC run of mbias with the bias generator's output on the line, plus the gates of mtail
       and mp2
   * - CC1, RC, CC2, R2, CCB
     - AC run of each compensation part alone
   * - R_SWITCH, C_INN
     - AC run of a closed calibration switch, and the input capacitance of the pair's gate
   * - OFFSET, WEIGHT0 to WEIGHT5, WEIGHT_HALF
     - operating points of the buffer in the follower with its extracted core, at the reset
       code, at code 0, at each bit alone and with the half step off
   * - OUT_LOW, OUT_HIGH
     - operating points in open loop at codes 0 and 63
   * - VREF0, V1_0, V2_0
     - operating point of the follower at vref 0.3 V

The stages are copied from the amplifier's schematic at the operating point that the whole
buffer sets, so a change in any of the core's devices or in the bias generator moves the
parameters. Each run holds the stage's output, so a gate-drain capacitance shows up as
capacitance to ground on both of its nodes. Between v1 and out (mnf), v1 and v2 (mn2) and the
bias line and v2 (mp2) it is a Miller capacitance in parallel with cc1, cc2 and ccb, and the
model keeps it across the two nodes. It is measured from the drain side, because the current
that the gate side drives into the held drain also carries the channel's transcapacitance. That
part delays gm by less than 0.6 ns (stages.log of the model bench at tt_1p20V_27C) and is left
out.

The wiring of the drawn core is added node by node from the netlist that signoff extracts from
the core's layout ($SIGNOFF_NETLIST). The amplifier's nets are found there under the core's
names for its ports (v1 is trim_b, d1 is trim_a) and under ``xamp_`` followed by the schematic's
name for the others (xamp_v2, xamp_d3). Every extracted capacitor on one of these nets is placed
as follows:

.. list-table::
   :header-rows: 1

   * - Capacitor
     - Added to
   * - between v1 and out, v1 and v2, the bias line and v2
     - C_V1_OUT, C_V1_V2, C_BIAS_V2
   * - between v1 and c1, v1 and c2, out and the bias line
     - CC1, CC2, CCB
   * - from v1, v2, out, the bias line or inn to any other net
     - C1, C2, C3, C_BIAS, C_INN
   * - from c1 or c2 to any other net
     - C3 or C2, since rc and r2 put c1 and c2 within 0.1 ns of out and v2
   * - from d3, d1 or tail to any other net
     - a capacitor on that net in the stage's copy, so d3's wiring enters TAU3

The stage copies also take the drawn transistors. Each of the amplifier's transistors must be
found in the extracted core as exactly one device of the same model, nets, length, width and
finger count, which holds because make extracted joins the fingers of each device. Its copy then
takes the drawn junction areas and perimeters and pre_layout=0. At pre_layout=1 the kit's model
adds an estimate of the overlap and fringe capacitance, which the extracted wiring already
carries, so schematic devices in the copies would count it twice. Drain and source may be
swapped in the extraction, and their junctions are swapped back.

When the core has no layout, or the run is made with --schematic, the core in the netlist is
its schematic, no wiring is added and the copies keep the schematic's devices. The bench stops
when the extracted core lacks one of these nets, a capacitor's value can't be read, or a
transistor is not found exactly once. Of the drawn core's 759 fF of wiring (the capacitors of
the joined netlist from make extracted), 345 fF lands on the amplifier's nets (wiring_ff of the
model bench). Most of it is on v1, with 114 fF to ground and 18 fF to out, as summed by the
bench's wiring step on that netlist.

The comparator's own offset is left out, since the amplifier's gain divides it by about ten
thousand.

The bench then measures the model's UGB into 50 pF in Icarus (benches/model_ugb_tb.sv). It
drives vref with a 0.1 mV sine in the follower, correlates out and the differential input
(vref - inn) over whole periods, takes their ratio as the open-loop gain, and bisects for the
frequency where it is 1. The ratio t/(1 - t) of the closed-loop response t is the open-loop gain
only where inn equals out, and the feedback switch with C_INN puts a pole between them. The
model holds vref over each time step, so the testbench sets vref to the sine's value at the
middle of the step and takes out and inn at the step's end against the phase of that instant.
With t/(1 - t) and half a step of skew the model's UGB read 2.5% high at tt_1p20V_27C (8.007
against 7.807 MHz on the amplifier before its mirror, mn2 and mnf went to one length,
doc/runs/model_corners.txt). The bench runs the open-loop bench's deck on the same cells and
prints the difference as ugb_error_pct (row model_ugb). tests/test_model.py checks the
measurement against the exact response of the same equations within 0.5%, with the tt
parameters, with a quarter of gm1 and with capacitance across the stages, and checks the wiring
and the transistors taken from a small extracted core.

Accuracy
--------

The model's UGB against the extracted core, both into 50 pF, from the model bench at each corner
(``signoff sim signoff/buffer.toml model --corner CORNER --samples 0 -j 1``, one corner at a
time), on the current amplifier with its fingers joined in the extraction. The model's figure
comes from the model in Icarus, the other from the open-loop deck on the extracted core with the
bias generator and switches as schematics.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model UGB
     - Extracted core UGB
     - Error
   * - tt_1p20V_27C
     - 7.400 MHz
     - 7.441 MHz
     - -0.55%
   * - ss_1p08V_m40C
     - 6.176 MHz
     - 6.207 MHz
     - -0.51%
   * - ff_1p32V_85C
     - 8.900 MHz
     - 8.952 MHz
     - -0.58%

The error left is what the model's eight nodes leave out. Run with --schematic, where the copies
and the core are the same schematic devices and no wiring is added, the bench reads the model
0.61% below the core's schematic at tt_1p20V_27C (7.390 against 7.436 MHz). With schematic
devices in the copies against the extracted core, the model read 1.2% to 1.3% low at the three
corners, the estimated overlap and fringe capacitance being counted twice.

On the amplifier before its mirror, mn2 and mnf went to one length, and with one device a finger
in its extraction, the same bench with schematic copies read 0.4% to 0.5% high. The kit's model
gives a device of one finger more drain capacitance than its share of a device of many fingers
(218 fF on the drains of 40 single fingers of mnf, 156 fF on one device of 40 fingers), and with
its capacitors removed the current core extracted one device a finger reads 1.4% below the
joined one at tt_1p20V_27C. That slowed the extracted transistors more than the doubly counted
capacitance slowed the model. On that design the UGB read across the switch, the Miller
capacitance across its nodes and the wiring node by node took the error from 8.6% to 0.4% at
tt_1p20V_27C. These runs are in doc/runs/model_corners.txt.

``make model_parameters`` writes the typical set to rtl/buffer_model_tt_1p20V_27C.svh as the
macro BUFFER_MODEL_TT_1P20V_27C, for the logic benches and the chip's simulations:

.. code-block:: systemverilog

   buffer_model #(`BUFFER_MODEL_TT_1P20V_27C, .LOAD(20e-12)) buffer (.vref, .out, .code, .half,
       .fb_on, .ref_on, .strobe, .decision, .done);

A testbench may set the real variables offset, weight[0:5] and weight_half of an instance to
try other offsets and steps.

Not modelled
------------

Slew, noise, supply rejection, the switches' charge injection, the comparator's offset and
metastability, start-up and the quiescent current are not modelled. The model is linear about
the operating point at 0.3 V, so its gains and poles do not follow vref across the range.

Records
-------

The logic benches run the calibration logic around the model with the typical parameters
(tests/logic). Their records, printed by the logic bench of each sign-off run, are:

- the calibration of 1,000 random offsets (uniform over ±16 mV) with random step errors (a
  common scale within ±10% and a per-bit error of 2% sigma, fixed seed 11), which prints the
  number of cases within the trim range, the worst offset left after trim among them, and the
  misses against 1 mV;
- the full code linearity of the follower from code 0 to 63 with the half step off, which
  prints the step, the worst DNL and INL in steps and the widest step, and fails on a falling
  level or a step of 2 mV.
