Design failures
===============

Each failure met in design, with its cause and fix. Figures are from the schematic, simulated
through ``signoff sim`` at the corner named, unless a note says they come from the extracted
core. The schematic figures before the core was drawn include estimated wire loads.

Amplifier
---------

Low stage-1 gain from the NMOS mirror
   The first open-loop run gave 29 dB from inp to v1 instead of about 40 dB. The mirror NMOS
   had an output conductance of 6 uS at 9.5 uA (an early voltage near 1.5 V), eight times that
   of the PMOS pair. In this kit the NMOS output conductance at a drain voltage near 0.3 V
   falls only about twofold from l = 1 um to l = 4 um. The mirror and mn2 moved to l = 2 um,
   which brought the open-loop gain at ff_1p32V_85C with vref at 0.25 V from 76.8 to 78.8 dB
   in a scratch bench with ideal bias currents.
   A cascoded mirror would need more headroom than v1 has at vref of 0.25 V.

Offset read through a gigaohm loop resistor
   The first open-loop bench closed the DC loop through 1 Gohm and showed 25 mV of offset. The
   input pair's gate leakage (about 25 pA) flowed through that resistor. The bench now uses
   10 Mohm.

UGB at ss_1p08V_m40C with the real bias
   With the constant-gm bias the pair current falls to 5 uA at ss_1p08V_m40C, and the UGB fell
   to 5.1 MHz against the specification's 5 MHz. cc1 was reduced from 47 um to 42 um a side.

Oscillation at light loads
   With a nulling resistor of 8 um (about 2 kohm) and a 20 uA stage-3 driver, the follower
   oscillated near 47 MHz with 1 and 5 pF at every corner, while the phase margin read 80 to
   88 degrees. The step bench showed ringing of 13,000 to 49,000 percent of a 1 mV step. Two
   loops inside the amplifier were to blame. Through cc1 and rc, mnf sees out through rc into
   the large capacitance of v1, which makes the output inductive at light loads. The
   bias-line loop through ccb, mp2, v2 and the d3 mirror peaked above 0 dB near 70 MHz at
   ff_1p32V_85C. The nulling resistor is now 2 um long (about 0.5 kohm), and the stage-3
   driver carries about 40 uA with a mirror ratio of 6.25, which moves the d3 pole up. A
   resistor in series with ccb made the peak worse, and a smaller ccb cost 6 degrees at 50 pF.
   The phase margin is now 53.6 degrees or more over all loads and corners.

Phase margin taken at the first crossing only
   The loop-gain bench read the margin where the loop first fell through 0 dB, so a resonance
   that crossed 0 dB again higher up went unseen. The bench now takes the least margin over
   every crossing at 200 points a decade, and gives no figure when the loop never crosses.
   tests/test_loop_gain.py holds it to a loop with a resonance of known margin.

Bias line at the unity-gain frequency
   ccb drove the diode-connected bias line (mbias 8 um at 10 uA, mp2 at six times it), whose
   pole sat at 6.5 MHz at ss_1p08V_m40C and 7.8 MHz at ff_1p32V_85C, at the unity-gain
   frequency itself (signoff sim of the bias_line bench at the three corners on the schematic
   of commit 505082e, ratio 0.88 to 1.06). ccb then acted as
   capacitance on a slow node. The diode now carries 50 uA (mbias 40 um, the generator's sink 20
   times its core device) with mp2 at 1.2 times it, every device on the line at 2 um, and ccb
   went from 20 to 14 um, the largest that keeps the pole above three times the crossover. The
   pole is 3.5 to 4.7 times the crossover on the extracted core (row bias_line_pole). The
   quiescent current rises by about 40 uA at typical.

Line pole read with the loop through ccb
   The first bias_line bench drove a current into the line with out free, so the loop from the
   line through mp2, stage 3 and ccb back to the line shaped the impedance, and in some variants
   of the study below a fast node read a pole near the crossover. The bench now superposes a second run with the
   current into out so that out stays still, which opens that loop and leaves the line as the
   current buffer sees it.

