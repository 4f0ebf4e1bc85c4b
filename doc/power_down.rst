Power-down
==========

The pin pd (active high, a CMOS level) stops the buffer and keeps its trim. One kit inverter in
the buffer makes pd_n, and every block takes pd or pd_n at the gate of a small switch. Nothing is
powered from a separate supply. The calibration logic takes pd as well (doc/sar_logic.rst).

Power-down state
----------------

.. list-table::
   :header-rows: 1

   * - Block
     - In power-down
   * - bias generator
     - vp and casp pulled to vdd, vn and casn to vss, the start-up pull-up opened in series and
       the start node pulled to vss; the cascode midpoints tied to the rail that keeps them off
   * - amplifier
     - the bias line (ibias, with ccb on it) and d3 pulled to vdd, the tail, d1 and v2 to vss,
       v1 held high by a weak pull-up, out pulled to vss
   * - trim DAC
     - ibias_dac pulled to vdd; the code stays on the steering gates
   * - comparator
     - strobe held low by the logic, the SR latch set to decision low by a pull-down on decision
   * - switches
     - s_fb closed and s_ref opened through the nonoverlap block's inputs, with no clock

v1 is held high rather than low. With v1 high, mn2 and mnf keep v2 and out low until stage 1 is
back, and the loop takes out up to its level from below. With v1 tied low, the output stage woke
before stage 1 and out overshot vref by up to 310 mV at ss_1p08V_m40C with 1 pF. The pull-up is a
0.15 um by 20 um PMOS because the input pair carries its current from v1 into the tied tail. d1
and v1 each carry one switch of each kind, so the mirror sees the same load.

The out pull-down (0.5 um by 0.3 um) takes 50 pF to 10 mV within 0.5 us at ss_1p08V_m40C and
leaks 2.5 nA at ff_1p32V_85C when off. At 0.3 um and above its leakage at 85 C is set by the
drain junction, not by the channel, so a longer device does not leak less.

Nodes without a driven level
----------------------------

Every node whose DC paths are all off devices in power-down is tied. The list was made from the
netlists and checked against operating points with pd high at the three corners.

.. list-table::
   :header-rows: 1

   * - Node
     - Held by
   * - bias vp, casp, m2d, yd, zd, m12d
     - switches to vdd
   * - bias vn, casn, start, m4d, mo
     - switches to vss
   * - bias vr, ms1d, pa
     - r1, ms1 and the diode cp1, at vdd
   * - bias nb, ctat, mix
     - the diode cn3, r2 and the diode m11, at vss
   * - bias pd_slow, kick_n
     - the one-shot's charge switch and its nand, at vdd
   * - amplifier ibias, d3
     - switches to vdd
   * - amplifier tail, d1, v2, out
     - switches to vss (v2 and out also by mn2 and mnf)
   * - amplifier v1
     - the weak pull-up against the input pair, 0.3 to 0.6 V
   * - amplifier c1, c2
     - rc to out and r2 to v2
   * - trim DAC ibias_dac
     - switch to vdd
   * - trim DAC unit groups
     - their steering PMOS to trim_a or trim_b, a threshold above the lower
   * - comparator integ_p, integ_n, out_p, out_n
     - the reset NMOS, strobe low
   * - comparator decision, decision_b
     - the latch-state pull-down and the nand
   * - comparator tail
     - the input PMOS, a threshold above the lower gate
   * - inn
     - s_fb to out

The internal nodes of off series stacks inside kit cells (in the nand and and gates) sit at
leakage levels that differ from one solver path to another by up to 0.2 V. They drive no gate.

Wake-up
-------

From the forced state the constant-gm core restarts from zero current with vp at vdd, which the
weak start-up branch alone does slowly. A one-shot of rppd (0.5 um by 1000 um, about 510 kohm) and
cap_cmim (34 um square, about 1.7 pF), timed from pd's fall, pulls start up through a long PMOS
for about half a microsecond, and lets go by itself once the core runs and ms2 takes start down.
The kick's capacitor is charged by a switch on entering power-down, so a short power-down still
gives a full pulse. The wake rows below hold the whole buffer to 10 us; it wakes within 1.5 us.

The logic raises done a fixed 14 clock edges after pd falls (two for the synchroniser and a wake
count of 12), which covers the worst wake time with margin at the 1 MHz clock. A pd that falls
while rst_n is low leaves no wake count; the calibration that follows the release samples its
first decision on the seventeenth edge after it, 16 us after its first edge.

Benches and rows
----------------

pd_state is an operating point with pd high, never a transient after entering power-down,
because leakage drifts a floating node over milliseconds. The buffer's pins are held by kit
cells from a supply of their own, so pd_current is the buffer's supply current alone. The bench
prints every kit-cell input left between 10% and 90% of vdd, and it reaches the operating point
twice, with the comparator's latch started low and high by nodesets. ngspice falls back to gmin
stepping on this circuit, which drops nodesets, so with sources=1 the second point is reached by
stepping the sources instead. There a latch without a defined state stops on its symmetric point
(the planted fault pd_latch_gate: 48 uA more at tt_1p20V_27C and three kit-cell inputs at mid
rail). Source stepping of the whole buffer does not converge in ngspice at ss_1p08V_m40C, so the
rows on that start hold at tt_1p20V_27C and ff_1p32V_85C, with the reason in the configuration.

wake starts from the operating point with pd high, drops pd through a kit buffer at 0.5 us and
runs 15 us. Its normal-mode level comes from an operating point with pd low. wake_time is the
time from pd's fall until out stays within 1 mV of that level, and wake_overshoot the highest
out above vref after pd's fall. The wake rows also run at ss_1p08V_m40C_bcs in
signoff/crossings.toml, where the one-shot is shortest against the slowest core.

The logic runs in d_cosim, so its leakage never reaches an analog supply. The flow's power report
of the routed logic gives its leakage, which the datasheet adds to pd_current.

make pd_run runs the whole buffer with its logic at tt_1p20V_27C twice: powered down for 10 us
after done, and powered down for 10 us in the middle of the search (doc/runs/pd_run.txt).
