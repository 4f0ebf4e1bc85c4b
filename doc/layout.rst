Drawn core
==========

The core (amplifier, trim DAC, cc1, cc2, ccb, rc and r2) is drawn by scripts/layout_core.py,
which places the kit's PCells (SG13_dev) and, for the seven steering inverters, the kit's
sg13g2_inv_1 layout with explicit coordinates. ``make layout`` writes build/gds/core.gds, and
scripts/plot_layout.py draws doc/plots/core_layout.png from it. Every size stands in a table at
the top of the script and follows circuits/amplifier.spice and circuits/trim_dac.spice. LVS
holds the two together.

.. image:: plots/core_layout.png

Floor plan
----------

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
--------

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
-----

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
------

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
     - 804.5 fF (extracted layout, capacitance only)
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