No bandwidth from ccb on a fast line
   The aim was the bias-line compensation paper's gain at equal margin, at least 20% more UGB or
   25% less compensation capacitance with PSRR at 100 kHz no worse. Three attempts on the
   schematic, each against cc1 alone at 46 um (worst phase margin 58.9 deg, least UGB 6.65 MHz,
   least gain margin 12.1 dB, 4.54 pF at typical).

   1. The designed line (50 uA diode, ratio 1.2) with ccb from 8 to 28 um and cc1 searched for
      equal worst margin (make ccb_worth, doc/runs/ccb_worth.txt). At 14 um ccb costs 1.3% of
      UGB and 6.5% of capacitance and buys 0.7 dB of gain margin. Larger ccb buys more gain
      margin (2.6 dB at 28 um) at more cost, and from 20 um the line's pole drops below three
      times the crossover.
   2. A cascode current buffer, ccb on the source of an NMOS cascode under a 40 uA diode, so
      that ccb leaves the gate line, with cc2 made smaller for phase margin and ccb larger for
      gain margin (make blc_attempts, doc/runs/blc_attempts.txt; the cascode's gate was held by
      an ideal source in this study). No point reached the target margin with 10 dB of gain
      margin. The best, cc1 42, cc2 24 and ccb 20 um, gave 54.5 deg and 10.3 dB with 7.79 MHz.
   3. The designed line with cc2 made smaller and cc1 with it (same run). cc1 44, cc2 24 and
      ccb 14 um reached 59.6 deg with 13% more UGB and 10% less capacitance, but only 9.5 dB of
      gain margin at ff_1p32V_85C with 50 pF.

   The margin at 50 pF is set by the output pole, gm of mp3 and mnf over the load, close to the
   crossover. A current buffer across stage 3 splits the v2 pole from it but cannot move it, so
   ccb trades phase margin for gain margin here and the aim stays unmet. The design keeps ccb at
   14 um for its gain margin and its PSRR, and the datasheet says what it buys.

Planted faults on old lines
   After the resize, tests/faults/ccb_on_vdd.patch and bias_mirror_width.patch no longer applied,
   since their context held the old xccb and xmo lines, and the core's fault check reported an
   error. Both were rebuilt on the new lines and are caught again (LVS for the first, the ugb
   row for the second).

Trim DAC
--------

Step of 0.77 mV instead of 0.5 mV
   The reference was one wide PMOS (20 um) and each unit 0.5 um wide. The narrow unit carried
   0.067 uA instead of 0.05 uA, a third more current per width, so the step was 0.77 mV and
   its temperature slope differed from the reference's. The reference is now 46 unit-sized
   devices, and the step is 0.49 mV at tt_1p20V_27C and 0.46 to 0.55 mV over the corners.

Drift of a held code at ss_1p08V_m40C
   The row held_drift asks that a code at full trim move by at most 0.25 mV between -40 and
   85 C. Attempt 1 built the DAC reference from unit-sized devices (above), which brought the
   drift from 1.17 mV to 0.16 mV at tt_1p20V_27C and 0.24 mV at ff_1p32V_85C. At
   ss_1p08V_m40C it is 0.40 mV, with the step 2.5 percent smaller at 85 C than at -40 C,
   while the bias bench's replica of ibias_dac over gm1 moves by only 1.1 percent there. The
   difference was put down to the amplifier (the DAC current shares the mirror with the pair).

   Attempt 2 placed the spread in the bias generator. From -40 to 85 C the step moved by -1.0,
   -2.5 and +1.6 percent at tt_1p20V_27C, ss_1p08V_m40C and ff_1p32V_85C, and ibias_dac over
   gm1 in the bias bench by +0.3, -1.1 and +2.9 percent. The amplifier thus adds a nearly
   constant -1.3 percent, and the corners differ in the mix branch. With m10 at 11/12 of m9,
   the mix current was the core copy less a current 1.7 times its own size, so an error of
   1 percent in the m10 to m9 ratio moved ibias_dac by 1.7 percent. That ratio follows the
   corner and the temperature, because the drain of m10 sits on mix and that of m9 on ctat.
   m10 now copies 10/12 of m9, which brings the sensitivity down to 0.8 percent. r2 went from
   570 to 360 um to restore the balance with the larger PTAT share, m11 from 6 to 5 um, which
   sets the drain voltage of m10 and with it the remaining tilt, and m12 from 12 to 7 um, which
   keeps ibias_dac at 2 uA. m9 carries 0.35 uA at ss_1p08V_m40C, where it is lowest. The DAC
   reference keeps its 46 units, since the step is unchanged (0.49 mV at tt_1p20V_27C).

   ==================  =============  ==================  ==================  =============
   corner              held_drift     dac_tracking_cold   dac_tracking_hot    startup
   ==================  =============  ==================  ==================  =============
   tt_1p20V_27C        0.089 mV       -0.44 %             +0.30 %             0.69 us
   ss_1p08V_m40C       0.138 mV       -0.68 %             -0.19 %             1.44 us
   ff_1p32V_85C        0.069 mV       -0.74 %             +1.02 %             0.50 us
   ==================  =============  ==================  ==================  =============

   held_drift is the larger of the two levels, and startup is the 0.1 us ramp (the 100 us ramp
   settles within the ramp at every corner). At the crossings held_drift reads 0.14 mV with ss
   devices at 85 C and 1.08 V with wcs passives (0.41 mV before), 0.12 mV with ss devices at
   -40 C with bcs passives, and 0.0015 mV with ff devices at 85 C and 1.08 V. ibias and the
   generator's own current did not move (10.1 uA and 15.7 uA at tt_1p20V_27C), since only the
   split inside the CTAT and mix branches changed.

