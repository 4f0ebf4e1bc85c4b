Calibration logic
=================

The calibration logic (``rtl/sar_logic.sv``) runs the successive-approximation
search that trims the amplifier offset once after reset. It is a single
synthesisable SystemVerilog module, clocked at 1 MHz, and every output is
taken straight from a flip-flop so that no glitch reaches an analog switch.

Ports
-----

========  =========  ==========================================================
Port      Direction  Function
========  =========  ==========================================================
clk       input      calibration clock, 1 MHz
rst_n     input      active-low reset, asserted asynchronously
decision  input      comparator result, 1 when out is above vref
code      output     trim code, 6 bits
half      output     half-step cell on trim_b, high during the search
fb_on     output     feedback switch s_fb closed
ref_on    output     switch s_ref closed, inn tied to vref
strobe    output     comparator strobe
done      output     trim code held and loop closed
========  =========  ==========================================================

Sequence
--------

Cycles are counted from the first rising edge of clk after rst_n rises, so
cycle 1 begins on that edge. Each trial sets the bit under trial, presets the
loop, compares with the loop open and strobes the comparator. The decision is
sampled on the rising edge that ends the strobe cycle, and a decision of 1
clears the bit under trial. The next bit is set on the same edge.

=====================  =========================  ======  =====  ======  ======  ====
Step                   Cycles                     code    fb_on  ref_on  strobe  half
=====================  =========================  ======  =====  ======  ======  ====
hold at middle code    1 to 8                     32      1      0       0       1
trial preset           3 per trial                search  1      0       0       1
trial compare          4 per trial                search  0      1       0       1
trial strobe           1 per trial                search  0      1       1       1
final close            57 and 58                  result  1      0       0       0
done                   from the end of cycle 58   result  1      0       0       0
=====================  =========================  ======  =====  ======  ======  ====

The trial of bit b occupies cycles 9 + 8(5 − b) to 16 + 8(5 − b), so the six
trials fill cycles 9 to 56. done rises on the rising edge that ends cycle 58,
which is 58 clock periods after the first edge and within the 64 cycles that
the specification allows. While rst_n is low the outputs hold the values of
the hold step with done low.

fb_on and ref_on are never high together. Both change on the same clock edge,
and the nonoverlap cells in the buffer open one switch before the other closes.

Restart and clock gating
------------------------

Asserting rst_n at any time returns every output to the hold step at once and
restarts the sequence from cycle 1 when rst_n rises again. This also holds
after done, because the reset is asynchronous and does not need the gated clock.
rst_n must stay low for at least one low phase of clk, so that the clock gate
opens again before the first edge. Its release must meet the recovery time of
the flip-flops, which is met when it rises away from a rising edge of clk.

Once done is high the internal clock is stopped by a latch-based gate written
in the RTL. A latch transparent while clk is low holds the enable, and the
gated clock is clk AND that enable, so it cannot produce a short pulse. The
flip-flops then draw no dynamic current, and the outputs hold. Synthesis
keeps this latch as the only one in the design.

Synthesis
---------

The module reads into Yosys through ``read_slang``. The generic ``synth`` run
gives 23 flip-flops with asynchronous reset, the clock-gate latch and 50 gates.
Mapped to sg13g2_stdcell at typ_1p20V_25C it gives 78 cells with an area of
about 1700 um\ :sup:`2`.

Verification
------------

``tests/logic/run.sh`` compiles both benches with Icarus Verilog and prints
the failures, the unknown outputs after reset and a final count.

=======================  =====================================================
Bench                    Checks
=======================  =====================================================
sar_logic_tb.sv          offset from −16 to +16 mV in 0.05 mV steps at step
                         sizes of 0.475, 0.5 and 0.525 mV, against a stand-in
                         of the buffer, with every output checked on every
                         edge, done after exactly 58 cycles, six strobes, the
                         nearest code within half a step or the saturated code
                         beyond the range, no switch overlap, a stopped clock
                         after done, and restarts from reset asserted in each
                         step
sar_logic_reset_tb.sv    power-up with every register unknown, reset asserted,
                         then a full calibration, failing on any unknown or
                         floating output from the assertion of reset onwards
=======================  =====================================================

``benches/cosim_check.spice`` runs the compiled module in ngspice through
d_cosim with Icarus, with the clock, reset and decision through kit buffers
and every output driving a sg13g2_buf_1. ``scripts/build_cosim.sh`` compiles
the module into ``build/cosim/`` before the run. The bench prints done_us,
cal_cycles, code_final and strobes for a decision pattern that gives code 38.
