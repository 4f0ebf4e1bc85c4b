# Recorded runs

The text files here are written by make targets and committed as they came out, failures
included. In both runs the core is the drawn layout extracted by Magic, and the other blocks
are schematics.

| File | Written by | What it holds |
|---|---|---|
| powerup.txt | make powerup | the whole buffer with its logic from a supply ramp of 0.1 and 100 us, reset released 20 us after vdd is in range, at the three corners |
| cputime.txt | make cputime | the top bench at ss_1p08V_m40C, nominal and two mismatch samples on one core, with their CPU time |
