Design review
=============

The table keeps the failing cases found in the plan before design work (R1 to R10), in a
second reading of the plan (S1 to S3), in the review of the first cut on the schematic (L1 to
L6), in the review of the signed-off drawn core (D1 to D8) and in the reading of the plan for
the verification budget, the bias line and power-down (N1 to N5), in the reading of the plan for power-down (P1 to P5), in the review of the verification-budget work (V1 to V3), in the reading of the plan to draw every block (B1 to B5) and after sign-off in the calibration logic (C1). Each names the case, its severity, the fix and the bench, row or run that covers it. A row
name refers to signoff/buffer.toml or the locked limits it includes, unless it names
signoff/core.toml or signoff/crossings.toml. Items covered by later work say so.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The polarity table gave inp to v1 as positive, which makes the follower a positive
       loop that latches to a rail.
     - blocks every row
     - Table corrected (inp to v1 negative, inn to v1 positive). More units on trim_a raise
       out, and out above vref clears the bit under trial.
     - open_loop prints gain_sign (+1 from inp to out) at every corner. The top bench
       converges to code 33 at the three corners instead of pinning at 0 or 63.
   * - R2
     - A sign-only binary search ends on the largest code whose output stays below vref and
       leaves up to one whole step.
     - blocks offset_trimmed
     - A half-step cell feeds trim_b during the search and a dump node after done, so the held
       code is the nearest one.
     - The Icarus bench tests/logic/sar_logic_tb.sv sweeps the untrimmed offset over plus and
       minus 16 mV in 0.05 mV steps at step sizes of 0.475, 0.5 and 0.525 mV and checks the
       residual (row logic_bench). top.offset_mv on every mismatch sample (row
       offset_trimmed).
   * - R3
     - A whole cycle of floating inn between s_fb opening and s_ref closing holds the
       injected charge of s_fb and integrates it into a systematic error of several mV.
     - blocks offset_trimmed and function
     - Both switches change on the same clock edge through the nonoverlap block (gap of 2.7
       to 5.1 ns), s_fb is 1 um by 0.13 um with a half-size dummy on inn driven by the
       inverse of fb_gate.
     - top prints switch_step_mv, the change of out minus vref 30 ns after s_ref closes in the
       last three trials. The nonoverlap bench prints both gaps and inn_dip_mv.
   * - R4
     - A unit current copied from the constant-gm tail gives a PTAT step against a flat
       threshold offset, so a held code drifts by more than 1 mV over temperature.
     - blocks the offset in use
     - The DAC reference ibias_dac is a constant-gm current corrected by a CTAT part, tuned
       so that ibias_dac over gm1 stays flat.
     - bias_tc prints the tracking at -40 and 85 C. held prints the trim step at -40, 27 and
       85 C from the follower itself (see S1).
   * - R5
     - Calibration started on a settling bias takes a wrong first decision that cannot be
       undone.
     - blocks function when reset is released early
     - rst_n stays low until vdd has been in range for 20 us, and the logic holds the loop
       closed at the middle code for 8 cycles before the first trial (58 cycles in all).
     - startup row at ramps of 0.1 and 100 us. make powerup runs the whole buffer with its
       logic from a supply ramp of 0.1 and 100 us, with reset released 20 us after vdd is in
       range, at the three corners (doc/runs/powerup.txt): 58 cycles and at most 0.23 mV of
       error in every run.
   * - R6
     - With stage 2 at 20 uA the lower non-dominant pole lies near the UGB at 50 pF.
     - blocks phase_margin
     - Stage 2 runs near 60 uA (gm2 near 5 gm1 at typical).
     - loop_gain at 1, 5, 20 and 50 pF at every corner (row phase_margin). open_loop prints
       pole2_mhz, where the open-loop phase reaches -135 degrees.
   * - R7
     - mnf at gm/Id near 11 reaches its saturation knee at ff_1p32V_85C with vref at 0.25 V
       and the output-stage gain collapses.
     - blocks dc_gain
     - mnf runs at gm/Id above 15. In this kit the NMOS output conductance at a drain
       voltage near 0.3 V hardly falls with length, so the stage-1 mirror and stage 2 also
       moved to l = 2 um for gain.
     - open_loop at ff_1p32V_85C with vref 0.25 V (row dc_gain).
   * - R8
     - ss devices with bcs passives raise the UGB while the output current falls, which costs
       phase margin.
     - costs phase_margin
     - mnf and mp3 are 1.7 times wider, which gives about 6.5 mS of output gm at that
       crossing (see L1).
     - signoff/crossings.toml runs loop_gain at ss_1p08V_m40C_bcs at every level and load in
       CI (row phase_margin there).
   * - R9
     - 66 top runs at a 1 ns step would take about 45 minutes in CI.
     - costs the 30-minute aim
     - The top bench starts from zero with reset held (an operating point found before the
       co-simulated logic has run has both switches open and failed on some mismatch
       samples), steps at 10 ns with a tmax of 100 ns and saves only measured nodes. The DAC
       steers each binary group through one switch pair, so 63 unit sources need 14
       switches.
     - make cputime records the CPU time of the top bench at ss_1p08V_m40C in
       doc/runs/cputime.txt. On the schematic it was about 82 s a run. With the extracted core
       and the wider output stage, make cputime read 630.8 s for the nominal run and two mismatch
       samples (about 210 s a run, with other runs sharing the machine; 567 s on an idle one
       before the capacitors were resized), which misses the budget of 2 CPU minutes, and the spec check of
       signoff/buffer.toml took 2016 s of wall time in the last clean-clone CI run. D1 made the
       bench cheaper: make cputime now reads 35.9 s a run, and the README records the wall and
       CPU time of the whole CI run (13 min 11 s and 73 CPU-minutes at commit 3895953).
   * - R10
     - The current budget was added up wrongly.
     - cosmetic
     - Budget corrected to 385 uA.
     - top.idle_ua at tt_1p20V_27C (row quiescent_current).
   * - S1
     - A step that moves by 5% over temperature, times an offset near the end of the trim
       range, drifts by more than the 0.25 mV budget when a code calibrated at one end of the
       range is read at the other.
     - blocks the offset in use
     - The DAC reference was built from unit-sized devices, because a 0.5 um unit carries a
       third more current per width than a wide reference. The mix branch of the bias
       generator then moved from 11/12 to 10/12 of the CTAT copy, which halved its sensitivity
       to the ratio of its mirror (see L2).
     - held prints drift_mv, the full-range drift from -40 to 85 C (row held_drift, 0.25 mV),
       at the three corners and in signoff/crossings.toml.
   * - S2
     - The specification holds gain, bandwidth, phase margin and PSRR after extraction, while
       the only configuration is of kind models and judges the schematic.
     - blocks sign-off of the drawn core
     - The core is drawn by scripts/layout_core.py. signoff/core.toml (kind analog) holds DRC,
       LVS, extraction and core_phase_margin on it, and signoff/buffer.toml lists the core as
       one cell with its layout, so every row there simulates the core extracted by Magic.
     - signoff/core.toml and every row of signoff/buffer.toml in CI.
   * - S3
     - The phase-margin row can read well while an inner loop (bias-line or cc1 loop) is
       unstable, so a closed loop can oscillate with no second crossover.
     - blocks stability
     - A small-step transient at every corner, level and load, with s_fb closed and with the
       outer loop open, at a 1 ns step.
     - The case held. The first cut oscillated near 47 MHz at 1 and 5 pF while the margin read
       80 degrees or more (see the design failures). step prints ringing_closed_pct and
       ringing_open_pct (rows stability_closed and stability_open), and loop_gain now takes
       the least margin over every 0 dB crossing.
   * - L1
     - The worst phase margin over the three corners was 53.6 degrees at 50 pF, and 46.9
       degrees with ss devices and bcs passives, which leaves no room for the wiring of the
       drawn core.
     - blocks phase_margin after extraction
     - The output stage was re-centred against the UGB spread. mnf copies the 2 um mirror at
       1 um, and the ratio of their currents halves at -40 C, so the output current was lowest
       where the UGB is highest. mnf and mp3 are 1.7 times wider and cc1 is 40 um a side.
     - loop_gain on the extracted core at the three corners (rows phase_margin and
       core_phase_margin) and at the crossings (signoff/crossings.toml).
   * - L2
     - held_drift read 0.40 mV at ss_1p08V_m40C, and no run held a code found on a mismatch
       sample at one temperature and read it at the other.
     - blocks the offset in use
     - The mix branch of the bias generator copies 10/12 of the CTAT current instead of 11/12,
       with r2, m11 and m12 rebalanced (attempt 2 in the design failures).
     - held (row held_drift) and held_mismatch, which searches the code on every mismatch
       sample at -40 C and reads it at 85 C and the reverse (rows held_cold_to_hot and
       held_hot_to_cold, within 1 mV, 10 samples at each corner).
   * - L3
     - The bias-line capacitor acts as extra compensation and does not buy bandwidth or
       capacitance at equal margin.
     - costs bandwidth and capacitance
     - ccb and cc1 were sized together at equal worst phase margin: ccb 20 um and cc1 44 um in
       place of 40 um and 40 um, which gives 7% more UGB with 22% less compensation
       capacitance. ccb stays. Against cc1 alone at the same margin it still costs 12% of UGB
       and 12% more capacitance, and buys 2.4 dB of gain margin. The datasheet says so.
     - The recorded run ccb_worth (make ccb_worth) on the schematic at the three corners:
       with and without ccb at equal margin, and eight co-sizings, with UGB, total
       capacitance, gain margin and PSRR at 1, 10 and 100 kHz. The chosen sizes are held on
       the extracted core by every row of signoff/buffer.toml and signoff/crossings.toml.
   * - L4
     - The results table printed the untrimmed offset of one sample.
     - cosmetic
     - The README prints the least and greatest untrimmed offset over the samples.
     - The README's table against the sign-off run (row offset_untrimmed).
   * - L5
     - The clock gate is an inferred latch and AND gate, which the stock flow times as a latch
       path without a clock-gating check.
     - blocks the flow's timing
     - rtl/sar_logic.sv instantiates the kit's integrated clock gate sg13g2_lgcp_1, whose latch
       holds the enable while clk is high.
     - The flow bench (scripts/flow.sh) at the slow and fast corners with a 5% derate (rows
       flow_violations, flow_setup_slack and flow_hold_slack), and the logic benches and the
       reset test on the routed netlist (rows routed_logic_bench and routed_logic_reset).
   * - L6
     - Where the loop crosses the negative real axis its gain was -6.1 dB at ff_1p32V_85C with
       5 pF, under a resonance near 60 to 80 MHz at light loads.
     - blocks stability after extraction
     - r2 (rppd, about 3.5 kohm) in series with cc2 limits the feed-forward from v1 through cc2
       into stage 3, which closed a loop from out back to itself in phase at high frequency.
     - loop_gain prints gain_margin_db at every crossing of the negative real axis (row
       gain_margin, at least 10 dB, at every corner, level and load, on the extracted core and
       at the crossings). tests/test_loop_gain.py holds the measurement to three-pole loops and a
       resonant loop of known margin, each with a single crossing of the axis.
   * - D1
     - CI took 51 to 68 minutes on 8 cores, most of it in 66 top runs of 190 to 210 s of CPU, and
       would take about four hours on 2 cores against the 120-minute stop.
     - blocks landing
     - The top bench keeps trtol at 7 (xtrtol) at reltol 1e-4, ramps the supply from
       zero and waits 6 us before reset instead of 10 us. The core is simulated from Magic's
       extraction with the fingers of each device joined (324 transistors into 52 devices).
       The comparator bench takes a 0.25 ns ceiling on its step instead of 0.1 ns. Every deck
       sets num_threads=1 and its own options where they differ.
     - make cputime (doc/runs/cputime.txt): 35.9 s a run. doc/runs/top_budget.txt holds every
       top figure of CI's samples at the three corners with the earlier and the present settings
       on the same netlist, none moved by more than a tenth of its margin. The clean-clone CI
       run at commit 3895953 took 13 min 11 s of wall time and 73 CPU-minutes (README).
   * - D2
     - The output noise was neither measured nor stated, and the datasheet blamed the clocked
       comparator.
     - costs the receiver's noise budget
     - The noise bench runs .noise of the follower in hold on the extracted core, 1 and 50 pF,
       both levels, at every corner, and prints the density at 1 kHz, 100 kHz and 1 MHz and
       the integral from 1 kHz to 10 MHz. The contributors are in the amplifier's page.
     - The printed rows noise_1k, noise_100k, noise_1m and noise_integrated in CI;
       doc/runs/noise_sources.txt.
   * - D3
     - A code searched at -40 C and read at 85 C left a mean of -0.28 mV over 40 samples, and
       the reverse +0.26 mV, with three sigma reaching -1.01 mV.
     - costs the offset in use
     - The systematic drift came from stage 2: the mirror also carries half the DAC current,
       so mn2 at eight times the mirror asked 12 uA more than mp2 gives, and that imbalance
       reaches the input through gm1, which falls with temperature. mn2 is 6.63 times the
       mirror.
     - make held_spread (doc/runs/held_spread.txt): means within 0.05 mV, mean plus or minus
       three sigma within 0.733 mV, every corner and level. Rows held_cold_to_hot and
       held_hot_to_cold on ten samples in CI.
   * - D4
     - The quiescent current spread from 198 to 781 uA over the corners, because the output
       current was the ratio of mnf at 1 um to mn2 at 2 um.
     - costs power
     - The stage-1 mirror, mn2 and mnf share one length (1.5 um), so the output current follows
       the bias current alone. mnf is 320 um (about 210 uA at typical). The steps and what each
       cost are in doc/runs/output_stage.txt. The aim of 300 uA was not reached at the margins
       kept (see the design failures).
     - top.idle_ua at every corner and sample in make top_spread (doc/runs/top_spread.txt), the
       least, typical and greatest in the datasheet; row quiescent_current at typical.
   * - D5
     - The model's UGB ran 9% above the transistors at every corner.
     - costs the model's use
     - The model bench measures the Miller capacitances of mnf, mn2 and mp2 apart, adds the
       extracted wiring node by node, and reads the gain across the switch.
     - The model bench at the three corners (doc/runs/model_corners.txt); row model_ugb at
       typical.
   * - D6
     - The bias-line capacitor works through a slow current buffer, whose pole lies at the UGB.
     - costs the technique
     - The diode carries 50 uA with mp2 at 1.2 times it (was 10 uA and six times), one length
       and one generator leg, and ccb is 14 um, the largest that keeps the line's pole above
       three times the crossover. At equal margin ccb now buys 0.7 dB of gain margin for 1.3%
       of UGB and 6.5% of capacitance. The paper's bandwidth gain was not reached in three
       attempts, recorded in the design failures.
     - Row bias_line_pole (bias_line bench, at least 3, three corners and the crossings, 1 and
       50 pF); make ccb_worth at the three corners (doc/runs/ccb_worth.txt); make blc_attempts
       (doc/runs/blc_attempts.txt).
   * - D7
     - The layout script drew the amplifier in one function of 166 lines.
     - cosmetic
     - One short function a stage or row.
     - The GDS was unchanged shape for shape (XOR of every layer), with 111 devices in LVS.
   * - D8
     - The top bench stopped at its first timepoint on samples 19 and 20 at ff_1p32V_85C with
       vref 0.25 V.
     - blocks offset_trimmed on fresh seeds
     - The supply ramps from zero in 1 us with a breakpoint every 20 ns and reset held, and clk
       and rst_n carry a 5 fF wire load, since the bridges load them with nothing.
     - make top_spread (doc/runs/top_spread.txt): 30 samples at each corner and level, every
       sample printing its figures.
   * - N1
     - The power-down operating point could leave the comparator's SR latch on its symmetric
       solution, where both nands conduct rail to rail.
     - blocks pd_current
     - A pull-down on decision, gated by pd, with a matching dummy on decision_b, leaves decision
       low as the latch's one solution.
     - pd_state, latch started each way (rows pd_latch, pd_latch_sources and
       pd_midrail_sources); planted fault pd_latch_gate (the device's gate on vss) fails
       pd_latch_sources by 48 uA at tt_1p20V_27C.
   * - N2
     - The clock gate reopened for the whole of power-down and the schedule counter ran on into
       the search.
     - opens s_fb after the wake
     - The gate opens only while calibrating or while the wake count runs; the counter holds
       while pd is high; the wake count is not part of the calibration after reset.
     - The logic bench: pd held 100 cycles after done with the clock running, no gated edge, the
       code kept, also on the routed netlist; top.cal_cycles 58.
   * - N3
     - Short devices on a faster bias line would cost the held code, the DC gain and the gain
       margin.
     - blocks the held rows, dc_gain and gain_margin
     - The line is made fast by the diode's current and a lower ratio alone. mbias, the tail and
       mp2 stay at 2 um on the one generator leg, and ccb and cc1 are sized with at least 10 dB
       of gain margin.
     - Row dc_gain at ff_1p32V_85C with vref 0.25 V; row gain_margin at 1 and 5 pF at ff and at
       the crossings (signoff/crossings.toml); make held_spread (doc/runs/held_spread.txt);
       benches/stage2_balance.spice in make ccb_worth, which prints I(mp2)/I(mn2), the mirror
       ratio mp2 over mbias and v1 less d1 at -40, 27 and 85 C.
   * - N4
     - Power-down would be built around a bias line that this work then replaces.
     - work redone
     - The bias line was settled before power-down. It keeps its node and port (ibias) and adds
       no line or port, so the model bench's copies by name and its sums of the line's
       conductance and capacitance follow unchanged. Power-down then tied that line.
     - The model bench at the three corners (doc/runs/model_corners.txt); the stand-ins of
       bias_tc and startup carry every device on the line (the diode, the tail, mp2 and ccb);
       the node list of doc/power_down.rst; rows pd_current, pd_level and wake_time.
   * - N5
     - A top run of 60 s would leave no CPU for power-down and the drawn bias generator.
     - blocks landing
     - Top held to 45 s of CPU at ss_1p08V_m40C and CI to 90 CPU-minutes on 8 cores, with a
       wake-length transient priced before power-down starts.
     - make cputime; the README's record of CI's wall and CPU time and of a 15 us transient of
       the whole buffer. After the bias-line work: 29.4 s a top run, CI 12 min 53 s and 71
       CPU-minutes on 8 cores. After power-down: 36.7 s a top run, CI 17 min 53 s and 91.3
       CPU-minutes, 1.3 over the budget, which stands in signoff/pending.
   * - P1
     - Nodes that float between rails that power-down forces apart: the start node and v2.
     - blocks pd_current and pd_level
     - start and v2 pulled to vss; every node whose DC paths are all off devices listed and tied.
     - The node list in doc/power_down.rst; pd_state at every corner (rows pd_current and
       pd_level).
   * - P2
     - done stayed high while out sat at vss and while it woke.
     - blocks the receiver's use of done
     - done falls at once with pd and rises 14 clock edges after pd falls; the code is kept.
     - The logic bench (pd after done, done low through the wake count); make pd_run.
   * - P3
     - The bias restarts from a forced state, slower than from a supply ramp.
     - blocks wake_time
     - A one-shot of rppd and cap_cmim timed from pd's fall kicks the start node.
     - wake at every corner, level, 1 and 50 pF, and at ss_1p08V_m40C_bcs (rows wake_time and
       wake_overshoot).
   * - P4
     - The new benches had to fit the verification budget.
     - blocks landing
     - pd_state is an operating point; wake is a 15 us transient from the pd operating point;
       the logic's leakage comes from the flow's power report.
     - make cputime; the README's record of CI's wall and CPU time.
   * - P5
     - Power-down during calibration, or a release during power-down, needs the clock and a
       settled bias.
     - blocks offset_trimmed after a power cycle
     - pd before done acts at once, with no clock, like a reset; its fall is synchronised by two
       flip-flops and a wake count of 12 cycles runs before cycle 1 of the new calibration.
     - The logic bench (pd in every phase of the search, clock running and stopped); make
       pd_run (doc/runs/pd_run.txt).
   * - V1
     - Cutting the output stage's current took the phase margin at heavy loads (42 deg at
       100 pF and 30 deg at 200 pF at ss_1p08V_m40C_bcs).
     - costs the line's range
     - None required inside the specified 1 to 50 pF; the heavy-load margins are printed so that
       every CI run shows them, and the datasheet plots the phase margin from 1 to 200 pF.
     - Rows phase_margin_heavy and gain_margin_heavy (stretch, no limit) at 100 and 200 pF,
       both levels, the three corners and the crossings; doc/plots/phase_margin_load.png.
   * - V2
     - make plots imported matplotlib, which nothing installed.
     - blocks a newcomer
     - make plots makes a virtual environment of its own in build/plotenv and installs
       matplotlib, numpy and klayout there.
     - make plots on a clean clone with an empty HOME.
   * - V3
     - The held code's spread is random, and the 0.5 mV step sets a third of it.
     - costs the offset in use
     - None required; a finer step or a pair whose mismatch drifts less is recorded as a goal.
     - make held_spread after every change to the amplifier (doc/runs/held_spread.txt).
   * - B1
     - The switches were one NMOS cell, with the dummy and its inverter loose in the buffer and
       copied into some benches, so a drawn switch cell would have been judged beside a
       schematic dummy.
     - blocks the switch rows
     - circuits/cal_switches.spice holds s_fb, s_ref, the half-size dummy and its inverter; the
       buffer and every bench use it, and it is drawn and listed as one leaf. signoff's LVS
       compares the dummy (its gate is not on inn, so it is not a shorted dummy).
     - tests/test_leaf_decks.py; doc/runs/switch_cell.txt (every changed bench before and after,
       largest change 0.14 of a tenth of a margin); row switch_charge_step in
       signoff/switches.toml on the extracted leaf.
   * - B2
     - A device probe voids a bench once its cell is extracted.
     - blocks dac_tracking and mnf_saturation
     - headroom keeps the schematic amplifier for mnf's vdsat, a device quantity, and its row
       says so. bias_tc still probes the start-up device of the bias generator, which is not
       drawn yet; that part stays open until the generator is drawn.
     - Open for the bias generator. bias_tc and headroom run on the extracted switches and core
       at every corner in CI.
   * - B3
     - The extracted comparator's own offset could exceed the 0.2 mV that its rows resolve.
     - blocks comparator_resolves_high and _low
     - Drawn symmetric: the pair as a cross-quad with end fingers on vdd, the latch mirrored,
       integ_p and integ_n, out_p and out_n and decision crossed twice each with the second
       crossing the first's mirror image, vss shields, the strobe route fed from the axis, and
       xpd_state behind the kit cells with xpd_dummy mirrored. Four drafts missed or passed
       only at one corner before that (doc/runs/comparator_offset.txt).
     - comparator_resolves_high, _low and comparator_idle on the extracted leaf at the three
       corners and the crossings; row comparator_drawn_resolves_high in signoff/comparator.toml;
       offset_mv drawn against schematic in doc/runs/comparator_offset.txt.
   * - B4
     - Leaves left per finger would break the CPU budget.
     - blocks landing
     - Every drawn leaf is simulated from its extraction with the fingers of each device joined
       (make extracted_LEAF); the bias generator's part stays open until it is drawn.
     - make cputime after the leaves: 41.1 s a top run at ss_1p08V_m40C; the clean-clone CI at
       commit 25b1db0: 12 min 4 s and 76.1 CPU-minutes on 8 cores (README).
   * - B5
     - The wires between leaves reached no AC row; nothing loaded ibias.
     - costs gain margin
     - circuits/wires.spice holds each wire's estimated length and capacitance (inn, vref, out,
       ibias, ibias_dac, fb_gate, ref_gate) and is used by the buffer and every bench that joins
       two leaves; the bias generator's wires stay estimates until the macro is assembled.
     - tests/test_leaf_decks.py; doc/runs/wires.txt (loop_gain with and without it: at most
       0.061 dB of gain margin and 0.09 deg of phase margin).
   * - C1
     - After a one-low-phase reset at power-up, rst_n left the pd synchroniser's power-up
       state: done after 70 or 71 cycles.
     - misses calibration time
     - Latch pd_seen, cleared by rst_n, gates asleep.
     - Power-up cases of sar_logic_tb.sv, RTL and routed netlist.
