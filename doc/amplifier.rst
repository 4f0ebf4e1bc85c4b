Amplifier and trim DAC
======================

Amplifier
---------

The amplifier has three stages. A PMOS pair (80 um by 1 um a side, eight fingers) with a 15 uA
tail drives an NMOS mirror, whose output v1 drives the NMOS common source of stage 2 and the
feed-forward NMOS mnf at the output. Stage 2 (mn2, about 60 uA) has the PMOS current source mp2
as its load and drives stage 3, an NMOS (about 30 uA at typical) into a PMOS diode that
mirrors 7.1 times into the output PMOS mp3. The tail and mp2 take their gate from the bias line, the diode-connected PMOS
mbias, which the bias generator's ibias sink feeds with 50 uA. The node of that line is the
port ibias.

.. list-table:: Signs from node to node
   :header-rows: 1

   * - Path
     - Sign
     - Element
   * - inp to v1
     - negative
     - stage 1, inn to v1 is positive
   * - v1 to v2
     - negative
     - stage 2, cc2 with r2 from v2 to v1
   * - v2 to out
     - positive
     - stage 3
   * - v1 to out
     - negative
     - mnf, and cc1 with rc from out to v1
   * - out to v2
     - negative
     - ccb from out to the bias line, through mp2

The compensation is reverse nested Miller with a nulling resistor (cc1 in series with rc from
out to v1, and cc2 in series with r2 from v2 to v1) plus bias-line compensation. The bias-line
capacitor ccb runs from out to the diode-connected bias line, so a rise of out lifts the gate of
mp2, which then sources less current into v2, and mp2 acts as an inverting current buffer. The
tail sees the same ripple as a common-mode step, which the mirror rejects. The trim DAC has its
own reference, so the bias line does not modulate the trim current.

.. list-table:: Compensation
   :header-rows: 1

   * - Element
     - Device
     - Value
   * - cc1
     - cap_cmim 46 um by 46 um
     - about 3.2 pF
   * - rc
     - rppd 1 um by 2 um
     - about 0.5 kohm
   * - cc2
     - cap_cmim 30 um by 30 um
     - about 1.4 pF
   * - r2
     - rppd 1 um by 14 um
     - about 3.5 kohm
   * - ccb
     - cap_cmim 14 um by 14 um
     - about 0.3 pF

The nulling resistor is kept small and the stage-3 driver fast because two loops inside the
amplifier ring at light loads otherwise. Through cc1 and rc, mnf sees out through rc into the
large capacitance of v1, and the bias-line loop runs through the d3 mirror. A third path runs
from out through cc1 to v1, through cc2 to v2 and through stage 3 back to out in phase, and r2
limits it above the zero it makes with cc2 (see the design failures). cc1, cc2 and ccb have
their top plates on v1 and on the bias line, and their bottom plates, with the larger
capacitance to the substrate, on the lower-impedance side.

Bias line
---------

The current buffer works only while its line is a low-impedance node. The line's pole is the
diode's conductance over everything on the line (the gates of mbias, the tail and mp2, their
wiring and ccb), and it must lie at least three times above the unity-gain frequency, or ccb
acts as plain capacitance on a slow node. The diode therefore carries 50 uA and mp2 is 1.2 times
it (60 uA), where it carried 10 uA with mp2 at six times, which put the pole at the unity-gain
frequency itself (6.5 MHz at ss_1p08V_m40C). The line's speed comes from the diode's current
and the lower ratio alone. mbias, the tail and mp2 keep one length (2 um) and one generator leg,
because a ratio of two lengths drifts with temperature into the held code and a shorter mp2
costs stage 2's gain. The extra 40 uA is the price.

The bias_line bench drives a unit AC current into the line of the follower in hold and
superposes a second run with the current into out, so that out stays still. The loop through
ccb is then open and the impedance left is the line as the current buffer sees it. Its 3 dB
point over the loop's crossover (the tian probe of loop_gain, at the same load) is the row
bias_line_pole, at least 3 at every corner, both levels, 1 and 50 pF, and at the crossings.

Two other ways to a fast line were weighed. A cascode current buffer (ccb on the source of an
NMOS cascode under the diode, so that ccb leaves the gate line) needs a gate line from the
generator and a new port, and on the schematic (make blc_attempts, doc/runs/blc_attempts.txt)
none of its sizes reached the design's phase margin with 10 dB of gain margin. Putting the tail
on a line of its own would take a second generator leg, and its 24 um2 of gate is a small part of
the line.

ccb and cc1 are sized together at equal worst phase margin on the schematic (make ccb_worth,
doc/runs/ccb_worth.txt). ccb is held to 14 um by the line's pole, since at 20 um the pole falls
to 3.2 times the crossover and at 28 um to 2.7. At 14 um ccb buys 0.7 dB of gain margin and
costs 1.3% of the least UGB and 6.5% of compensation capacitance against cc1 alone at 46 um, and
PSRR at 100 kHz moves by 0.02 dB. The bias-line compensation paper (Table III) gains 42% of
bandwidth and 40% of capacitance. Here the output pole at 50 pF sets the margin, and a fast
current buffer across stage 3 separates the v2 pole from it but cannot move it, so the gain of
the paper is out of reach with this output stage (three attempts, in the design failures).

