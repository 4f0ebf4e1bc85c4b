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

Once done is high the internal clock is stopped by the kit's integrated clock
gate, sg13g2_lgcp_1, which the RTL instantiates. Its latch holds the enable, the
inverse of done, while clk is high, so the gated clock cannot produce a short
pulse. The flip-flops then draw no dynamic current, and the outputs hold. The
flow's platform lists the cell as don't-use, so synthesis keeps the instance but
would never infer one. Every simulation compiles the kit's cell models
sg13g2_stdcell.v and sg13g2_udp.v with the module.

Synthesis
---------

The module reads into Yosys through ``read_slang``. The generic ``synth`` run
gives 23 flip-flops with asynchronous reset, the clock gate and 49 gates. The
flow's synthesis maps it to 75 cells of about 1680 um\ :sup:`2` at
typ_1p20V_25C.

Flow
----

``scripts/flow.sh`` takes the module through the kit's stock OpenROAD flow on
the platform ihp-sg13g2, with its configuration and constraints in ``flow/``.
Each run starts from an empty ``build/flow``. The flow reads the kit's Liberty,
which is a later release than the platform's copy.

====================  ==========================================================
Setting               Value
====================  ==========================================================
CORNERS               slow (slow_1p08V_125C) and fast (fast_1p32V_m40C)
HOLD_SLACK_MARGIN     0.1 ns
CORE_UTILIZATION      30 %, with a placement density of 0.6
CTS_CLUSTER_SIZE      8, the Liberty's fanout limit
CTS_BUF_DISTANCE      100 um
CTS_ARGS              the stock arguments with -dont_use_dummy_load
MAKE_TRACKS           0.48 um by 0.42 um on Metal1 to Metal5
FASTROUTE_TCL         layer adjustment 0.3
FILL_CELLS            sg13g2_fill_1 and sg13g2_fill_2, no decap cells
====================  ==========================================================

The clock is 1 MHz on clk. decision and rst_n come from the analog side and
every output drives an analog block, so each port is given a fifth of the
period, 200 ns, and the rest of the cycle is left to the analog settling. The
early bound is 0, so a port may change right at the clock edge. The ports see an
sg13g2_buf_1 as driver and 10 fF as load, and every delay carries a derate of
0.95 early and 1.05 late.

The script counts the detailed router's markers, the antenna violations and the
markers of the kit's KLayout deck (row flow_violations). The deck runs without
its density rules, which hold for a whole die after fill and which a block of
110 um without fill cannot meet, so the block's density is not judged here. The
density markers are printed apart (density_markers, no row). The script then
times the routed netlist with OpenSTA and the flow's extracted parasitics, one
corner at a time (rows flow_setup_slack and flow_hold_slack), and runs the logic
benches on the routed netlist (rows routed_logic_bench and routed_logic_reset).
The kit's cell models have no delays, so that simulation checks function only.
The sign-off figures are in the README's table.

Verification
------------

``tests/logic/run.sh`` compiles each bench with Icarus Verilog, with the
kit's cell models and the real-number model of the buffer (``rtl/buffer_model.sv``
with its typical parameters, see the model's page), and prints the failures, the
unknown outputs after reset, the records and a final count. The same script runs
on the routed netlist from the flow.

=======================  =====================================================
Bench                    Checks
=======================  =====================================================
sar_logic_tb.sv          offset from −16 to +16 mV in 0.1 mV steps at step
                         sizes of 0.475, 0.5 and 0.525 mV, around the model of
                         the buffer in 50 ns steps, with every output checked
                         on every edge, done after exactly 58 cycles, six
                         strobes, the nearest code within half a step or the
                         saturated code beyond the range, no switch overlap,
                         a code that holds after done, and restarts from
                         reset asserted in each step; then the calibration
                         record of 1,000 random offsets and step errors
sar_logic_reset_tb.sv    power-up with every register unknown, reset asserted,
                         then a full calibration with random decisions,
                         failing on any unknown or floating output from the
                         assertion of reset onwards
buffer_linearity_tb.sv   the model's follower level at every code, failing on
                         a falling level or a step of 2 mV
=======================  =====================================================

The clock gate's own effect, no edge on the flip-flops after done, is not
probed, because the benches see only the ports so that they run on the routed
netlist as well.

``benches/cosim_check.spice`` runs the compiled module in ngspice through
d_cosim with Icarus, with the clock, reset and decision through kit buffers
and every output driving a sg13g2_buf_1. ``scripts/build_cosim.sh`` compiles
the module into ``build/cosim/`` before the run. The bench prints done_us,
cal_cycles, code_final and strobes for a decision pattern that gives code 38.