Phase margin at ss devices with bcs passives
   The crossing run at ss_1p08V_m40C_bcs gave a phase margin of 46.9 degrees at 50 pF with vref
   at 0.35 V, with the UGB at 8.2 MHz against 5.7 MHz at ss_1p08V_m40C (the design review's
   R8). The output pole set it, and the output current was far below plan at the cold corners.
   mnf (l = 1 um) copies the 2 um mirror, and the ratio of the two currents is 27 at 85 C but
   12 at -40 C, so mnf carried 79 uA at ss_1p08V_m40C and 104 uA at ss_1p08V_m40C_bcs against
   184 uA at tt_1p20V_27C. An mnf of 2 um length keeps the ratio nearer its drawn value, but its
   gate and overlap capacitance on v1 cost 1 MHz of UGB (4.97 MHz at ss, 85 C, wcs) and the
   light loads oscillated. mnf and mp3 are now 1.7 times wider (476 um and 170 um), which gives
   about 6.5 mS of output gm at ss_1p08V_m40C_bcs, and cc1 went from 42 to 40 um a side to
   hold the UGB, which the larger drain-gate capacitance of mnf had lowered. The quiescent
   output current at tt_1p20V_27C is about 310 uA. The margin at 50 pF is now 58.4 degrees at
   that crossing and 63.3 degrees at ss_1p08V_m40C on the schematic (signoff sim of
   loop_gain at the three corners and the three crossings).

Gain margin under the light-load resonance
   Where the loop crosses the negative real axis, the loop gain reached -6.1 dB at
   ff_1p32V_85C with 5 pF, under a resonance near 80 MHz at 1 pF and 62 MHz at 5 pF. It moved
   little with rc or ccb (without ccb it sat at 68 MHz), and a smaller cc2 or a stronger
   stage-3 driver removed it at one corner and made another oscillate. The cause is the
   feed-forward from v1 through cc2 into v2: at high frequency cc1 ties v1 to out and cc2 ties
   v2 to v1, so out returns to itself through stage 3 in phase, and the d3 pole turns this into
   a resonance with the output capacitance. A resistor r2 (rppd 1 um by 14 um, about 3.5 kohm)
   in series with cc2 limits that path above the zero it makes with cc2. At 2 kohm the least
   gain margin was 11.5 dB, at 3.5 kohm 12.3 dB, and at 5 kohm the follower oscillated at 1 pF,
   because cc2 then no longer closes the inner loop. The least gain margin over the three
   corners, the three crossings, both levels and 1 to 50 pF is now 12.3 dB on the schematic
   (row gain_margin), against 6.1 dB before.

Offset drift from the stage-2 balance
   A code searched at -40 C and read at 85 C left a mean of -0.28 mV over 40 mismatch samples,
   and the reverse +0.26 mV. The follower's own offset at the reset code was -0.84, -0.96 and
   -1.08 mV at -40, 27 and 85 C with tt devices. The stage-1 mirror carries half the DAC's
   current as well as half the tail, so mn2, drawn at eight times the mirror, asked about 12 uA
   more than mp2 gives at every temperature. That imbalance reaches the input through gm1,
   which falls as the temperature rises, so its offset drifted while the DAC step, which tracks
   gm1, did not. mn2 is now 6.63 times the mirror (79.6 um), and the offset reads -0.46 mV at
   each of the three temperatures within 10 uV with the old output stage, and -0.527, -0.530
   and -0.518 mV with the new one (operating points of the follower on the schematic,
   doc/runs/output_stage.txt). This was the first attempt at that drift. make held_spread
   (doc/runs/held_spread.txt, extracted core, 40 samples at each corner and level) then gave
   means within 0.05 mV in both directions and the mean plus or minus three sigma within
   0.733 mV, the worst at ss_1p08V_m40C with vref 0.25 V.

