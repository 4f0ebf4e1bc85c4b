# kunzite-buffer

A self-calibrating common-mode and bias-line buffer for the receiver of an optical-link chip
in IHP SG13G2. It copies a bias level of 0.25 to 0.35 V (vref) onto a line that carries 1 to
50 pF, from one supply of 1.08 to 1.32 V with sg13_lv devices, over -40 to 85 C. The amplifier
is a three-stage pseudo-class-AB design with a PMOS input pair, reverse nested Miller
compensation with a nulling resistor and bias-line compensation: a cap_cmim from the output
to the diode-connected bias line makes the second stage's current source an inverting current
buffer. After reset a SAR state machine trims the input offset once through a 6-bit
current-steering DAC, then closes the loop and raises done. A pin pd powers it down with its
trim kept, out pulled to vss, and wakes it to a valid line well within 10 us.

```
  vref ──┬──────────────────────────────┐
         │                         s_ref│  calibration
         └──► inp ┌──────────────┐ inn ◄┴──── s_fb ◄──┐  normal
 bias ─ ibias ──► │ amplifier    │                    │
 ─ ibias_dac ───► │ + trim DAC   ├──── out ───────────┴──► out ── CL
 code, half ────► │              │                    │
                  └──────────────┘        ┌───────────┘
 clk, rst_n, pd ─► sar_logic ── strobe ─► comparator (out against vref)
                  ▲  └─ code, half, fb_on, ref_on, done     │
                  └──────────── decision ◄──────────────────┘
```

## Results

The figures come from .ci/run on a clean clone at commit 172d2f7 with an empty HOME (`make test`,
which runs `signoff run` on every configuration in signoff/: buffer, core, crossings, and one for
each drawn leaf of the calibration path, switches, nonoverlap and comparator), which ended SIGNOFF
PASS for all six. In every run the core (amplifier, trim DAC and their capacitors), the
calibration switches, the nonoverlap block and the comparator are drawn layouts extracted by Magic
with capacitance only, with the fingers of each device joined and each poly resistor's body spread
onto its ends (`make extracted`). The bias generator is a schematic with the kit's junction areas,
and the wires between the leaves are the stated capacitors of circuits/wires.spice. signoff's
tables label the rows of a configuration of kind models "on the schematic" because the bias
generator is in every run. The headroom row alone simulates the core's amplifier as a schematic,
because mnf's saturation voltage is a device quantity. Worst values are over the corners
tt_1p20V_27C, ss_1p08V_m40C and ff_1p32V_85C, both levels and the loads each row names.

