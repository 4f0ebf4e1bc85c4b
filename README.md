# kunzite-buffer

A self-calibrating common-mode and bias-line buffer for the receiver of an optical-link chip
in IHP SG13G2. It copies a bias level of 0.25 to 0.35 V (vref) onto a line that carries 1 to
50 pF, from one supply of 1.08 to 1.32 V with sg13_lv devices, over -40 to 85 C. The amplifier
is a three-stage pseudo-class-AB design with a PMOS input pair, reverse nested Miller
compensation with a nulling resistor and bias-line compensation: a cap_cmim from the output
to the diode-connected bias line makes the second stage's current source an inverting current
buffer. After reset a SAR state machine trims the input offset once through a 6-bit
current-steering DAC, then closes the loop and raises done.

```
  vref ──┬──────────────────────────────┐
         │                         s_ref│  calibration
         └──► inp ┌──────────────┐ inn ◄┴──── s_fb ◄──┐  normal
 bias ─ ibias ──► │ amplifier    │                    │
 ─ ibias_dac ───► │ + trim DAC   ├──── out ───────────┴──► out ── CL
 code, half ────► │              │                    │
                  └──────────────┘        ┌───────────┘
 clk, rst_n ─► sar_logic ── strobe ─► comparator (out against vref)
                  ▲  └─ code, half, fb_on, ref_on, done     │
                  └──────────── decision ◄──────────────────┘
```

## Results

Every figure below comes from the schematic, with the kit's junction areas and estimated wire
loads, in the sign-off run `signoff run signoff/buffer.toml` of this version (its table is
written to build/signoff/buffer/spec/table.md). Worst values are over the corners
tt_1p20V_27C, ss_1p08V_m40C and ff_1p32V_85C, both levels and the loads each row names.

| Row | Limit | Worst | Where | Bench | Status |
|---|---|---|---|---|---|
| Open-loop DC gain | at least 75 dB | 80.049 dB | ff_1p32V_85C cload=50p vref=0.25 | open_loop | met on the schematic |
| Unity-gain bandwidth into 50 pF | at least 5 MHz | 5.7451 MHz | ss_1p08V_m40C cload=50p vref=0.25 | open_loop | met on the schematic |
| Phase margin in unity gain, 1 pF to 50 pF | at least 50 deg | 53.576 deg | ss_1p08V_m40C cload=50p vref=0.25 | loop_gain | met on the schematic |
| PSRR at 1 kHz | at least 60 dB | 88.226 dB | ss_1p08V_m40C cload=1p vref=0.35 | psrr | met on the schematic |
| PSRR at 100 kHz | at least 30 dB | 64.505 dB | ss_1p08V_m40C cload=50p vref=0.35 | psrr | met on the schematic |
| PSRR at 100 kHz (stretch) | at least 36 dB | 64.505 dB | ss_1p08V_m40C cload=50p vref=0.35 | psrr | met on the schematic (stretch) |
| Buffered level error after calibration, typical corner | at most 1 mV | 0.25051 mV | tt_1p20V_27C vref=0.25 | top | met on the schematic |
| Buffered level error after calibration | at most 1 mV | 0.25051 mV | tt_1p20V_27C vref=0.25 | top | met on the schematic |
| Calibration done, 1 MHz clock cycles after reset | at most 64 cycles | 58 cycles | tt_1p20V_27C vref=0.25 | top | met on the schematic |
| Supply current, calibration done, comparator idle | at most 600 uA | 318.26 uA | tt_1p20V_27C vref=0.35 | top | met on the schematic |
| Offset after trim, every mismatch sample | at least -1, at most 1 mV | 0.29183 mV | tt_1p20V_27C vref=0.25 sample 8 | top, 10 samples a corner | met on the schematic |
| Offset before trim, printed | printed | 0.58194 mV | tt_1p20V_27C vref=0.25 sample 1 | top, 10 samples a corner | measured on the schematic (stretch) |
| Bias settled after the supply ramp | at most 20 us | 1.4434 us | ss_1p08V_m40C ramp_us=0.1 | startup | met on the schematic |
| Model unity-gain bandwidth against the transistors | at least -15, at most 15 % | none | none | model | not built, pending |
| Self-checking logic bench failures around the model | at most 0 | 0 | tt_1p20V_27C | logic (Icarus) | met |
| Unknown outputs after reset in Icarus | at most 0 | 0 | tt_1p20V_27C | logic (Icarus) | met |
| Routing and DRC violations of the logic | at most 0 | none | none | flow | not built, pending |
| Worst setup slack, slow and fast, 5% derate | at least 0 ns | none | none | flow | not built, pending |
| Worst hold slack, slow and fast, 5% derate | at least 0 ns | none | none | flow | not built, pending |
| Gain from inp to out is positive | at least 1 | 1 | every corner and level | open_loop | met on the schematic |
| mnf drain voltage above its saturation voltage | at least 0 mV | 92.718 mV | ff_1p32V_85C cload=50p vref=0.25 | open_loop | met on the schematic |
| Ringing left 2 us after a 1 mV step, follower | at most 1 % | 0.0048748 % | ss_1p08V_m40C cload=1p vref=0.35 | step | met on the schematic |
| Ringing about the output ramp, outer loop open | at most 1 % | 0.095801 % | ff_1p32V_85C cload=5p vref=0.25 | step | met on the schematic |
| Drift of a full-range code from -40 to 85 C | at most 0.25 mV | 0.39801 mV | ss_1p08V_m40C vref=0.35 | held | missed on the schematic, pending |
| ibias_dac over gm1 at -40 C against 27 C | at least -5, at most 5 % | 1.0679 % | ss_1p08V_m40C | bias_tc | met on the schematic |
| ibias_dac over gm1 at 85 C against 27 C | at least -5, at most 5 % | 2.5284 % | ff_1p32V_85C | bias_tc | met on the schematic |
| Decision right for +0.2 mV | at least 1 | 1 | tt_1p20V_27C vref=0.25 | comparator | met on the schematic |
| Decision right for -0.2 mV | at least 1 | 1 | tt_1p20V_27C vref=0.25 | comparator | met on the schematic |
| Comparator supply current, strobe low | at most 100 nA | 15.901 nA | ff_1p32V_85C | comparator | met on the schematic |
| Gap from s_fb opening to s_ref closing | at least 1, at most 10 ns | 2.7421 ns | ff_1p32V_85C | nonoverlap | met on the schematic |
| Gap from s_ref opening to s_fb closing | at least 1, at most 10 ns | 2.8236 ns | ff_1p32V_85C | nonoverlap | met on the schematic |

