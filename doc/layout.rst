Layout
======

The core, the calibration switches, the nonoverlap block and the comparator are drawn, each as
a leaf cell by a short script of its own that shares the drawing helpers of
scripts/layout_common.py (rectangles, via stacks, PCell and standard-cell placement, tap bars
and a row of MOS fingers). Every configuration simulates each leaf from Magic's extraction,
capacitance only, with the fingers of each device joined and the bodies of poly resistors spread
onto their ends (``make extracted``, scripts/merge_fingers.py). The bias generator is still a
schematic, and the wires between the leaves are the stated capacitors of circuits/wires.spice.
The checks and the extracted figures in the tables of the three calibration-path leaves come
from their own configurations in the clean-clone CI run at commit 25b1db0, and the schematic
figures beside them from hand runs of ``signoff sim --schematic``.

Core
----

The core (amplifier, trim DAC, cc1, cc2, ccb, rc and r2) is drawn by scripts/layout_core.py,
which places the kit's PCells (SG13_dev) and, for the seven steering inverters, the kit's
sg13g2_inv_1 layout with explicit coordinates. ``make layout`` writes build/gds/core.gds, and
scripts/plot_layout.py draws doc/plots/core_layout.png from it. Every size stands in a table at
the top of the script and follows circuits/amplifier.spice and circuits/trim_dac.spice. LVS
holds the two together.

.. image:: plots/core_layout.png

Floor plan
~~~~~~~~~~

The trim DAC's unit array sits at the bottom, with the steering switches and their inverters
above it. The NMOS row of the amplifier follows, then the PMOS row, whose height above the NMOS
row is set by the two rows of mnf. The three MIMs sit in one row above the amplifier. Their top
plates (TopMetal1) go to v1 and to the bias line, and their bottom plates (Metal5) to c1, c2 and
out, so the amplifier's wiring stays on Metal1 to Metal4 under and beside them. Metal4 trunks
over the NMOS row carry v1, v2, d3 and out, and Metal4 tracks above the PMOS row take out, ibias,
v1, c2 and c1 to the capacitors. rc and r2 stand beside mnf, under mp2 and mp3d, and their upper
ends rise in Metal3 over those devices to the c1 and c2 tracks.

The power-down switches sit beside the nodes they tie. xpd_tail, xpd_d1 and its match on v1
stand in one row above the mirror's ring, drawn alike. The weak pull-up on v1 and its match on d1
(0.15 um by 20 um each) share an NWell between the mirror's ring and the pair's, mirrored about
its ntap bar, so that d1 and v1 each carry one NMOS and one long PMOS of the same drain area.
xpd_v2 and xpd_out stand beside mnf's tie bar under rc, xpd_line in the gap between mtail and
mbias, xpd_d3 between mp3d and mp3, and xpd_dac in the DAC's NWell above its ring. pd and pd_n
run as two 0.3 um Metal4 lines from their pins at the left edge, pd_n reaching xpd_dac through
Metal5. In the extraction pd couples 2.4 fF to v1 and 0.2 fF to d1, against 149 fF and 28 fF of
wiring on those nets.

.. list-table::
   :header-rows: 1

   * - Row
     - Devices, left to right
   * - NMOS
     - mirror (6 fingers of 6 um by 1.5 um, end dummies included, in its ptap ring), mn2 (8 fingers of 9.95 um by
       1.5 um), mn3 (2 fingers), mnf (two rows of 20 fingers of 8 um by 1.5 um, gates joined
       between the rows, sources on the outer ptap bars), rc, r2
   * - PMOS
     - input pair in its own NWell and ntap ring, mtail, mbias (10 fingers of 4 um by 2 um),
       mp2 (8 fingers), mp3d (6 fingers of 4 um by 0.5 um), mp3 (34 fingers)

The core measures 134.1 um by 131.1 um (17,583 um²). These are the bounding box of
build/gds/core.gds as scripts/plot_layout.py prints it, and the same area is the figure
core.area_um2 of ``signoff run signoff/core.toml``. The PMOS row, with the ten fingers of mbias,
sets the width.

Matching
~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Block
     - Arrangement
   * - input pair
     - one 18-finger row of two-finger units in ABBA order, with a dummy finger at each end, in
       its own NWell inside an ntap ring tied to the tail
   * - stage-1 mirror
     - md1 mv1 mv1 md1 between end dummies, inside a ptap ring; the dummies sit wholly on d1
   * - trim DAC
     - 110 units of 0.5 um by 10 um (63 code units, the half-step unit and 46 reference units)
       in 5 columns of 22, inside a ring of dummy units tied to vdd. Each binary group takes
       point-symmetric pairs spread over the array, and the groups of odd count (bit 0 and the
       half-step unit) take the central pair.

The dummies of the DAC have their own poly on vdd and those of the mirror sit on d1, because
netgen drops a dummy only when its gate, source and drain share one net.

Ports
~~~~~

Every port is labelled on metal in the top cell, in the order of circuits/core.spice.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
   * - vdd, vss
     - Metal2 spines at the left edge
   * - inp, inn
     - Metal3, from the pair's gate bars
   * - out, ibias
     - Metal4 tracks above the PMOS row
   * - ibias_dac
     - Metal3 bus of the reference units
   * - code5 to code0, half
     - Metal2, at the steering inverters
   * - pd, pd_n
     - Metal4 lines from the left edge

Checks
~~~~~~