| Row | Limit | Worst | Where | Bench | Status |
|---|---|---|---|---|---|
| Open-loop DC gain | at least 75 dB | 80.245 dB | ff_1p32V_85C cload=50p vref=0.25 | open_loop | met, extracted leaves |
| Unity-gain bandwidth into 50 pF | at least 5 MHz | 6.5631 MHz | ss_1p08V_m40C cload=50p vref=0.25 | open_loop | met, extracted leaves |
| Phase margin in unity gain, 1 pF to 50 pF | at least 50 deg | 57.926 deg | ff_1p32V_85C cload=50p vref=0.25 | loop_gain | met, extracted leaves |
| Phase margin of the extracted core, 1 pF and 50 pF (signoff/core.toml) | at least 50 deg | 57.929 deg | ff_1p32V_85C cload=50p vref=0.25 | loop_gain | met, extracted core |
| PSRR at 1 kHz | at least 60 dB | 86.044 dB | ff_1p32V_85C cload=1p vref=0.25 | psrr | met, extracted leaves |
| PSRR at 100 kHz | at least 30 dB | 66.550 dB | ss_1p08V_m40C cload=50p vref=0.35 | psrr | met, extracted leaves |
| PSRR at 100 kHz (stretch) | at least 36 dB | 66.550 dB | ss_1p08V_m40C cload=50p vref=0.35 | psrr | met, extracted leaves (stretch) |
| Buffered level error after calibration, typical corner | at most 1 mV | 0.2213 mV | tt_1p20V_27C vref=0.35 | top | met, extracted leaves |
| Buffered level error after calibration | at most 1 mV | 0.2396 mV | ss_1p08V_m40C vref=0.35 | top | met, extracted leaves |
| Calibration done, 1 MHz clock cycles after reset | at most 64 cycles | 58 cycles | every corner and level | top | met, extracted leaves |
| Supply current, calibration done, comparator idle | at most 600 uA | 395.93 uA | tt_1p20V_27C vref=0.35 | top | met, extracted leaves |
| Offset after trim, every mismatch sample | at least -1, at most 1 mV | 0.27366 mV | tt_1p20V_27C vref=0.25 sample 1 | top, 10 samples a corner | met, extracted leaves |
| Offset before trim, printed | printed | -2.658 to 2.094 mV | 60 samples over the three corners | top, 10 samples a corner | measured, extracted leaves (stretch) |
| Bias settled after the supply ramp | at most 20 us | 1.9677 us | ss_1p08V_m40C ramp_us=0.1 | startup | met, schematic |
| Model unity-gain bandwidth against the transistors | at least -15, at most 15 % | +0.0112 % | tt_1p20V_27C | model | met, model against extracted leaves |
| Self-checking logic bench failures around the model | at most 0 | 0 | tt_1p20V_27C | logic (Icarus, RTL) | met |
| Unknown outputs after reset in Icarus | at most 0 | 0 | tt_1p20V_27C | logic (Icarus, RTL) | met |
| Routing and DRC violations of the logic | at most 0 | 0 | routed block | flow | met, routed logic |
| Worst setup slack, slow and fast, 5% derate | at least 0 ns | 797.55 ns | slow_1p08V_125C | flow | met, routed logic |
| Worst hold slack, slow and fast, 5% derate | at least 0 ns | 0.1155 ns | fast_1p32V_m40C | flow | met, routed logic |
| Gain from inp to out is positive | at least 1 | 1 | every corner and level | open_loop | met, extracted leaves |
| mnf drain voltage above its saturation voltage | at least 0 mV | 87.766 mV | ff_1p32V_85C cload=50p vref=0.25 | headroom | met, schematic amplifier |
| Gain margin in unity gain, 1 pF to 50 pF | at least 10 dB | 12.984 dB | ff_1p32V_85C cload=50p vref=0.25 | loop_gain | met, extracted leaves |
| Phase margin in unity gain at 100 and 200 pF, printed | printed | 30.57 to 51.04 deg | both levels, three corners | loop_gain | measured, extracted leaves (stretch) |
| Gain margin in unity gain at 100 and 200 pF, printed | printed | 11.66 to 16.54 dB | both levels, three corners | loop_gain | measured, extracted leaves (stretch) |
| Pole of the line that ccb drives over the loop's unity-gain frequency | at least 3 | 3.5072 | ff_1p32V_85C cload=1p vref=0.35 | bias_line | met, extracted leaves |
| Ringing left 2 us after a 1 mV step, follower | at most 1 % | 0.0052829 % | ss_1p08V_m40C cload=1p vref=0.35 | step | met, extracted leaves |
| Ringing about the output ramp, outer loop open | at most 1 % | 0.079812 % | ff_1p32V_85C cload=50p vref=0.25 | step | met, extracted leaves |
| Drift of a full-range code from -40 to 85 C | at most 0.25 mV | 0.1424 mV | ss_1p08V_m40C vref=0.35 | held | met, extracted leaves |
| Offset at 85 C of a code searched at -40 C, every mismatch sample | at least -1, at most 1 mV | -0.41786 mV | ss_1p08V_m40C vref=0.25 sample 10 | held_mismatch, 10 samples a corner | met, extracted leaves |
| Offset at -40 C of a code searched at 85 C, every mismatch sample | at least -1, at most 1 mV | 0.51344 mV | tt_1p20V_27C vref=0.25 sample 10 | held_mismatch, 10 samples a corner | met, extracted leaves |
| ibias_dac over gm1 at -40 C against 27 C | at least -5, at most 5 % | -0.82390 % | ff_1p32V_85C | bias_tc | met, schematic |
| ibias_dac over gm1 at 85 C against 27 C | at least -5, at most 5 % | 1.0879 % | ff_1p32V_85C | bias_tc | met, schematic |
| Decision right for +0.2 mV | at least 1 | 1 | every corner and level | comparator | met, extracted comparator |
| Decision right for -0.2 mV | at least 1 | 1 | every corner and level | comparator | met, extracted comparator |
| Comparator supply current, strobe low | at most 100 nA | 18.444 nA | ff_1p32V_85C | comparator | met, extracted comparator |
| Gap from s_fb opening to s_ref closing | at least 1, at most 10 ns | 3.0104 ns | ff_1p32V_85C | nonoverlap | met, extracted block and switches |
| Gap from s_ref opening to s_fb closing | at least 1, at most 10 ns | 3.0967 ns | ff_1p32V_85C | nonoverlap | met, extracted block and switches |
| Logic bench failures on the routed netlist | at most 0 | 0 | tt_1p20V_27C | flow (Icarus, routed netlist) | met |
| Unknown outputs after reset on the routed netlist | at most 0 | 0 | tt_1p20V_27C | flow (Icarus, routed netlist) | met |
| Supply current in power-down, typical corner | at most 1 uA | 0.3307 uA | tt_1p20V_27C | pd_state | met, extracted leaves |
| Supply current in power-down | at most 10 uA | 1.9255 uA | ff_1p32V_85C | pd_state | met, extracted leaves |
| Output level in power-down | at most 10 mV | 0.0041 mV | ff_1p32V_85C | pd_state | met, extracted leaves |
| Kit-cell inputs between 10% and 90% of vdd in power-down | at most 0 | 0 | every corner, both latch starts | pd_state | met, extracted leaves |
| Power-down current, latch started each way by nodesets, difference | at most 10 nA | 0.0012 nA | ff_1p32V_85C | pd_state | met, extracted leaves |
| Power-down current, latch started high by source stepping, difference | at most 10 nA | 0.0016 nA | ff_1p32V_85C (tt and ff only) | pd_state | met, extracted leaves |
| Wake-up from power-down to out within 1 mV of its level | at most 10 us | 1.4305 us | ss_1p08V_m40C cload=50p vref=0.35 | wake | met, extracted leaves |
| Highest out above vref during the wake-up | at most 30 mV | 12.046 mV | ff_1p32V_85C cload=50p vref=0.35 | wake | met, extracted leaves |
| Output noise at 1 kHz, follower in hold | printed | 167.0 to 188.9 nV/rtHz | 1 and 50 pF, both levels, three corners | noise | measured, extracted leaves (stretch) |
| Output noise at 100 kHz | printed | 29.87 to 33.98 nV/rtHz | as above | noise | measured, extracted leaves (stretch) |
| Output noise at 1 MHz | printed | 24.34 to 27.05 nV/rtHz | as above | noise | measured, extracted leaves (stretch) |
| Output noise from 1 kHz to 10 MHz, rms | printed | 77.43 to 102.6 uV | as above | noise | measured, extracted leaves (stretch) |

