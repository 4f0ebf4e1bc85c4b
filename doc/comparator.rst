Comparator, calibration switch and nonoverlap cells
===================================================

Comparator
----------

The comparator is a StrongARM latch with a PMOS input pair, because both inputs sit 0.25 to
0.35 V above vss. The tail PMOS is switched by the inverted strobe. While strobe is low, four
NMOS devices hold the integrating nodes and the latch outputs at vss and the tail is off, so the
cell draws leakage only. When strobe rises the pair charges the integrating nodes, the
cross-coupled pairs regenerate and one output reaches vdd within a few ns. A high inp gives a
high out_p. Once resolved, no path from vdd to vss remains, so the cell draws no current for the
rest of the strobe cycle either.

Each output drives a kit inverter, and the inverters set a NAND2 SR latch. The latch holds the
decision after strobe falls, so decision is valid at the clock edge that ends the strobe cycle
and stays valid until the next strobe resolves. The inverters are needed because a NAND2 input
presents a different capacitance depending on the state the latch holds. Without them the
previous decision loads one StrongARM output more than the other and biases the next decision.

Each input reaches its gate through a 20 kohm rppd resistor with a 2 pF cap_cmim to vss. When
the tail turns on, the pair draws about 20 to 30 fC of channel charge from its gates. Without
the filter that charge lands on very different capacitances (the amplifier output with 1 to
50 pF against the vref pin with 10 pF behind 20 kohm) and appears as a differential error of
several mV during the decision. With the filter it lands on two equal capacitors and stays
common mode. The filter time constant of 40 ns delays what the comparator sees of the slowly
integrating amplifier output, which does not change the sign of the comparison. The pin sees
only a few mV of kickback.

The input pair is 4 um by 2 um a side (8 um2). Its offset is divided by the open-loop
integration gain during calibration, so it is not trimmed.

.. list-table:: Comparator ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
   * - strobe
     - input
     - high evaluates, low resets, driven by a kit cell
   * - inp
     - input
     - amplifier output
   * - inn
     - input
     - vref
   * - decision
     - output
     - high when inp is above inn, held until the next strobe

Calibration switch
------------------

The calibration switch is one NMOS of 1 um by 0.13 um between a and b, used as s_fb and s_ref.
At ss_1p08V_m40C with the signal at 0.35 V its on-resistance is about 4.9 kohm, which puts the
pole against the 0.3 pF gate of the amplifier pair near 108 MHz. A narrower device raises the
resistance faster than it lowers the injected charge (11.6 kohm at 0.5 um). The half-size dummy
on inn is an sg13_lv_nmos of 0.5 um by 0.13 um with drain and source on inn. Its gate must be
driven by the inverse of fb_gate, so that the dummy turns on as s_fb turns off. An inverter fed
from ref_gate turns the dummy off after the gap and adds charge of the same sign instead.

Nonoverlap cells
----------------

The nonoverlap block is built from kit cells and one kit RC. fb_on passes through a
sg13g2_buf_1, an rppd of about 40 kohm into a cap_cmim of about 0.1 pF, and a second
sg13g2_buf_1. fb_gate is fb_on AND the delayed copy, so it falls at once and rises after the
delay. A first version used a chain of ten sg13g2_dlygate4sd3_1 cells, but with that chain the
operating point of the whole buffer did not converge at ss_1p08V_m40C. ref_gate is ref_on AND the inverted delayed copy, so it rises only
once the delayed fb_on has fallen. One chain therefore sets the gap in both directions. When
both inputs are low at the end of calibration, both gates stay low.

.. list-table:: Nonoverlap ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
   * - fb_on, ref_on
     - input
     - from the logic, complementary or both low, changing on the same clock edge
   * - fb_gate
     - output
     - gate of s_fb and of the dummy inverter
   * - ref_gate
     - output
     - gate of s_ref

Testbenches
-----------

The comparator testbench drives strobe through sg13g2_buf_1 from a 1 MHz clock edge, high
for 1 us in every 5 us, feeds inn from {vref} through 20 kohm with 10 pF at the pin, and feeds
inp through 1.1 kohm with {cload} (1 pF by default) as a stand-in for the amplifier output.
decision drives an sg13g2_buf_1. The first strobe sees inp 0.2 mV below inn, the second 0.2 mV
above and the third 0.2 mV below again, and decision is read 10 ns before strobe falls and
200 ns after. A binary search of eleven single-strobe runs over plus and minus 20 mV then finds
the input-referred offset to 0.02 mV.

