Calibration logic
=================

The calibration logic (``rtl/sar_logic.sv``) runs the successive-approximation
search that trims the amplifier offset once after reset, and again after a
power-down that cuts the search short. It is a single synthesisable
SystemVerilog module, clocked at 1 MHz. Every output is a flip-flop's value,
forced to the hold step during a power-down before done. The force and the
flip-flop change together only when pd rises right on a clock edge, and the
buffer then holds its switches and strobe from its own pd input, so no glitch
reaches an analog switch.

Ports
-----

========  =========  ==========================================================
Port      Direction  Function
========  =========  ==========================================================
clk       input      calibration clock, 1 MHz
rst_n     input      active-low reset, asserted asynchronously
decision  input      comparator result, 1 when out is above vref
pd        input      power-down, active high, acts at once when it rises
code      output     trim code, 6 bits
half      output     half-step cell on trim_b, high during the search
fb_on     output     feedback switch s_fb closed
ref_on    output     switch s_ref closed, inn tied to vref
strobe    output     comparator strobe
done      output     trim code held, loop closed and out valid
========  =========  ==========================================================

============  =======  ======================================================
Parameter     Default  Function
============  =======  ======================================================
WAKE_CYCLES   12       clock cycles from the synchronised fall of pd to the
                       first cycle of a new calibration, or to done
============  =======  ======================================================

Sequence
--------

Cycles are counted from the first rising edge of clk after rst_n rises, so
cycle 1 begins on that edge. After a power-down, cycle 1 begins on the edge
that ends the wake count. Each trial sets the bit under trial, presets the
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

Power-down
----------

pd reaches the analog buffer directly and the logic through a synchroniser of
two flip-flops on clk. Both are set as soon as pd rises, without a clock, and
the second clears on the second rising edge of clk after pd falls, as in a
reset synchroniser. A latch, pd_seen, records that pd has been high since the
last reset: it is transparent to a tied-high input while pd is high and is
cleared while rst_n is low with pd low, so pd takes precedence. The logic acts
on asleep, the synchroniser's second bit gated by pd_seen. The kit has no plain
flip-flop with both a set and a reset, so the latch stands beside the
synchroniser instead of a reset on it.

=============  ===================================  ===========================
pd rises       While pd is high                     After pd falls
=============  ===================================  ===========================
before done    hold step at once: code 32, half     wake count, then a new
               and fb_on high, ref_on, strobe and   calibration from cycle 1,
               done low                             with done 58 cycles later
after done     code kept, fb_on high, half,         wake count, then done high
               ref_on and strobe low, done low at   with the same code
               once
=============  ===================================  ===========================

The wake count keeps any decision off a bias that is still restarting. It
starts on the edge that clears asleep and lasts WAKE_CYCLES clock cycles,
12 us at 1 MHz, which covers a wake-up of the bias of up to 10 us. Its last
edge is cycle 1 of the new calibration, or the edge on which done rises again.
That is the fourteenth rising edge of clk after pd falls: two for the
synchroniser and twelve for the count. A rise of pd within the wake count
returns the logic to power-down, and its fall starts a full count again.

If clk is stopped, asleep stays high after pd falls. The outputs then keep
their power-down values, and done stays low until the clock has run the
synchroniser and the count.

rst_n takes precedence over pd. Asserted during a power-down, it returns the
outputs to the hold step and clears the code, as at any other time. Released
while pd is still high, it leaves the logic in power-down, and the calibration
follows the wake count after pd falls. A calibration after reset has no wake
count. With pd low at the release, done rises on the fifty-ninth rising edge
of clk after it, 58 cycles after the first, whatever state the synchroniser
powered up in and however short the reset, since rst_n clears pd_seen and with
it asleep. A pd that falls while rst_n is still low clears pd_seen as it falls,
so it leaves no wake count either, even with no edge of clk between its fall
and the release.

