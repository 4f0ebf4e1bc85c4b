# Recorded runs

The text files here are written by make targets and committed as they came out, failures
included, except output_stage.txt, top_budget.txt, noise_sources.txt, model_corners.txt and held_pair.txt,
which record hand runs and say how each was made. Where a file simulates the drawn core, the
core is Magic's extraction with the fingers of each device joined (model_fault.txt copies the
amplifier's stages with the drawn transistors' junctions, as the model bench does), and the
other blocks are schematics. ccb_worth.txt, blc_attempts.txt and output_stage.txt simulate every
block as a schematic.

| File | Written by | What it holds |
|---|---|---|
| powerup.txt | make powerup | the whole buffer with its logic from a supply ramp of 0.1 and 100 us, reset released 20 us after vdd is in range, at the three corners |
| cputime.txt | make cputime | the top bench at ss_1p08V_m40C, nominal and two mismatch samples on one core, with their CPU time |
| model_fault.txt | make model_fault | the model bench at tt_1p20V_27C on the clean design and on a copy with tests/faults/bias_mirror_width.patch, every parameter side by side |
| ccb_worth.txt | make ccb_worth | the amplifier core with and without the bias-line capacitor, and with it co-sized with cc1, at the designed worst phase margin, with the line's pole over the crossover and stage 2's currents over temperature, on the schematics of every block at the three corners |
| blc_attempts.txt | make blc_attempts | the cascode current buffer and the co-sized cc2 tried against ccb_worth's aim, fixed sizes, on the schematics of every block at the three corners |
| top_spread.txt | make top_spread | the top bench on 30 mismatch samples at each corner and level, every sample's figures with their mean, sigma and extremes |
| held_spread.txt | make held_spread | held_mismatch on 40 mismatch samples at each corner and level, with the mean, sigma and extremes of both directions |
| top_budget.txt | scripts/run_table.py compare, by hand | every top figure on CI's samples at the three corners with the bench's earlier and present simulator settings, on the same netlist |
| output_stage.txt | hand runs of the AC benches | the output stage and stage-2 balance, one change set at a time, on the schematic |
| noise_sources.txt | hand run of the noise bench | the output noise by device on the schematic |
| model_corners.txt | hand runs of the model bench | the model's UGB against the extracted core at the three corners |
| held_pair.txt | hand runs of held_mismatch | the held offsets on the schematic before and after the bias-line change, on the same draws |
| pd_run.txt | make pd_run | the whole buffer with its logic powered down after done and during the search at typical, woken, and its held error before and after |