The stage-1 mirror, mn2 and mnf are 1.5 um long, so the ratio of mnf's current to mn2's stays
between 3.2 and 3.8 over the corners, where it ran from 3.1 to 6.4 with mnf at 1 um and mn2 at
2 um. The output current is that ratio times mp2's current, which is 1.2 times the bias
line's, so it follows the bias current alone.
At 2 um the gate of mnf loaded v1 and cost gain margin, and at 1 um the DC gain fell to 75.5 dB
at ff, 85 C, 1.08 V (doc/runs/output_stage.txt). mnf (320 um) carries about 210 uA at typical,
and the supply current after calibration is 243 to 559 uA over the corners (nominal runs of make
top_spread, extracted core). mn2 is 6.63 times the mirror, not 8 times, because the mirror also carries half
of the trim DAC's current. At 8 times mn2 asked about 12 uA more than mp2 gives, and that
imbalance reached the input through gm1, which falls with temperature, so the offset at the
reset code drifted by 0.24 mV from -40 to 85 C. Balanced, it reads -0.53 mV at typical and
moves by less than 20 uV over that range at each corner.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - vdd, vss
     - supply
   * - inp, inn
     - non-inverting and inverting inputs (inp takes vref, inn the feedback)
   * - out
     - output
   * - ibias
     - bias line, fed by a 50 uA sink
   * - d1, v1
     - mirror input and output, where the trim DAC's trim_a and trim_b connect

Trim DAC
--------

Sixty-three PMOS unit sources of 0.5 um by 10 um, each a separate instance so that each draws
its own mismatch, form binary groups of 1 to 32 units. One PMOS pair for each group steers it
to trim_a (d1) or trim_b (v1). Code c puts c units on trim_a and 63 minus c on trim_b, so a
code step moves the differential current by two units. The reference is 46 unit-sized devices
fed with ibias_dac (2 uA at typical), so a unit carries about 0.044 uA and a step is about
0.5 mV at the input. A 64th unit, the half-step cell, feeds trim_b while half is high and a
diode-connected dump node afterwards. The netlist is written by scripts/gen_trim_dac.py.

The step measured by the held bench (the follower's output at codes 0 and 63, on the extracted
core in the sign-off run of signoff/buffer.toml) is 0.50 mV at tt_1p20V_27C, 0.54 mV at
ss_1p08V_m40C and 0.46 mV at ff_1p32V_85C.

Noise
-----

In hold the buffer is a continuous-time follower, and its output noise below the loop bandwidth
is that of the input pair and the stage-1 mirror, referred to the input with a gain of one. The
shares below come from the schematic of every block (bench noise run with ``--schematic`` at
tt_1p20V_27C, 50 pF, vref 0.3 V, recorded with ngspice's per-device summary in
doc/runs/noise_sources.txt). The output density there is 181.6 nV/rtHz at 1 kHz and
32.38 nV/rtHz at 100 kHz, the same to four digits as on the extracted core (the nominal runs
drawn in the datasheet's noise plot).

.. list-table:: Share of the output noise power, schematic, tt_1p20V_27C, 50 pF, vref 0.3 V
   :header-rows: 1

   * - Device
     - 1 kHz
     - 100 kHz
   * - minn, minp (input pair)
     - 40.4%
     - 34.5%
   * - mv1, md1 (stage-1 mirror)
     - 58.2%
     - 29.3%
   * - rsrc (20 kohm source of vref, outside the buffer)
     - 1.0%
     - 31.2%
   * - trim DAC, every unit and switch
     - 0.3%
     - 2.5%
   * - s_fb switch
     - 0.07%
     - 2.3%
   * - mtail
     - 0.02%
     - 0.01%
   * - rc, r2 and the bias generator's resistors (rppd)
     - under 0.001%
     - 0.03%

At 1 kHz 97.5% of the output noise power is flicker noise of the pair and the mirror, 39.7% from
the pair and 57.8% from the mirror. The mirror gives the larger part since its length went from
2 um to 1.5 um. Against the same run at commit c2b6047 (mirror at 2 um), its flicker power at
1 kHz is 1.52 times higher. That is more than the factor of 1.33 of the smaller gate area (12 um
by 1.5 um against 12 um by 2 um), because the shorter mirror also has 9% more gm at the same
current. The tail hardly counts, because the pair rejects its noise as a common-mode signal. At
100 kHz the flicker part of the pair and the mirror has fallen to 31% of the power, and the
thermal noise of the source resistance is the largest single term.

The input-referred flicker noise of each of these devices scales as 1/(W L). Halving the flicker
power therefore takes twice the W L of both the pair and the mirror, since the mirror alone
removes about 30% of it and the pair alone about 20%. Scaling W and L each by 1.41 keeps W/L,
and with it the inversion level and gm at the same current (gm/Id is about 24 /V in the pair and
17.6 /V in the mirror in the operating point of the same run). The gate area rises from 160 to
320 um² for the pair and from 36 to 72 um² for the mirror. In the drawn core (build/gds/core.gds)
the pair with its NWell and ntap ring takes 30.6 um by 15.5 um (474 um²) and the mirror with its
ptap ring about 16.6 um by 10.5 um (174 um²), so doubling both costs at most about 650 um², 4% of
the core. The 1 kHz density would fall from 182 to about 130 nV/rtHz and the 100 kHz density
from 32.4 to about 29.8 nV/rtHz. The pair's gate capacitance on inp and inn doubles, and the
calibration switches and the charge that they dump on inn are sized against it. The mirror's
larger gates lower the pole at d1 and load v1. Both effects must be rechecked against the phase
margin and the trimmed offset before such a change.
