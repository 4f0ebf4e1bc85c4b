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

The figures come from the CI run of this version on a clean clone (`make test`, which runs
`signoff run` on signoff/buffer.toml, signoff/core.toml and signoff/crossings.toml). In every
run the core (amplifier, trim DAC and their capacitors) is the drawn layout extracted by Magic
with capacitance only, and the bias generator, switches, comparator and nonoverlap block are
schematics with the kit's junction areas. signoff's tables label the rows of a configuration of
kind models "on the schematic" even where the extracted core is in the run. The headroom row
alone simulates the core's schematic, because it probes mnf by name. Worst values are over the
corners tt_1p20V_27C, ss_1p08V_m40C and ff_1p32V_85C, both levels and the loads each row names.

| Row | Limit | Worst | Where | Bench | Status |
|---|---|---|---|---|---|
| Open-loop DC gain | at least 75 dB | 80.055 dB | ff_1p32V_85C cload=50p vref=0.25 | open_loop | met, extracted core |
| Unity-gain bandwidth into 50 pF | at least 5 MHz | 5.7656 MHz | ss_1p08V_m40C cload=50p vref=0.25 | open_loop | met, extracted core |
| Phase margin in unity gain, 1 pF to 50 pF | at least 50 deg | 63.281 deg | ss_1p08V_m40C cload=50p vref=0.35 | loop_gain | met, extracted core |
| Phase margin of the extracted core, 1 pF and 50 pF (signoff/core.toml) | at least 50 deg | 63.281 deg | ss_1p08V_m40C cload=50p vref=0.35 | loop_gain | met, extracted core |
| PSRR at 1 kHz | at least 60 dB | 87.872 dB | ss_1p08V_m40C cload=1p vref=0.35 | psrr | met, extracted core |
| PSRR at 100 kHz | at least 30 dB | 66.153 dB | ss_1p08V_m40C cload=50p vref=0.35 | psrr | met, extracted core |
| PSRR at 100 kHz (stretch) | at least 36 dB | 66.153 dB | ss_1p08V_m40C cload=50p vref=0.35 | psrr | met, extracted core (stretch) |
| Buffered level error after calibration, typical corner | at most 1 mV | 0.2514 mV | tt_1p20V_27C vref=0.25 | top | met, extracted core |
| Buffered level error after calibration | at most 1 mV | 0.2514 mV | tt_1p20V_27C vref=0.25 | top | met, extracted core |
| Calibration done, 1 MHz clock cycles after reset | at most 64 cycles | 58 cycles | tt_1p20V_27C vref=0.25 | top | met, extracted core |
| Supply current, calibration done, comparator idle | at most 600 uA | 446.91 uA | tt_1p20V_27C vref=0.35 | top | met, extracted core |
| Offset after trim, every mismatch sample | at least -1, at most 1 mV | -0.24786 mV | ff_1p32V_85C vref=0.35 sample 10 | top, 10 samples a corner | met, extracted core |
| Offset before trim, printed | printed | -2.8463 to 1.4446 mV | 60 samples over the three corners | top, 10 samples a corner | measured, extracted core (stretch) |
| Bias settled after the supply ramp | at most 20 us | 1.4437 us | ss_1p08V_m40C ramp_us=0.1 | startup | met, schematic |
| Model unity-gain bandwidth against the transistors | at least -15, at most 15 % | none | none | model | not built, pending |
| Self-checking logic bench failures around the model | at most 0 | 0 | tt_1p20V_27C | logic (Icarus) | met |
| Unknown outputs after reset in Icarus | at most 0 | 0 | tt_1p20V_27C | logic (Icarus) | met |
| Routing and DRC violations of the logic | at most 0 | none | none | flow | not built, pending |
| Worst setup slack, slow and fast, 5% derate | at least 0 ns | none | none | flow | not built, pending |
| Worst hold slack, slow and fast, 5% derate | at least 0 ns | none | none | flow | not built, pending |
| Gain from inp to out is positive | at least 1 | 1 | every corner and level | open_loop | met, extracted core |
| mnf drain voltage above its saturation voltage | at least 0 mV | 93.556 mV | ff_1p32V_85C cload=50p vref=0.25 | headroom | met, schematic |
| Gain margin in unity gain, 1 pF to 50 pF | at least 10 dB | 15.357 dB | ff_1p32V_85C cload=50p vref=0.25 | loop_gain | met, extracted core |
| Ringing left 2 us after a 1 mV step, follower | at most 1 % | 0.0048676 % | ss_1p08V_m40C cload=1p vref=0.35 | step | met, extracted core |
| Ringing about the output ramp, outer loop open | at most 1 % | 0.094659 % | ff_1p32V_85C cload=1p vref=0.25 | step | met, extracted core |
| Drift of a full-range code from -40 to 85 C | at most 0.25 mV | 0.13826 mV | ss_1p08V_m40C vref=0.35 | held | met, extracted core |
| Offset at 85 C of a code searched at -40 C, every mismatch sample | at least -1, at most 1 mV | -0.68193 mV | ss_1p08V_m40C vref=0.25 sample 4 | held_mismatch, 10 samples a corner | met, extracted core |
| Offset at -40 C of a code searched at 85 C, every mismatch sample | at least -1, at most 1 mV | 0.71379 mV | ff_1p32V_85C vref=0.35 sample 8 | held_mismatch, 10 samples a corner | met, extracted core |
| ibias_dac over gm1 at -40 C against 27 C | at least -5, at most 5 % | -0.74031 % | ff_1p32V_85C | bias_tc | met, schematic |
| ibias_dac over gm1 at 85 C against 27 C | at least -5, at most 5 % | 1.0227 % | ff_1p32V_85C | bias_tc | met, schematic |
| Decision right for +0.2 mV | at least 1 | 1 | every corner and level | comparator | met, schematic |
| Decision right for -0.2 mV | at least 1 | 1 | every corner and level | comparator | met, schematic |
| Comparator supply current, strobe low | at most 100 nA | 15.901 nA | ff_1p32V_85C | comparator | met, schematic |
| Gap from s_fb opening to s_ref closing | at least 1, at most 10 ns | 2.7421 ns | ff_1p32V_85C | nonoverlap | met, schematic |
| Gap from s_ref opening to s_fb closing | at least 1, at most 10 ns | 2.8236 ns | ff_1p32V_85C | nonoverlap | met, schematic |