Spread of the quiescent current
   The output current was the ratio of mnf (l = 1 um) to mn2 (l = 2 um), both on v1, times mp2's
   current. That ratio was 3.1 at ss_1p08V_m40C and 6.4 at ff_1p32V_85C, so the supply current
   spread from 211 to 722 uA over the corners (operating points of the follower). Three
   length choices were tried with mn2 balanced as above (doc/runs/output_stage.txt, schematic).
   With the mirror, mn2 and mnf at 2 um, the gate of mnf loaded v1 and the least gain margin
   at the crossings fell to 10.2 dB at 397 uA, and to 53.0 degrees of phase margin at 351 uA.
   At 1 um the DC gain fell to 75.5 dB at ff_1p08V_85C against the specification's 75 dB. At
   1.5 um the gain stays above 79.8 dB and the margins are close to the old ones. mnf is
   320 um, which draws 348 uA at tt_1p20V_27C and 221 to 495 uA over the corners, with 55.6
   degrees and 13.0 dB at the crossings on the schematic. The aim of 300 uA was not reached.
   At 325 uA (mnf 288 um) the least phase margin at the crossings fell to 54.2 degrees, and
   lower currents take the output pole below twice the UGB at ff_1p32V_85C, where the output
   devices run at the lowest gm per current.

Calibration and top level
-------------------------

Top bench stopped at its first timepoints
   With every node at zero (``uic``) and the supply already at full voltage, samples 19 and 20
   at ff_1p32V_85C with vref 0.25 V stopped at the first timepoint with 'trouble with node clk',
   whatever the tolerances. Ramping the supply from zero in 0.1 us made those two run, but the
   nominal run at ss_1p08V_m40C with vref 0.25 V then stopped at 67 ns on the same node. clk
   and rst_n are touched only by a kit buffer's output and by the bridge into the co-simulated
   logic, which loads them with nothing, so each now carries a 5 fF wire load. With the wire
   loads but no ramp, samples 19 and 20 still stopped. With the wire loads and the 0.1 us ramp,
   two of the sixty samples of a CI run and five of the first 127 runs of make top_spread
   stopped near 43 ns, with vdd near 0.45 V, on the clock buffer's inner node. A ramp of 1 us
   ran them, but sample 3 at tt_1p20V_27C then stopped at 0.27 us on clk. The ramp now has a
   breakpoint every 20 ns, which keeps the step short while the kit cells come up, and it runs
   every one of these cases. An initial condition on the buffers' nodes with the supply at full
   voltage instead still stopped samples 19 and 20. At reltol 1e-3 a sample at ff_1p32V_85C
   also stopped at 60.5 us on vref, where the strobe kicks the line.

Cost of the top bench
   One top run took 105 s of CPU at ss_1p08V_m40C (hand run of the deck that signoff wrote):
   14,905 time points of which 3,832 were rejected, 52,551 iterations, and 1.7 s of it in the
   matrix solution, so the device evaluations set the cost. The XSPICE bridges and d_cosim made
   ngspice cut trtol to 1, and ``set xtrtol=7`` took it to 8,338 time points and 69 s. reltol
   5e-4 in the bench alone then took it to 5,049 time points and 42 s, and 1e-3 to 3,777 and
   28 s, with offset_mv and idle_ua the same to five digits on that run. On CI's samples at
   5e-4, however, sample 10 at ff_1p32V_85C with vref 0.25 V took code 33 instead of 34
   (offset -0.267 against +0.202 mV), a last decision at the rounding boundary. 2e-4 kept that
   code, but in make top_spread three of 186 draws (one of them sample 10 at ss_1p08V_m40C with
   vref 0.35 V, which CI runs) stopped with 'timestep too small' on vref at a strobe, where the
   comparator kicks the line. At 1e-4 with trtol at 7 all three run, so the bench keeps 1e-4.
   The clock edges set the step through the whole
   run (40 to 50 points a microsecond), so the wait before reset went from 10 to 6 us, of which
   the follower needs less than 3 us after the supply ramp. Magic extracts each finger as its
   own transistor (324 in the core against 52 devices once fingers on the same nets are
   joined), and the joined netlist halved the run again: 20.6 s against 49.7 s for the same
   run at 1e-3, with the same figures to five digits except the printed switch step, which
   reads a 30 ns transient after a switch edge (0.588 against 0.558 mV). A run of the present
   bench at ss_1p08V_m40C takes about 36 s (make cputime, doc/runs/cputime.txt).

Operating point of the buffer at ss_1p08V_m40C
   With a chain of ten sg13g2_dlygate4sd3_1 cells in the nonoverlap block, the operating point
   of the whole buffer failed at ss_1p08V_m40C, while it converged with a chain of four
   sg13g2_dlygate4sd2_1 cells and failed again with twenty. The delay is now one kit rppd of
   about 40 kohm into a cap_cmim of about 0.1 pF between two kit buffers (gaps of 2.7 to
   5.1 ns over the corners).