signoff/core.toml (kind analog) runs the kit's DRC deck, LVS (Magic and netgen) and the
extraction of capacitance, then holds core_phase_margin on the extracted core at the three
corners. scripts/check_rules.py measures two of the kit's rules on the same GDS, independently
of the kit's deck: every part of an N+ area outside an NWell within 20 um of a substrate tie
(LU.b), and the spacing beside wide lines on Metal1 to Metal5 and TopMetal2. Its test,
tests/test_check_rules.py, draws small layouts just inside and just outside each distance.
Antennas and metal density are not checked.

For the layout drawn with the sizes now in circuits/amplifier.spice, ``signoff run
signoff/core.toml`` and ``python3 scripts/check_rules.py build/gds/core.gds`` gave the
following.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC (kit deck)
     - no violation
   * - LVS
     - 121 devices and 16 ports match
   * - extracted wiring capacitance
     - 804.3 fF (extracted layout, capacitance only)
   * - core_phase_margin
     - 58.0 deg at ff_1p32V_85C, 50 pF, vref 0.25 V, the lowest of 12 cases over the three
       corners (extracted layout). make ccb_worth gives 58.3 deg there on the schematic, before
       the power-down switches.
   * - planted faults
     - ccb_plates_swapped and ccb_on_vdd both caught by LVS
   * - LU.b (check_rules.py)
     - worst N+ to substrate tie 10.95 um, limit 20 um
   * - wide-metal spacing (check_rules.py)
     - no violation on Metal1 to Metal5 and TopMetal2

Calibration switches
--------------------

scripts/layout_cal_switches.py draws circuits/cal_switches.spice in one row: the inverter that
drives the dummy at the left end, then s_fb, the dummy and s_ref, all in the same orientation,
with the inn sides of s_fb and s_ref facing the dummy. inn is a short Metal1 comb under the row,
1.7 um or more from the gate wires, which leave above the row. vss and vdd run along the
inverter's rails, with a ptap bar under vss.

.. image:: plots/cal_switches_layout.png

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - size
     - 5.47 um by 4.39 um (24 um2)
   * - DRC (kit deck)
     - no violation
   * - LVS
     - 5 devices and 7 ports match; the dummy is compared, because its gate is not on inn
   * - extracted wiring capacitance
     - 3.3 fF, of which 37 aF couple inn to fb_gate_n and 11 aF to fb_gate
   * - switch_charge_step (signoff/switches.toml)
     - +0.012 to +0.084 mV on the extracted cell against -0.133 to -0.009 mV on the schematic,
       limit ±0.5 mV; without the dummy the schematic gives -2.3 to -3.6 mV
   * - LU.b (check_rules.py)
     - worst N+ to substrate tie 1.70 um

Nonoverlap block
----------------

scripts/layout_nonoverlap.py places the block's seven kit cells abutted on the kit's CoreSite
row, the delay MIM at the left end of the row and the delay rppd as one straight strip of 78 um
under it. Nets between cells run in Metal2 columns to three Metal3 tracks above the row.

.. image:: plots/nonoverlap_layout.png

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - size
     - 79.94 um by 9.30 um (743 um2); the resistor sets the width
   * - DRC (kit deck)
     - no violation
   * - LVS
     - 36 devices (34 MOS, one rppd, one cap_cmim) and 8 ports match
   * - extracted wiring capacitance
     - 40.0 fF, of which 4.7 fF sit on fb_slow beside the 0.1 pF MIM
   * - nonoverlap_block_fb_to_ref and _ref_to_fb (signoff/nonoverlap.toml)
     - 3.01 to 5.51 ns on the extracted block against 2.73 to 5.05 ns on the schematic, 9 to
       10% longer at every corner, limits 1 to 10 ns
   * - LU.b (check_rules.py)
     - worst N+ to substrate tie 1.29 um

Comparator
----------

scripts/layout_comparator.py draws the comparator symmetric about one vertical axis. The input
pair is a cross-quad with an end finger on vdd at each side (xdummy_p and xdummy_n in the
schematic), the latch's cross-coupled pairs and reset devices are mirrored, and integ_p and
integ_n, out_p and out_n, and decision and decision_b each cross the axis twice, the second
crossing drawn as the mirror image of the first so that both nets see the same neighbours. vss
shields stand at equal distances from the crossings, strobe_b is fed from the axis, and the
strobe inverter sits 8 um from the decision lines. The SR latch's kit cells are mirrored, with
xpd_state behind them and xpd_dummy in its mirror place. The two input filters, each an rppd
strip and a 36.5 um MIM, stand at the two sides.

.. image:: plots/comparator_layout.png

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - size
     - 100.60 um by 41.22 um (4,147 um2); the two MIMs set the width
   * - DRC (kit deck)
     - no violation
   * - LVS
     - 33 devices and 7 ports match
   * - extracted wiring capacitance
     - 96.1 fF
   * - comparator_drawn_resolves_high (signoff/comparator.toml)
     - right at the three corners, vref 0.3 V
   * - searched offset (offset_mv)
     - -0.127 to +0.049 mV drawn against -0.010 to +0.049 mV on the schematic
       (doc/runs/comparator_offset.txt); the search's step is 0.02 mV
   * - planted fault
     - comparator_pair_crossed (the pair's gates crossed in the layout) caught by LVS
   * - LU.b (check_rules.py)
     - worst N+ to substrate tie 2.20 um