The rows from the sign of the gain onward, the two routed-netlist rows and the noise rows are
the project's own, beside the locked ones. The noise rows have no limit, since the specification
sets none. The model row compares the real-number model (rtl/buffer_model.sv), whose parameters
the model bench takes from block runs at the corner with the extracted core's wiring, with the
open-loop bench on the extracted core and switches (doc/model.rst). At the other two corners the
model read -0.025% (ss_1p08V_m40C) and -0.009% (ff_1p32V_85C) against the extracted core before
the switches were drawn (doc/runs/model_corners.txt, hand runs of the model bench). The logic rows run the calibration
logic in Icarus around that model. The logic bench also prints two records from the model with
its typical parameters: 1,000 calibrations of random offsets within ±16 mV and random step
errors (fixed seed) left at most 0.857 mV among the 972 cases within the trim range, with no
miss against 1 mV, and the full code linearity gives a step of 0.498 mV, a worst DNL of -0.35
step and a worst INL of 0.18 step. The flow rows come from scripts/flow.sh, which takes the
logic through the kit's stock OpenROAD flow at the slow and fast corners with a 5% derate; the
routed block's density is not judged, because the kit's density rules hold for a whole die
after fill (doc/sar_logic.rst).

signoff/core.toml (kind analog) passes whole on the drawn core: zero DRC errors in the kit's
deck, an LVS match of 121 devices and 16 ports, 804.3 fF of extracted wiring, the phase-margin
row above and both planted faults caught by LVS. The core measures 134.1 um by 131.1 um
(17,583 um2). scripts/check_rules.py, the project's own measure of two of the kit's rules, reads
10.95 um as the worst distance from N+ to a substrate tie (LU.b, 20 um) and no wide-metal
spacing violation.