Operating point of the top bench on mismatch samples
   At ss_1p08V_m40C six of sixty mismatch runs stopped at the operating point. The digital
   outputs of the co-simulated logic are zero before the logic first runs, so both switches
   were open, inn floated and the amplifier sat open-loop. The top bench now starts from zero
   with ``uic`` and reset held, and every sample converges.

Calibration cycles rounded up
   The top and power-up benches first rounded the time from reset release to done to whole
   microseconds. With reset released 0.5 us before an edge, as in the power-up runs, that read
   59 cycles for the same 58-cycle sequence. Both benches now count whole cycles (the time
   rounded down), since release always falls less than one cycle before the first edge.

Kickback across unequal input impedances
   Without an input filter, the comparator pair's turn-on charge put about 24 mV on inp (1 pF)
   and 8 mV on inn (10 pF behind 20 kohm), and the comparator decided wrongly at -0.2 mV at
   tt_1p20V_27C. Each input now reaches its gate through 20 kohm with 2 pF.

Decision memory through the latch load
   A NAND input presents a capacitance that depends on the state the SR latch holds, so the
   previous decision loaded one StrongARM output more than the other. Kit inverters now buffer
   both outputs before the latch.

Bias generator
--------------

Wide PMOS fingers
   The kit model gives far less current per micron for a PMOS finger wider than about 15 um
   (one 30 um finger carried 1/12 of three 10 um fingers). Every matched PMOS in the bias
   generator uses 10 um fingers.

Supply dependence of ibias
   ibias moved 16 percent over 1.08 to 1.32 V, because the core devices saw different drain
   voltages. Replica-biased cascodes in the core and its copies brought this to about 1 percent.

Tilt of the DAC reference at ff_1p32V_85C
   The ratio ibias_dac over gm1 moved 4.6 percent at ff_1p32V_85C, because the mirror m10 sat
   at a lower drain voltage than m9. Narrower fingers on m11 and a longer r2 (570 um) brought
   it within 2.5 percent.

Drawn core
----------

Contacts at guard-ring corners
   Abutting ptap1 and ntap1 bars put contacts 0.17 um apart at the ring corners (Cnt.b), and a
   first gap of 0.5 um left notches in the well (NW.b, NBL.b). The side bars now stop 0.3 um
   short of the corner, and the gap is filled with Activ, with pSD on a ptap ring.

Metal spacing at the array edge
   The dummy drain stubs of the DAC's last column ended 0.08 um from the ring's Metal1 (M1.b).
   They now run into the ring.

Implant spacing in the NMOS row
   The row's ptap sat 0.29 um from the tap implant of the steering inverters (pSD.b). The row
   moved up 0.5 um. Dummy rows of the DAC with their own poly left 0.1 um notches of pSD
   between rows, so each column is now covered with one pSD shape.

Lone via pads
   A one-strip bus and group buses that stopped short of the switch drops left via pads below
   the minimum area of Metal2 and Metal3 (M2.d, M3.d). Buses now have a minimum length and span
   the drops. The mp3d diode strap and the d3 riser's via pad were 0.145 um apart (M2.b), and
   the riser now lands on the strap.

Dummies counted as devices
   netgen drops a dummy only when its gate, source and drain share one net. The mirror's
   dummies with their gates on vss, the DAC's dummies with their gates on ibias_dac and two
   spare positions inside the array came out as extra devices. The mirror's dummies now sit
   wholly on d1, the DAC's dummy rows and columns have their own poly tied to vdd, and the
   array has 5 columns, so its 110 units fill it exactly.

Open tail bus
   A loop variable reused in the layout script left a 2 um gap in the tail bus between the
   pair and mtail, which LVS showed as an open net. The bus is drawn from its own end points.

Wiring capacitance on v1
   The extracted core carries about 122 fF on v1 (81 fF of it to ground), against the 50 fF that
   the schematic's wire loads had put on v1 and trim_b. Most of it is wiring: the trim_b bus,
   the v1 trunk and risers, and the gate bars of mn2 and mnf. The lone 42 um MIM adds only 6 fF
   from its top plate. The extracted phase margin at 50 pF with the first cut's sizes was
   53.6 degrees at ss_1p08V_m40C, the same as the schematic's. The re-centred sizes were chosen
   on the schematic with its wire loads, which then left the circuit files. With the present
   sizes the wiring costs 0.4 degrees of phase margin (63.68 degrees on the bare schematic,
   63.28 degrees extracted, both at ss_1p08V_m40C with 50 pF and vref 0.35 V) and 1.8 percent
   of UGB (5.87 against 5.77 MHz at ss_1p08V_m40C), while the least gain margin moves from
   15.18 to 15.36 dB. The schematic figures come from ``signoff sim signoff/buffer.toml
   loop_gain open_loop --schematic``, the extracted ones from the CI run of signoff/buffer.toml.


