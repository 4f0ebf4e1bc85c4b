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

Equations
---------

The model is the small-signal circuit of the amplifier about its operating point, with eight
node voltages as its state: v1 and v2 (outputs of the first two stages), out, the bias line,
the internal nodes of the two compensation branches (c1 between cc1 and rc, c2 between cc2 and
r2), a lag node for the d3 mirror of the output stage, and the inverting input inn. Each node
obeys Kirchhoff's current law,

.. math::

   C \frac{dx}{dt} + G x = b(t)

where C holds every capacitor (the stages' own node capacitances, cc1, cc2, ccb, the load and
the input capacitance on inn) and G the conductances and transconductances:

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
parameters. The stage runs do not include the wiring of the drawn core (789 fF in all), which
costs the transistors about 1.8% of UGB. The comparator's own offset is left out, since the
amplifier's gain divides it by about ten thousand.

The bench then measures the model's UGB into 50 pF in Icarus (benches/model_ugb_tb.sv). It drives
vref with a 0.1 mV sine in the follower, correlates vref and out over whole periods to get the
closed-loop response t, takes the open-loop gain as t/(1 - t), and bisects for the frequency
where it is 1. The bench runs the open-loop bench's deck on the same cells and prints the
difference as ugb_error_pct (row model_ugb). tests/test_model.py checks the measurement
against the exact response of the same equations within 3%, with the tt parameters and with a
quarter of gm1.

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