The three leaves of the calibration path each pass their own configuration whole, with zero
DRC errors in the kit's deck, an LVS match and one row on the block alone (doc/layout.rst):

| Leaf | Size | LVS | Wiring | LU.b | Own row | Worst |
|---|---|---|---|---|---|---|
| cal_switches (signoff/switches.toml) | 5.47 x 4.39 um | 5 devices, 7 ports | 3.3 fF | 1.70 um | charge step on inn as s_fb opens, ±0.5 mV | +0.084 mV, ss_1p08V_m40C vref 0.35 |
| nonoverlap (signoff/nonoverlap.toml) | 79.94 x 9.30 um | 36 devices, 8 ports | 40.0 fF | 1.29 um | both gaps with the switch gates as load, 1 to 10 ns | 3.008 ns, ff_1p32V_85C |
| comparator (signoff/comparator.toml) | 100.60 x 41.22 um | 33 devices, 7 ports | 96.1 fF | 2.20 um | decision right for +0.2 mV at vref 0.3 V | 1 at every corner |

The switches' dummy is compared in LVS, since its gate is not on inn. The comparator's planted
fault, its input pair's gates crossed in the layout, is caught by LVS. What each layout costs
against its schematic, row by row and corner by corner, is in doc/runs/leaves_extracted.txt
(CI's run against a run of the same configurations with the three leaves as schematics): the
nonoverlap gaps grow by 9 to 11% (3.01 against 2.73 ns at ff_1p32V_85C), the comparator's idle
current falls by up to 19%, the comparator still resolves ±0.2 mV at every corner and crossing,
PSRR at 100 kHz falls by up to 1.6% (1.1 dB), the wake overshoot moves by up to 1.2%, the
open-loop ringing figure (at most 0.08% against its 1% limit) by up to 20% and the power-down
latch difference (about 0.001 nA against 10 nA) by up to a factor of two. Every other row moves
by less than 0.5% of its value, except the trimmed offsets on the mismatch samples at
tt_1p20V_27C (-0.225 to +0.274 mV against -0.246 to +0.165 mV), whose draws changed with the
comparator's extracted devices. The comparator's searched offset reads
-0.127 to +0.049 mV drawn against -0.010 to +0.049 mV on the schematic
(doc/runs/comparator_offset.txt, hand runs), within a few steps of its 0.02 mV search.

signoff/crossings.toml holds the short benches at the corners that the specification's ranges
allow outside the three of sign-off: ss devices at -40 C with bcs passives, ff devices at 85 C
and 1.08 V, and ss devices at 85 C and 1.08 V with wcs passives. Every row there is met. The
least figures are a phase margin of 56.378 deg and a gain margin of 12.079 dB (ss_1p08V_m40C_bcs,
50 pF, vref 0.35 V), a UGB of 6.4547 MHz, a DC gain of 79.906 dB and a bias-line pole 3.52 times
the crossover. At ss_1p08V_m40C_bcs, where the wake kick's one-shot is shortest against the
slowest core, the buffer wakes within 1.348 us with at most 8.5 mV of overshoot. Beyond the
specified loads, the phase margin at 100 and 200 pF is 29.8 to 50.2 deg over the crossings and
30.6 to 51.0 deg at the three corners, and the gain margin at least 11.0 dB (rows
phase_margin_heavy and gain_margin_heavy, printed).

The six planted faults of signoff/buffer.toml are caught by the rows they aim at: the
comparator's input gates crossed, the nonoverlap block's delay resistor cut short and the
comparator's latch-state device gated by vss instead of pd (159,531 nA at ff_1p32V_85C in
power-down when the latch is started by source stepping), each in the schematic and the layout
alike and rebuilt into the leaf's extraction, the bias generator's output mirror drawn at a
twentieth of its width (which also moves every parameter of the model, doc/runs/model_fault.txt),
the logic's decision inverted, and a logic that clears the code in power-down. signoff/core.toml
catches a layout fault and a schematic slip by LVS, and signoff/comparator.toml a crossed input
pair in the layout.