Layout fault refused by the extraction
   With the configurations simulating the joined extraction, the layout fault first rebuilt
   both the layout and the extraction. signoff's extraction refuses a layout that does not
   match the schematic, so the fault's build failed, which signoff counts as no catch. The
   fault now rebuilds the layout alone, and LVS on Magic's extraction of the faulty layout
   catches it.

Power-down
----------

Output overshoot at the wake
   With v1, d1 and v2 tied to vss in power-down, out overshot vref by up to 310 mV at
   ss_1p08V_m40C with 1 pF and vref 0.25 V, and by 14 to 173 mV at the other corners, levels and
   loads (wake bench at the three corners, extracted core). mp2 charged v2 within nanoseconds while v1, loaded by cc1 and cc2,
   was still rising on the tail current, so the output stage woke first with mn2 and mnf off.
   v1 is now held high by a weak pull-up, so mn2 and mnf keep v2 and out low until stage 1 takes
   over. A strong pull-up on v1 drew 46 uA through the input pair into the tied tail, so it is a
   0.15 um by 20 um PMOS. The overshoot is now at most 12 mV (wake bench on the schematic).

Leakage of the out pull-down
   A 2 um by 0.3 um pull-down leaked 9.7 nA at ff_1p32V_85C with out at its level, against the
   10 nA bound. Longer devices leaked as much (6.6 nA at 0.5 um and 1 um for 1 um of width),
   since the drain junction sets it there. The pull-down is 0.5 um by 0.3 um, 2.5 nA, and still
   takes 50 pF to 10 mV within 0.5 us.

Latch start by nodesets
   pd_state was to start the comparator's latch each way by nodesets, but ngspice falls back to
   gmin stepping on the whole buffer, which drops them, and both starts reached the same point
   even without the latch-state device. With the sources stepped instead, a latch without the
   device stopped on its symmetric point (48 uA more at tt_1p20V_27C, three kit-cell inputs at
   mid rail). Source stepping does not converge at ss_1p08V_m40C, nor does ngspice's transient
   operating point reliably, so the source-stepped rows hold at the other two corners.

Strobe gate stopped a top run
   The strobe first reached the comparator through a kit and2 with pd_n, so that power-down would
   hold it low without the logic. make top_spread then stopped one draw of 180 (tt_1p20V_27C,
   vref 0.35 V, sample 19) with a time step too small at a strobe, 29.5 us into the run. The
   strobe goes through its kit buffer again, since the logic holds it low in power-down and the
   analog benches hold the pin low; the same 19 draws then all ran.

Fault patch on renamed registers
   tests/faults/decision_inverted.patch stopped applying once the logic's output registers were
   renamed for the power-down overrides; it was rebuilt on the new names.

Real-number model
-----------------

UGB 9% above the transistors
   The model read 8.58% above the extracted core at tt_1p20V_27C, 8.70% at ss_1p08V_m40C and
   9.61% at ff_1p32V_85C. Taken one change at a time at tt, 2.7 points came from the UGB run in
   Icarus, which took the gain as t/(1-t) although the switch and the input capacitance put a
   pole between inn and out, and compared vref and out half a step apart. 4.7 points came from
   the gate-drain capacitances of mnf, mn2 and mp2, which the stage runs counted to ground
   because they held the drain, while in the circuit they act as Miller capacitances beside
   cc1, cc2 and ccb. The wiring of the drawn core gave 0.8 points. The bench now measures those
   capacitances apart, adds the extracted wiring node by node and reads the gain across the
   switch (doc/model.rst, doc/runs/model_corners.txt).

UGB read from the output's mean
   The first cut of the model's UGB run correlated out itself with the drive, and out carries
   vref and the offset. The window held a fraction of a period too many or too few, so the
   0.3 V mean leaked into the correlation and the run read 28 MHz whatever the parameters. The
   window's mean is now taken off before the correlation, and the run reads 7.31 MHz against
   7.14 MHz from the model's exact response (tests/test_model.py).

Parameters from a stale include
   The UGB bench first read its parameters through an include file. Icarus searches the
   working folder ahead of the -I folders, so a copy left in the working folder was read in
   place of the run's own. The parameters now reach the bench as a define on the command line.

Step time in Icarus
   A backward-Euler step with the matrices indexed at run time took about 180 us of CPU in
   Icarus, so a calibration of 70 us in 10 ns steps took over a second and the logic benches
   over an hour. The step is now exact for held inputs, so 50 ns steps keep the loop's
   dynamics, and the present switch state's matrices are copied out so that the step's
   indices are constants. The step takes about 20 us, and the logic benches with 1,000 record
   cases take about 45 s.