===============  ====  =====  ====================================================
Register         Bits  Clock  Function
===============  ====  =====  ====================================================
pd_sync          2     clk    synchroniser, set by pd; the second bit gives asleep
pd_seen          1     none   latch, set while pd is high, cleared while rst_n
                              is low with pd low; gates asleep
wake_pending     1     clk    a wake count is due or running
wake_count       4     gated  cycles of the wake count, cleared while asleep
edge_count       6     gated  clock edges of the calibration
trial_bit        6     gated  bit under trial
code_reg         6     gated  trim code
half_reg         1     gated  half step
fb_on_reg        1     gated  feedback switch
ref_on_reg       1     gated  reference switch
strobe_reg       1     gated  comparator strobe
calibrated       1     gated  search finished, code valid
===============  ====  =====  ====================================================

wake_pending is set on every edge of clk that finds asleep high, which a fall
of pd with rst_n high always leaves two of, and is cleared on the edge that ends the
wake count. The output gate forces the hold step while calibrated is low and
either asleep or wake_pending is high. During the wake count the registers
load the hold step on every edge, and the first edge of the new calibration
gives the same values, so the gate and the registers never change an output
together. done is calibrated gated by asleep and wake_pending, so it falls
with pd and rises with the edge that clears wake_pending.

Restart and clock gating
------------------------

Asserting rst_n at any time returns every output to the hold step at once and
restarts the sequence from cycle 1 when rst_n rises again. This also holds
after done, because the reset is asynchronous and does not need the gated clock.
rst_n must stay low for at least one low phase of clk, so that the clock gate
opens again before the first edge. Its release must meet the recovery time of
the flip-flops, which is met when it rises away from a rising edge of clk.

The registers of the search and the wake counter run on a clock gated by the
kit's integrated clock gate, sg13g2_lgcp_1, which the RTL instantiates. Its
enable is high while the search runs or the wake count runs, and low while
asleep is high, so the gate is closed after done and for the whole of a
power-down, and the schedule counter holds. The latch holds the enable while
clk is high, so the gated clock cannot produce a short pulse. After done the
gated flip-flops draw no dynamic current, and only the synchroniser and
wake_pending, which must see pd fall while the gate is closed, stay on clk.
The flow's platform lists the cell as don't-use, so synthesis keeps the
instance but would never infer one. Every simulation compiles the kit's cell
models sg13g2_stdcell.v and sg13g2_udp.v with the module.

pd is the one input that moves the enable without a clock. After done the
enable is already low, so pd does not reach the gate. Before done, a rise of
pd just as clk rises may leave a runt edge on the gated clock. The registers
it reaches are loaded with the hold step in the wake count, and the outputs
show the hold step meanwhile. calibrated can change only on edge 59, where the
code is already final, so either outcome leaves a consistent state.

Synthesis
---------

The module reads into Yosys through ``read_slang``. The generic ``synth`` run,
with the kit's Liberty read as a library of black boxes, gives 30 flip-flops,
28 with an asynchronous reset and the two of the synchroniser with an
asynchronous set, the clock gate, the latch pd_seen and 101 gates. The flow's
synthesis maps it to 164 cells of about 2740 um\ :sup:`2` at typ_1p20V_25C,
with a tie cell on the latch's input (scripts/flow.sh in the clean-clone CI run
at commit 172d2f7). The kit has no flip-flop with a set, so
the synchroniser is built from reset flip-flops that hold its inverse, with pd
inverted onto their reset. The latch is the kit's sg13g2_dlhrq_1, instantiated
by the RTL as the clock gate is, and keeps its instance name, pd_latch.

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
early bound is 0, so a port may change right at the clock edge. pd comes from
the chip's control logic at any time; it sets the synchroniser without a clock
and its fall is synchronised, so its paths are false paths. pd is also the
gate of pd_seen, which OpenSTA lists as an unclocked latch pin, and no path
through the latch is timed. Its input is tied high, so it changes only as pd
rises, which sets the synchroniser at the same moment, or as rst_n falls with pd
low, while every register that asleep reaches is held in reset. The ports see an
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
                         reset asserted in each step; then the power-down
                         cases below; then the calibration record of 1,000
                         random offsets and step errors; beside these, the
                         power-up cases below