The rows from the sign of the gain onward are the project's own, beside the locked ones. The
logic bench runs around a behavioural stand-in of the buffer (the untrimmed offset plus the
code times the step), because the real-number model is not built yet.

signoff/core.toml (kind analog) passes whole on the drawn core: zero DRC errors in the kit's
deck, an LVS match of 111 devices and 14 ports, 789 fF of extracted wiring, the phase-margin row
above and both planted faults caught by LVS. The core measures 129.6 um by 124.1 um
(16,083 um2). scripts/check_rules.py, the project's own measure of two of the kit's rules, reads
13.0 um as the worst distance from N+ to a substrate tie (LU.b, 20 um) and no wide-metal spacing
violation.

signoff/crossings.toml holds the short benches at the corners that the specification's ranges
allow outside the three of sign-off: ss devices at -40 C with bcs passives, ff devices at 85 C
and 1.08 V, and ss devices at 85 C and 1.08 V with wcs passives. Every row there is met. The
least figures are a phase margin of 58.452 deg and a gain margin of 12.418 dB (ss_1p08V_m40C_bcs,
50 pF, vref 0.35 V), a UGB of 5.5141 MHz and a DC gain of 79.713 dB.

Rows that are not met, parts that are not built yet and test cases that miss stand in
signoff/pending. The whole of .ci/run on a clean clone with an empty HOME took 44 min 33 s of
wall time on 8 cores (2078 s of it in the spec check of signoff/buffer.toml, most of that in the
66 top runs of about 190 s of CPU each), which misses the 30-minute aim. Its last lines read
SIGNOFF OPEN for signoff/buffer.toml and SIGNOFF PASS for signoff/core.toml and
signoff/crossings.toml.

![drawn core](doc/plots/core_layout.png)

## Commands

The calibrated buffer at typical, both levels, printing its figures:

    make typical

The tests (what CI runs): the unit tests of the project's own measurements, generator and
logic, then `signoff run` on each configuration in signoff/:

    make test

`make powerup` and `make cputime` run the longer sweeps outside CI and write their results to
doc/runs/. `make layout` draws the core into build/gds/core.gds, and scripts/plot_layout.py
draws doc/plots/core_layout.png from it. scripts/plot_datasheet.py redraws the plots in doc/plots from fresh
runs at tt_1p20V_27C and needs matplotlib from PyPI.

![calibration at typical](doc/plots/calibration.png)

![loop gain at typical](doc/plots/loop_gain.png)

## Tools

The project needs ngspice 45 with d_cosim, Icarus Verilog, Yosys, KLayout with its Python
module, Magic and netgen (which signoff runs for LVS and extraction), Python 3, make, patch and
the sign-off command `signoff`, with the IHP SG13G2 kit under $PDK_ROOT. `signoff` judges the
benches against the locked limits in signoff/buffer.limits.toml and signoff/core.limits.toml. Only a run whose last line
reads SIGNOFF PASS is signed off. While anything stands in signoff/pending the last line reads
SIGNOFF OPEN or SIGNOFF FAIL.

## Layout of the repository

| Folder | Content |
|---|---|
| circuits | one block a file, hand-written SPICE (the trim DAC is generated by scripts/gen_trim_dac.py) |
| scripts | the DAC generator, the layout script of the core, the rule script, the plots and the logic build |
| rtl | the calibration logic in SystemVerilog |
| benches | ngspice decks that signoff runs |
| signoff | the configurations (buffer, core, crossings, and the blocks they share in signoff/common), the locked limits and the pending list |
| tests | unit tests, test cases and planted faults |
| doc | design notes, the review table (design_review.rst), design failures, recorded runs and plots |