Calibration logic flow
----------------------

Dummy load in the clock tree
   The tree builder added an inverter as a dummy load with its output open. It broke the
   Liberty's minimum capacitance and left a driver without parasitics in the SPEF. The flow
   now builds the tree with -dont_use_dummy_load, and the timing step fails if any driver
   lacks parasitics.

Density markers on the routed block
   The kit's KLayout deck gave the routed block 15 markers, all global density and coverage
   rules for Activ, GatPoly, Metal1 to Metal5, TopMetal1 and TopMetal2. These rules hold for
   a whole die after fill. The flow runs the deck without its density rules, as the deck
   allows, and prints the density markers apart.

Reset bench stopped by the buffer model
   Once the logic benches compiled rtl/buffer_model.sv, the reset bench, which does not
   instantiate it, elaborated the model as a second top level with zero parameters. The model
   stopped at time 0 and the bench gave no result. Each bench is now compiled with its own
   name as the only top level (iverilog -s).

Comparator bench stopped under the crossed-gate fault
   With the comparator's input gates crossed, the comparator bench at ss_1p08V_m40C and vref
   0.25 V stopped with 'timestep too small' at 3.5 ns on the node inp, so the planted fault gave
   no value there and was not counted as caught. Both transients of the bench now take a
   largest step of 0.1 ns in place of 0.2 ns. The faulty copy then decides wrongly in all six
   runs, and the clean comparator still resolves 0.2 mV both ways at every corner and level,
   at about twice the CPU time.

Cost of the comparator bench
   One comparator run took about 155 s of CPU at ss_1p08V_m40C, since both transients (12.5 us,
   then eleven of 2 us in the offset search) kept a 0.1 ns ceiling on the step, about 125,000
   points in the first alone. With a ceiling of 0.5 ns a run took about 28 s with the same
   decisions, the idle current within 5% and the kickback within 0.3%, but in the clean-clone
   CI run the run at ff_1p32V_85C with vref 0.25 V stopped with 'timestep too small' on inn at
   the first strobe, so the row had no value there and the crossed-gate fault counted as
   missed. At 0.25 ns that run resolves (about 41 s against 102 s at 0.1 ns), the clean bench
   passes at the three corners and the three crossings, and the crossed-gate fault runs to its
   end and decides wrongly in all six runs at the three corners.
   Later the comparator runs took about 19 of CI's 91 CPU-minutes. A 5 ns ceiling, with the
   strobe's edges as breakpoints, read the same decisions at the three corners and the three
   crossings, the idle current within 4% and the kickback within 0.3%, and the crossed-gate
   fault still decided wrongly in all its runs, at 5.3 s a run at ss_1p08V_m40C against 44.5 s.
   The step bench likewise went from a 1 ns to a 5 ns ceiling (22.7 to 9.8 s of CPU for two
   runs at ss_1p08V_m40C) with the ringing figures within 1% of their values.

Late calibration after a short reset at power-up
   rst_n did not reach the pd synchroniser, which pd sets without a clock and only edges of
   clk clear. With pd low, its flip-flops power up in any state. Placed in 01 or 11 as rst_n
   fell for a short reset, or in 10 with no rising edge inside the reset, the logic bench's
   power-up cases gave done 70 or 71 cycles after the first edge after the release, against 58
   and the specification's 64 (10 with an edge inside the reset passed): the
   state was taken for a fall of pd and the wake count ran first. On the routed netlist, with
   the synchroniser unknown, the outputs stayed unknown on all 80 edges after the release. The
   benches had passed because each held rst_n over several edges with pd low, which cleared
   the synchroniser. The kit has no plain flip-flop with both a set and a reset, so a latch
   of the kit, set while pd is high and cleared while rst_n is low with pd low, now gates the
   synchroniser's output: done rises on the fifty-ninth edge in every case, on the RTL and on
   the routed netlist (tests/logic/run.sh and scripts/flow.sh).

Drawn leaves
------------

A shared drawing helper inserted a cell into itself
   Moving the core's drawing helpers into scripts/layout_common.py made KLayout abort in its
   topological sort as soon as a kit standard cell was copied in. The helpers' target cell was
   a module variable named cell, and place() has a parameter of that name, so place() inserted
   each PCell into itself. The target is now named target, and the core's GDS is unchanged
   (compared shape for shape with the one drawn before the move).

The model bench lost the wire subcircuit
   The model bench builds its decks from other benches' bodies and drops their includes, so
   its operating-point deck stopped on 'unknown subckt' once the benches instantiated the wire
   subcircuit. Each deck of the model bench now includes circuits/wires.spice itself.