The nonoverlap testbench drives fb_on and ref_on through sg13g2_buf_1 cells, switches from
s_fb to s_ref and back, and then takes both low. The gates drive two calibration switches on a
0.35 pF inn node with the dummy and its inverter. A gap is the time from one gate falling
through vdd/2 to the other rising through vdd/2, so a positive gap means no overlap.

.. list-table:: Testbench figures
   :header-rows: 1

   * - Figure
     - Meaning
   * - resolve_pos, resolve_neg
     - 1 when decision is right for +0.2 mV and -0.2 mV, before and after strobe falls
   * - decision_pos_mv, decision_neg_mv
     - worst decision level in those samples
   * - idle_na
     - comparator supply current with strobe low
   * - kick_gate_mv, kick_inp_mv
     - peak-to-peak disturbance on the inn-side gate and on the inp pin over one strobe
   * - offset_mv
     - input-referred offset
   * - gap_fb_to_ref_ns, gap_ref_to_fb_ns
     - time between one gate opening and the other closing
   * - ron_fb_kohm
     - s_fb on-resistance with 0.35 V on both sides
   * - inn_dip_mv
     - largest drop of inn below vref while switching from s_fb to s_ref
   * - ref_gate_end_mv
     - highest level of ref_gate after both inputs are low

Results
-------

All figures are from the schematic with estimated wire loads, run through signoff sim on one
sample without mismatch unless noted.

.. list-table:: Comparator, cload 1 pF
   :header-rows: 1

   * - Corner
     - vref (V)
     - resolve_pos
     - resolve_neg
     - idle_na
     - kick_gate_mv
     - kick_inp_mv
     - offset_mv
   * - tt_1p20V_27C
     - 0.25
     - 1
     - 1
     - 0.36
     - 38.2
     - 2.0
     - 0.01
   * - tt_1p20V_27C
     - 0.35
     - 1
     - 1
     - 0.36
     - 31.5
     - 1.7
     - -0.01
   * - ss_1p08V_m40C
     - 0.25
     - 1
     - 1
     - 0.07
     - 23.4
     - 1.2
     - -0.01
   * - ss_1p08V_m40C
     - 0.35
     - 1
     - 1
     - 0.07
     - 17.4
     - 0.9
     - -0.01
   * - ff_1p32V_85C
     - 0.25
     - 1
     - 1
     - 15.9
     - 56.5
     - 3.0
     - 0.01
   * - ff_1p32V_85C
     - 0.35
     - 1
     - 1
     - 15.9
     - 49.1
     - 2.6
     - 0.01

decision reached the full supply for a high decision and stayed below 0.02 mV for a low one at
every corner. At tt_1p20V_27C with cload of 50 pF and vref of 0.3 V both resolve figures were 1
and kick_inp_mv was 0.7. Eight mismatch samples at tt_1p20V_27C gave offsets from -0.73 to
+5.11 mV (sigma 2.2 mV), so resolve_pos and resolve_neg hold only without mismatch. Divided by
the integration gain of about 125, the largest of these is 0.04 mV at the amplifier input.

.. list-table:: Nonoverlap and switch, from the sign-off run of this version
   :header-rows: 1

   * - Corner
     - gap_fb_to_ref_ns
     - gap_ref_to_fb_ns
     - ron_fb_kohm
     - inn_dip_mv
   * - tt_1p20V_27C
     - 3.45
     - 3.61
     - 1.72
     - 0.68
   * - ss_1p08V_m40C
     - 4.89
     - 5.08
     - 4.93
     - 0.44
   * - ff_1p32V_85C
     - 2.74
     - 2.82
     - 1.13
     - 0.97

ref_gate stayed below 0.6 mV after both inputs went low at every corner.

Limits
------

A transient run in ngspice is noiseless. The 2 pF input capacitors set a sampled noise of about
45 uV rms a side at 27 C, which is not simulated and is divided by the integration gain like the
offset. The comparator testbench takes a largest step of 5 ns, with the strobe's edges as
breakpoints; it reads the same decisions as at 0.25 ns at every corner and crossing, and the
crossed-gate fault still decides wrongly at every corner, at an eighth of the CPU time. The
searched offset (offset_mv) starts each step of its search from an operating point in which the
SR latch sits at its symmetric point, so which way the latch falls at the first strobe moves it by
a few steps of the search (0.02 mV each); doc/runs/comparator_offset.txt has the drawn cell against
its schematic.