Outside CI, on the design with the drawn leaves (doc/runs, commit 565a0b9): make top_spread ran
the top bench on 30 mismatch samples at each corner and level, and all 180 samples and six
nominal runs printed their figures, with every trimmed offset within -0.245 to +0.290 mV and 58
cycles. make held_spread (40 samples at each corner and level) gives means of the held offset
within 0.069 mV in both directions and the mean plus or minus three sigma within 0.771 mV. Those
samples are not the draws of the runs before the bias-line and power-down changes, because the
extracted netlist changed with the layout. On the schematic, where both designs take the same draws, the held
offsets before and after the bias-line change agree within 0.013 mV in mean and sigma at every
corner and level (doc/runs/held_pair.txt). The supply current after done is 381 to 396 uA at
tt_1p20V_27C, 243 to 255 uA at ss_1p08V_m40C and 541 to 559 uA at ff_1p32V_85C in the nominal
runs, and 215 to 597 uA over every sample of make top_spread; the aim of 300 uA at typical was
not reached (doc/design_failures.rst), and the fast bias line added about 40 uA. ccb was sized
with cc1 at equal margin on the schematic (make ccb_worth): it buys 0.7 dB of gain margin for
1.3% of UGB and 6.5% of compensation capacitance against cc1 alone, short of the bias-line
compensation paper's gain after three recorded attempts (doc/datasheet.rst,
doc/design_failures.rst).

### Cost of verification

.ci/run on the clean clone at commit 25b1db0 took 12 min 4 s of wall time and 4,566 s (76.1 min)
of CPU on 8 cores (/usr/bin/time -v: 4,496 s user, 70 s system), within the budget of 20 minutes
and 90 CPU-minutes. Of the wall time, the spec check of signoff/buffer.toml took 473 s and its
six faults 40 s, signoff/crossings.toml's spec check 50 s, and the three leaves' configurations
about 15 s each. The run at e917039, before the leaves were drawn, took 17 min 53 s and 91.3
CPU-minutes. Later clean-clone runs passed with the same figures: at commit c67e9bd, which differs
from 25b1db0 in documents, records and make build drawing each leaf once, in 11 min 53 s and 74.9
CPU-minutes (4,428 s user, 67 s system), and at ba66907, whose run_table reads values.csv with
the csv module, in 12 min 30 s and 78.5 CPU-minutes (4,637 s user, 71 s system). The run at
172d2f7, whose logic clears the pd synchroniser's power-up state on reset and whose logic bench
holds 13 more cases, took 7 min 4 s and 45.4 CPU-minutes (2,705 s user, 21 s system), the spec
check of signoff/buffer.toml 286 s and its faults 21 s. The logic bench alone took the same CPU
time before and after that change (19.96 against 20.14 s, farm-bench, three pairs), so the
shorter run is the machine's, not the design's. The run at b91086a, which differs from 172d2f7 in
the logic bench's form, comments and documents, passed with the same figures in 7 min 8 s and
46.0 CPU-minutes (2,737 s user, 20 s system). The comparator bench now takes a largest step of 5 ns in place of 0.25 ns (5.3
against 44.5 s of CPU a run at ss_1p08V_m40C, with the same decisions at every corner and
crossing) and the step bench 5 ns in place of 1 ns (9.8 against 22.7 s for two runs), which
saved about 20 CPU-minutes; the rows at 100 and 200 pF add 24 loop_gain runs of about 3 s, and
the leaves' configurations about 2 CPU-minutes. make cputime (doc/runs/cputime.txt) records
123.3 s of CPU for three top runs at ss_1p08V_m40C on one core, 41.1 s a run against the budget
of 45 s. The same top run of the design before the leaves were drawn and of the present one, run
side by side under the same load, took 41.5 and 42.5 s of CPU, with 10,172 and 10,182 time
points; make cputime read 36.7 s a run before on a quieter machine. doc/runs/top_budget.txt
compares every top figure on CI's samples at the three corners with the bench's earlier and
present settings on the same netlist: no figure moved by more than a tenth of its margin to the
limit.

Power-down: the routed logic's leakage from the flow's power report in the CI run at 172d2f7 is
0.15 uA at slow_1p08V_125C and 0.07 uA at fast_1p32V_m40C. It runs in d_cosim, so it never reaches
pd_current; added to it, the power-down current is at most 0.48 uA at tt_1p20V_27C and 2.07 uA
at ff_1p32V_85C. make pd_run (doc/runs/pd_run.txt, extracted core, tt_1p20V_27C): powered down
for 10 us after done, the buffer holds the same error (0.2127 mV) after the wake and done rises
13.5 us after pd falls; powered down for 10 us in the search, it calibrates again to the same
code and error, done 71.5 us after pd falls.

