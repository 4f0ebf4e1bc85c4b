Bias generator
==============

Design
------

The bias generator is a constant-gm (beta-multiplier) core built from PMOS devices that copy the finger width, length and current density of the amplifier's input pair. The core's gm is set by the rppd resistor r1, so the gm of the input pair, which is fed from the ibias sink, stays within about 1% over temperature. The core current itself rises with temperature.

The trim DAC needs a reference that tracks gm1 times a fixed voltage. A copy of the core current feeds a diode-connected NMOS (m9) in parallel with a second rppd (r2), so m9 carries the core copy less vgs/r2. A mirror of m9 at 10/12 is subtracted from another core copy at the mix node. The mix current is therefore 2/12 of the core copy (PTAT) plus 10/12 of vgs/r2 (CTAT), and both parts scale with the rppd sheet resistance in the same way as gm1. The ratio of r2 to the subtracted fraction sets the balance between the two parts. The subtracted current is larger than the mix current itself, so an error in the m10 to m9 ratio shows up magnified in ibias_dac. At 10/12 the gain of that error is about 0.8, where 11/12 gave 1.7 and left a drift of 0.40 mV in a full-range code at ss_1p08V_m40C.

The core and every copy use cascodes biased from replica stacks, so m4 sees the drain voltage of m3 and m2 that of m1. Without them the ibias output moved by 10% over the supply range. The two outputs are cascoded NMOS sinks.

The start-up branch is a weak inverter (xms1, xms2) on the core's NMOS gate. It drives xms3, which pulls current from vp into vn while the core sits at zero. Once vn rises, the inverter output falls and xms3 turns off. The long pull-up is the only part left conducting, at 0.1 to 0.45 uA across the corners.

::

       vdd ──┬─────────┬──────────────┬──────────────┬──────────┐
             r1        │              │              │          │
             │         m1 (diode)     copies of m1 with pmos cascodes
            m2 ── vp ──┘              │              │
             │ cascode                ctat           mix
             vn ── m3 (diode)         ├─ m9 (diode)  ├─ m10 (10/12 of m9)
             │                        └─ r2          └─ m11 (diode)
             ├─ m4 (cascoded) ── vp                      │
             ├─ ibias sink, 20x m3                       ibias_dac sink, 7/5 m11
             └─ start-up: inverter on vn drives xms3 from vp to vn

Ports
-----

========== ========= =========================================================
Port       Direction Function
========== ========= =========================================================
vdd, vss   supply    1.08 to 1.32 V
ibias      sink      50 uA at typical from the amplifier's PMOS bias diode
ibias_dac  sink      2 uA at typical from the trim DAC's PMOS reference diode
pd         in        power-down, active high
pd_n       in        its complement, from the buffer's inverter
========== ========= =========================================================

Results
-------

The figures below come from the schematic, in the CI run of signoff/buffer.toml. The testbench bias_tc loads ibias with every device of the amplifier's bias line (the diode w=40u l=2u ng=10, the tail, mp2 and ccb) and ibias_dac with the DAC's reference diode (w=20u l=10u), feeds a replica input pair (w=80u l=1u ng=8) from the tail, half the tail a side, and takes gm1 from the AC drain current of one side. The tracking figures give the change of ibias_dac/gm1 from its 27 C value in percent, with the corner's models and supply.

================== ============ ============= ============
Figure             tt_1p20V_27C ss_1p08V_m40C ff_1p32V_85C
================== ============ ============= ============
ibias_ua           50.62        34.41         69.12
ibias_dac_ua       2.020        1.972         2.074
gm1_us             176.9        159.4         195.6
generator_ua       15.7         10.2          21.9
startup_branch_ua  0.26         0.10          0.45
dac_over_gm1_mv    11.42        12.46         10.49
dac_track_m40_pct  -0.50        -0.73         -0.82
dac_track_85_pct   +0.35        -0.16         +1.09
================== ============ ============= ============

The operating-point runs at other supplies that were made with the earlier 11/12 mix have not been repeated for the present one. The value of the ratio moves by about 9% between process corners, which the trim absorbs at calibration.

The testbench startup loads ibias with the same bias-line devices, ramps vdd from zero through 1 ohm in ramp_us, with every node starting at zero (uic), and gives the time from the end of the ramp until both output currents stay within 1% of their values 60 us later. A run that ends with either current near zero reads 1000 us.

============= =============== ==============
Corner        ramp_us = 0.1   ramp_us = 100
============= =============== ==============
tt_1p20V_27C  0.71 us         0 us
ss_1p08V_m40C 1.96 us         0 us
ff_1p32V_85C  0.52 us         0 us
============= =============== ==============

With xms3 scaled to nothing, the core stays at 0.0004 uA at ss_1p08V_m40C for both ramps, so the start-up branch is what starts the core there. At ff_1p32V_85C leakage alone starts it.

Power-down
----------

With pd high the core's gate lines and the cascode lines are forced to their off rails, the
start-up pull-up is opened in series and the start node is pulled to vss, and the cascode
midpoints are tied (the node list is in doc/power_down.rst). At the wake a one-shot of rppd and
cap_cmim, timed from pd's fall, pulls start up through a long PMOS and lets go once ms2 takes start
down. PMOS switches are 1 um long and NMOS switches minimum length, since at ff_1p32V_85C the
kit's PMOS leaks less when longer and its NMOS more.

Notes
-----

The kit's PMOS model carries far less current per micron when a finger is wider than about 15 um (a 30 um single finger gave a twelfth of the current of three 10 um fingers). Every matched PMOS here uses 10 um fingers.

NMOS mirrors keep one finger width per mirror, because the current per micron also changes with finger width.