A configuration that names its own extraction cannot make the first one
   signoff extract on a leaf's own configuration stops while the merged netlist that its
   extracted key names does not exist yet. The first extraction of each leaf goes through
   scripts/extract_leaves.toml, which has no extracted key, and make extracted_LEAF then joins
   the fingers.

Schematic faults no longer reach a drawn leaf
   The planted fault that shortens the nonoverlap block's delay resistor patched the
   schematic alone. Once the block was drawn, the rows simulate its extraction, and signoff
   refused that extraction against the patched schematic, so the row had no value and the
   fault was counted by an error, not by a figure. The fault now drops the digit in the
   schematic and the layout alike and rebuilds the leaf (make extracted_nonoverlap); the gaps
   then read 0.72 and 0.81 ns at tt_1p20V_27C against the 1 ns limit. The crossed comparator
   gates were moved the same way when the comparator was drawn, but the latch-state fault,
   which types xpd_state's gate on vss, was missed, and the clean-clone CI run at commit 8ee1bba
   failed on it (no value instead of a failed row). It now changes the layout too, tying the
   gate to the vss rail as the dummy's is and leaving the pd line open, and pd_latch_sources reads
   48,422 nA at tt_1p20V_27C against the 10 nA limit.

DRC of the nonoverlap block's first cut
   Three errors: the ptap's pSD stood 0.2 um from a kit cell's rail pSD (pSD.b asks 0.31 um), a
   via pad stuck out of the or2's B pin and left a 0.07 um notch in Metal1 (M1.b), and a
   0.2 um Metal2 column centred off the 5 nm grid snapped to 0.195 um (M2.a). The gap is
   filled with pSD, the via moved onto the pin's wide arm, and every via centre lies on the
   grid.

Charge step read too late
   The first switch_step bench read inn 40 ns after s_fb opened; at ff_1p32V_85C the floating
   inn drifts about 0.1 uV/ns from leakage, which added 3.5 uV. The bench reads 10 ns after
   the opening.

A floating resistor body stopped the comparator's search
   With the drawn comparator, one step of the offset search at tt_1p20V_27C (vref 0.3 V, the
   input 0.31 mV below vref) stopped with 'timestep too small' 4 ns after the strobe, at every
   step ceiling from 0.25 to 5 ns and with every tolerance and option tried. Magic leaves the
   body of each input filter's rppd as a net of its own, tied to ground through 1e15 ohm, with
   5.4 fF to the substrate and 50 aF to strobe_b; tied through 1 Gohm instead, the run went
   through. scripts/merge_fingers.py now moves each body's capacitors half to each end of its
   resistor, which removes the floating nets of the core, the nonoverlap block and the
   comparator and keeps their capacitance.

Comparator offset from unequal wiring
   On the schematic at tt_1p20V_27C, vref 0.3 V, a femtofarad to ground on integ moves the
   offset by 21 mV at the latch (out 5.5 mV/fF), and a coupling from integ_p to out_n or from
   out_p to strobe_b by about 30 mV/fF, so a few attofarads decide the 0.2 mV rows. The first
   draft crossed each pair of latch nets once on the axis, and the net on the lower metal
   carried 22 aF more: resolve_pos read 0 at tt_1p20V_27C and the offset +0.28 mV. A trimming
   stub balanced one corner only, and two crossings with the layers swapped still saw
   different neighbours (resolve_neg 0 at ff_1p32V_85C, vref 0.25 V). Drawing the second
   crossing of each pair as the first one's mirror image in y, shielding the crossings with
   vss at equal distances, feeding strobe_b from the axis, doubling the ntap bar under the
   gates' crossing and moving the strobe inverter 8 um away from decision passed at every
   corner (doc/runs/comparator_offset.txt).

Kit cells sharing a rail in the comparator
   The inverters and the nands of the SR latch first shared one vdd rail with contacts 15 nm
   apart, which merged into bars (CntB.a1). The nands now sit one contact pitch from the
   inverters. Cell origins off the 5 nm grid were snapped by place() and left a 0.195 um
   Metal2 line (M2.a), and a TopMetal1 tab against the MIM plate was narrower than 1.64 um
   (TM1.a); the origins are on the grid and the tab is wider.

Concurrent fault builds shared the kit's temporary files
   In the clean-clone CI run at commit 7820448 two planted faults rebuilt the comparator side by
   side, and one build stopped in the kit's PCell library: it writes each PCell's preprocessed
   code into the temporary folder under a fixed name (rfnmosHV_code_pre.py) and deletes it after
   loading, so the other build found it gone. Each drawing now runs with a temporary folder of
   its own (make layout_LEAF).