signoff/pending is empty: every row of the specification is built and met. .ci/run prints the list whole at its end.

![drawn core](doc/plots/core_layout.png)

![drawn comparator](doc/plots/comparator_layout.png)

![drawn nonoverlap block](doc/plots/nonoverlap_layout.png)

![drawn calibration switches](doc/plots/cal_switches_layout.png)

## Commands

The calibrated buffer at typical, both levels, printing its figures:

    make typical

The tests (what CI runs): the unit tests of the project's own measurements, generator and
logic, then `signoff run` on each configuration in signoff/:

    make test

`make powerup`, `make cputime`, `make top_spread`, `make held_spread`, `make model_fault`,
`make ccb_worth`, `make blc_attempts` and `make pd_run` run the longer sweeps outside CI and write their results to doc/runs/ (JOBS sets
the parallel runs of the spreads, 4 by default). `make model_parameters` rewrites the model's
typical parameters (rtl/buffer_model_tt_1p20V_27C.svh) that the logic benches read. `make layout`
draws the four leaves (core, cal_switches, nonoverlap and comparator) into build/gds, each by its
own script (scripts/layout_LEAF.py) with the drawing helpers of scripts/layout_common.py.
`make extracted` has signoff extract each leaf with Magic through scripts/extract_leaves.toml,
and scripts/merge_fingers.py joins the fingers of each device and spreads each poly resistor's
body onto its ends, into build/extracted/LEAF_merged.spice, the netlists that every
configuration simulates (`make extracted_LEAF` for one leaf); `make build` runs both. `make plots`
redraws the plots in doc/plots through scripts/plot_datasheet.py and scripts/plot_layout.py, in a
virtual environment of its own (build/plotenv) into which it installs matplotlib, numpy and the
klayout module from PyPI. It simulates the open loop, the loop gain, the phase margin against
load from 1 to 200 pF, the supply rejection, the output noise and the calibration afresh, draws
the offsets before and after trim from the last sign-off run in build/signoff/buffer, and draws
each leaf's layout.
`make datasheet` writes doc/datasheet_table.rst from the last sign-off runs of the three
configurations. The datasheet is doc/datasheet.rst.

![calibration at typical](doc/plots/calibration.png)

![loop gain at typical](doc/plots/loop_gain.png)

![open-loop gain](doc/plots/open_loop.png)

![phase margin against load](doc/plots/phase_margin_load.png)

![supply rejection](doc/plots/psrr.png)

![output noise](doc/plots/noise.png)

![offset before and after trim](doc/plots/offset_trim.png)

## Tools

The project needs ngspice 45 with d_cosim, Icarus Verilog, Yosys, KLayout with its Python
module, Magic and netgen (which signoff runs for LVS and extraction), the stock OpenROAD flow
in $FLOW_HOME with OpenROAD and OpenSTA, Python 3, make, patch and
the sign-off command `signoff`, with the IHP SG13G2 kit under $PDK_ROOT. `signoff` judges the
benches against the locked limits in signoff/buffer.limits.toml and signoff/core.limits.toml. Only a run whose last line
reads SIGNOFF PASS is signed off. A check that fails while its item stands in signoff/pending
gives SIGNOFF OPEN, and any other failure SIGNOFF FAIL. The list is empty now.

## Layout of the repository

| Folder | Content |
|---|---|
| circuits | one block a file, hand-written SPICE (the trim DAC is generated by scripts/gen_trim_dac.py) |
| scripts | the DAC generator, the layout scripts of the leaves and their shared helpers, the extraction's configuration and the finger join, the rule script, the logic build and the flow script, the bias-line study, the tables of recorded runs, the plots and the datasheet's table |
| rtl | the calibration logic and the real-number model of the buffer in SystemVerilog, with the model's typical parameters (generated) |
| flow | the OpenROAD flow's configuration and constraints for the calibration logic |
| benches | ngspice decks that signoff runs, and the model bench with its Icarus testbench |
| signoff | the configurations (buffer, core, crossings, one for each drawn leaf of the calibration path, and the blocks they share in signoff/common), the locked limits and the pending list |
| tests | unit tests, test cases and planted faults |
| doc | design notes, the review table (design_review.rst), design failures, recorded runs and plots |