The rows from the sign of the gain onward are the project's own, beside the locked ones. The logic
bench runs around a behavioural stand-in of the buffer (the untrimmed offset plus the code
times the step), because the real-number model is not built yet. Rows that are not met, and
parts that are not built yet, stand in signoff/pending. The whole of .ci/run on a clean clone took 12 min 11 s
of wall time on 8 cores (88 min of CPU), with 702 s in the spec check.

## Commands

The calibrated buffer at typical, both levels, printing its figures:

    make typical

The tests (what CI runs): the unit tests of the project's own measurements, generator and
logic, then `signoff run` on each configuration in signoff/:

    make test

`make powerup`, `make cputime` and `make crossings` run the longer sweeps outside CI and write
their results to doc/runs/. scripts/plot_datasheet.py redraws the plots in doc/plots from fresh
runs at tt_1p20V_27C and needs matplotlib from PyPI.

![calibration at typical](doc/plots/calibration.png)

![loop gain at typical](doc/plots/loop_gain.png)

## Tools

The project needs ngspice 45 with d_cosim, Icarus Verilog, Yosys, Python 3, make, patch and
the sign-off command `signoff`, with the IHP SG13G2 kit under $PDK_ROOT. `signoff` judges the
benches against the locked limits in signoff/buffer.limits.toml. Only a run whose last line
reads SIGNOFF PASS is signed off. While anything stands in signoff/pending the last line reads
SIGNOFF OPEN or SIGNOFF FAIL.

## Layout of the repository

| Folder | Content |
|---|---|
| circuits | one block a file, hand-written SPICE (the trim DAC is generated by scripts/gen_trim_dac.py) |
| rtl | the calibration logic in SystemVerilog |
| benches | ngspice decks that signoff runs |
| signoff | the configuration, the locked limits and the pending list |
| sweeps | a configuration with the crossing corners, for make crossings only |
| tests | unit tests, test cases and planted faults |
| doc | design notes, the review table (design_review.rst), design failures, recorded runs and plots |