sar_logic_reset_tb.sv    two copies, one with pd low and one powered down
                         until ten cycles after reset: power-up with every
                         register unknown, reset asserted, then a full
                         calibration with random decisions, failing on any
                         unknown or floating output of either copy from the
                         assertion of reset onwards
buffer_linearity_tb.sv   the model's follower level at every code, failing on
                         a falling level or a step of 2 mV; then a power-down,
                         failing unless out is within 1 % of vss 1 us after
                         pd rises, stays there until the model's wake delay
                         has run from the fall of pd, and returns to its level
=======================  =====================================================

The power-down cases of sar_logic_tb.sv check every output at once after pd
rises, on every edge and on every change in between.

====================  =========================================================
Case                  Checks
====================  =========================================================
pd in the search      pd after each of edges 1 to 58, in the high or low phase
                      of clk, with the clock running for five cycles or
                      stopped for 40 us with pd falling halfway: the hold
                      step at once and throughout, no edge of the gated
                      clock, the hold step through the synchroniser and the
                      wake count, then a full calibration checked as in the
                      sweep, ending at the nearest code
pd after done         in the high or low phase, with the clock running for
                      five cycles or stopped for 40 us with pd falling after
                      10 us: code and half kept, done low at once, through
                      the wake count and with the clock stopped, and high on
                      the fourteenth edge after pd falls; twelve edges of the
                      gated clock in the wake count and none in power-down or
                      after it
pd held 100 cycles    as pd after done, with the outputs checked on each of
                      100 edges in power-down
pd in the wake        pd again after the eighth edge that follows its fall,
                      within the wake count, before and after done: a full
                      wake count after its second fall
reset in power-down   rst_n asserted and released while pd is high, before
                      and after done: the hold step, no gated edge, then the
                      wake count and a full calibration to the nearest code
pd within reset       a pd pulse inside reset: done 58 cycles after release
pd falls in reset     pd rising in the search and falling in the last low
                      phase of a reset, a fifth of a period before rst_n
                      rises: done 58 cycles after release with no wake
                      count, and the nearest code
====================  =========================================================

The power-up cases of sar_logic_tb.sv run on copies of the module that start
at time 0 with every register unknown, pd low and every decision 0, beside the
sequence above. rst_n is low over one of three short spans: 0.9 to 1.4 us,
with no rising edge of clk inside; 1 ns to 1.4 us, over the edge at 0.5 us;
and 1 ns to 1.001 us, over that edge and released just after the falling edge.
On the RTL the synchroniser is placed in each of its four states as rst_n
falls, twelve cases. In the routed netlist the synchroniser is two cells of the
kit, whose state the bench cannot assign, so there it stays unknown, as the
kit's cell models start every flip-flop and latch, three cases. Each case fails on an output other than
the hold step while rst_n is low, an unknown output on any of 80 edges after
the release, or a done that does not rise on the fifty-ninth edge, 58 cycles
after the first edge after the release.

sar_logic_tb.sv counts edges of the gated clock at the GCLK pin of the gate's
instance, clock_gate, which keeps its name through the flow, so the same
check runs on the routed netlist.

The planted fault ``tests/faults/pd_clears_code.patch`` loads the hold step in
the wake count after done as well, so a power-down after calibration returns
the code to 32. The power-down cases after done fail with it.

``benches/cosim_check.spice`` runs the compiled module in ngspice through
d_cosim with Icarus, with the clock, reset and decision through kit buffers,
pd held low, and every output driving a sg13g2_buf_1.
``scripts/build_cosim.sh`` compiles the module into ``build/cosim/`` before
the run. The bench prints done_us,
cal_cycles, code_final and strobes for a decision pattern that gives code 38.
``benches/harness.spice`` passes pd to the logic and to the buffer, and the
benches that include it, top and powerup, hold pd low.
