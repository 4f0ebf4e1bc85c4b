Design failures
===============

Each failure met while building the first cut, with its cause and fix. Figures are from the
schematic with estimated wire loads, simulated through ``signoff sim`` at the corner named.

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
   difference lies in the amplifier (the DAC current shares the mirror with the pair), and no
   further attempt has been made yet. The row stands in signoff/pending.

Phase margin at ss devices with bcs passives
   make crossings at ss_1p08V_m40C_bcs gave a phase margin of 46.9 degrees at 50 pF with vref
   at 0.35 V, with the UGB at 8.2 MHz against 5.7 MHz at ss_1p08V_m40C. This is the case of
   the design review's R8. No fix has been tried yet, and it stands in signoff/pending.

Calibration and top level
-------------------------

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
