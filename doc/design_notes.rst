=====================
sigzbp design notes
=====================

Each note records a failure met while the circuit was designed, with its
cause and its fix. Figures name the run that made them. Notes 1 to 11 come
from the first circuit, notes 12 to 21 from closing the corners and drawing
the OTA, notes 22 to 25 from the real-number model, notes 26 to 30 from
drawing the switched-capacitor network, notes 31 to 33 from cutting the
cost of the simulations, notes 34 to 38 from drawing the reference and
the clock generator, the OTA's gain at the hot low supply and the carrier
modes, notes 39 to 41 from the 100 kHz mode, note 42 from HD3 on
the steady state, and notes 43 to 51 from drawing the macro and
signing it off.

1. Damping lost with the usual phase assignment
===============================================

The first timing put integrator 2 in phase 2 and integrator 1 in phase 1. The
delayed k6 branch must then hold an output sample for a whole period, but a
two-phase branch can only sample in phase 2, when the output has already moved
to Vout[n]. Its charge cancels the k6 part of the delay-free branch and the
damping vanishes (b0 = 1).

Both integrators now take charge in phase 1 and every branch samples in phase
2. The charge model of the netlist (``python/sigzbp/switched.py``) gives
b1 = -1.5425 and b0 = 0.9066 for the ideal ratios, which
``tests/test_design.py`` checks.

2. Passband gain 1 dB high for a continuous tone
================================================

The input reaches both integrators through unswitched capacitors, so V1
follows the input between samples and the k5 branch samples it half a period
after the output is read. With the textbook k2 = 0.6161 and k3 = 0.1859 the
charge model gives 13.01 dB for a continuous 50 kHz tone and 12.04 dB for a
held one.

The design script now designs the gain on the continuous response and scales
k2 and k3 together to 0.5515 and 0.1664. ``make caps`` prints 12.00 dB, and the
tone bench read 11.96 dB at tt on the schematic.

3. OTA common-mode set point 128 mV off
=======================================

The first CMFB took its nominal control voltage from the ib diode. Mirror
drain-voltage errors left the output common mode 128 mV from vcm. A
quarter-scale replica of one output branch, with its input at vcm and its
sink diode-connected through its cascode, now gives the control voltage. The
stability bench reads the output common mode within 0.9 mV of vcm at every
corner.

4. Reference current moving with the supply
===========================================

Without cascodes on the beta multiplier's nfets, drain-induced threshold shift
in the K = 4 device moved the current by about 15% per volt of supply. Cascoding
both nfets brought it to about 0.9% per volt. Standard pfets needed over 1.2 V
of source-gate voltage at ss_cold, so every pfet in a current path is low
threshold.

5. Noise bench read 10 mV of OTA noise
======================================

ngspice reports ``onoise_total`` as an rms voltage, and the deck had taken its
square root again. The bench inductors that close the DC paths also resonate
with the integrator capacitors near 50 Hz. The deck now takes the value as it
is and integrates from 10 kHz, which leaves the OTA's flicker noise below
10 kHz out of the estimate.

6. Channel bench gave half the carrier
======================================

The reference electrode first held the body through 500 Ohm from each sensing
site, which loaded the 1 kOhm tissue to 500 Ohm and gave 50 mVpp. It now holds
the body through 50 kOhm, and the carrier is 99 mVpp.

7. Whole-channel transient over its CPU budget
==============================================

With the default solver and reltol = 1e-4 a ring-down of 106 periods took 374 s
at one thread, 3.5 s a period against the 1.0 s budgeted. KLU and reltol = 1e-3
bring a 20-period run from 56 s to 23 s, including about 6 s of model loading.
The tone bench then took 260 s for 205 periods, about 1.25 s a period, while
two other runs shared the machine. After the OTA grew for slewing (note 10) a
tone run at tt alone took 346 s of CPU, 1.66 s a period, and a whole sign-off
run took 124 core-minutes. The budget is missed and stands in the open items.

8. Noise over its limit at ff_hot
=================================

The first estimate at ff_hot is 81.9 uVrms against 80 (signoff sim, noise
bench). kT/C gives 58.0 uVrms and the OTAs 57.7 uVrms, almost all of it OTA1
reaching the output through the k5 branch. Integrators of 8.2 pF brought it
to 76.6 uVrms, and a further capacitor scale (note 12) to 68.8 uVrms, so the
row is met.

9. Branches losing charge at ss_cold
====================================

The first transmission gates paired an lvt nfet with a standard pfet. At
ss_cold and vcm (0.81 V) body effect starves the nfet and the pfet barely
turns on, so a gate measured 31 to 40 kOhm, and the 4.85 pF branches did not
settle in a phase. The ring-down read 42.6 kHz with Q = 12.1 and the tone
3.9 dB (sign-off run, ss_cold). Both devices of every gate are now low
threshold (nfet 2/0.15, pfet 4/0.35 on the large branches), which measures
5.3 kOhm at the same point, and the ring-down at ss_cold reads 49.99 kHz with
Q = 6.44 (signoff sim, ringdown bench).

10. OTA slewing at ss_cold
==========================

With the gates mended, the tone at ss_cold still read HD3 = -46 dBc and a gain
0.3 dB high (signoff sim, tone bench). At the start of phase 1 the k5 branch
puts a 110 mV differential step on OTA2's summing node, and each output branch
of the first OTA carried only 2 to 3 uA at ss_cold, where the reference gives
7.4 uA. OTA2 slewed for about 0.8 us and its input was still 1.8 mV off at
the end of the phase.

The OTA now sets its PMOS source current from one tail unit, so the sources
carry 1.22 times the tail at every corner, and each output branch carries
21.5, 15.1 and 31.5 uA at tt, ss_cold and ff_hot. The sources are long
low-threshold devices, because a standard pfet needs about 1.12 V of
threshold at ss_cold. The cascodes are wider and 2 um long to hold the gain
at the higher current. The tone at ss_cold then read HD3 = -74.1 dBc and
12.08 dB (signoff sim, tone bench). The OTA draws 98.8 uA at tt against the
80 uA first budgeted, and its input-referred noise density grew by 15 to 35%,
so the filter's noise estimate at ff_hot did not fall with the larger
capacitors.

11. Supply leak not proportional to the ripple
==============================================

``make ripple`` runs the supply bench at tt on two mismatch samples with 10
and 20 mV of supply tone. Sample 1 reads 62.70 and 62.63 dB, sample 2 reads
68.72 and 67.10 dB, so its leak grows from 14.6 to 35.2 uV, 2.4 times for
twice the ripple. The cause was the vcm divider, which handed half of the
supply tone to every vcm plate (note 14). The runs after that change are
recorded in note 14.

12. Noise margin of 4% at ff_hot
================================

The estimate at ff_hot was 76.6 uVrms against 80 (clean-clone sign-off run of
1b16e78, schematic), kT/C 51.1 and the OTAs 57.1 uVrms. The OTA term is what
each sample holds of the OTA's output noise over its whole bandwidth. A
device breakdown of OTA1 in the configuration that k5 samples gave the input
pair 52% of the noise power, the sinks 26%, the PMOS sources 17% and the
cascodes 5%, nearly all of it thermal. The pair already runs at a gm/Id near
20, so the excess factor of the loads could only be cut by more headroom,
which the 1.62 V corner does not have.

The sampled OTA noise falls with its load capacitance just as kT/C does, so
every capacitor was scaled by 1.3 (C1 = C2 = 10.7 pF, 104 units), at no cost
in current. The noise bench at ff_hot then read 67.3 uVrms, kT/C 44.8 and the
OTAs 50.2 uVrms (signoff sim, noise bench, schematic). The wider sinks of
note 15 raised it to 68.8 uVrms, kT/C 44.8 and the OTAs 52.2 uVrms.

13. Scaled branches not settling at ss_cold
===========================================

After the capacitor scale the ring-down at ss_cold read 49.42 kHz and Q = 6.80
(signoff sim, ringdown bench), against 49.82 kHz and 6.54 before. The large
branches settle through two transmission gates in series, and their time
constant grew with the capacitors. Doubling the large gates (nfet 4/0.15,
pfet 8/0.35) brought the ring-down at ss_cold to 49.85 kHz and Q = 6.50 (same
bench). The gates are switched bottom plate first, so the larger injected
charge is signal-independent.

14. Supply leak through vcm
===========================

vcm came from a vdd/2 divider, which put half of a supply tone on every vcm
plate and on each CMFB, and the halves' mismatch made it differential. vcm is
now the reference's own 10 uA, from a cascoded output like ib1 and ib2, into a
low-threshold diode and a res_high_po string of 1.2 times the reference
resistor. The diode tracks the input pair's threshold, and the string adds a
part that rises with temperature, so vcm is 0.784 V at ss_cold, 0.812 V at tt
and 0.870 V at ff_hot. The ripple on vcm from a 20 mV, 50 kHz supply tone fell
from 10 mV to about 0.05 mV (reference alone, ngspice AC and transient).
While pd is high a small nfet holds vcm at vss, so the reset switches hold
every plate at vss, and the divider's 10 uA in power-down is gone (current
bench at tt, 5.97 nA).

The table below gives the rejection at ss_cold on two mismatch samples of the
supply bench, with only the reference changed (signoff sim, supply bench,
schematic OTA).

.. list-table::
   :header-rows: 1

   * - vcm source
     - Sample 1
     - Sample 2
   * - vdd/2 divider
     - 50.97 dB
     - 54.71 dB
   * - reference current into diode and string
     - 72.50 dB
     - 70.98 dB

15. OTA gain at swing lost at ff_hot
====================================

With vcm at 0.87 V at ff_hot the low output swing reaches 0.67 V. The sinks
needed 0.51 V there (vdsat 0.40 V, because the reference current is 1.43 times
that at tt), so the NMOS cascode left saturation and the OTA gain at +-0.2 V
of output fell to 64.7 dB against the 66 dB floor (signoff sim, ota_gain
bench, schematic). The sinks and the replica sink were widened from 2.6 to
4 um at 6 um long, which gives 68.2 dB at ff_hot, 72.9 dB at tt and 71.2 dB at
ss_cold (same bench). Their higher gm raised the noise estimate at ff_hot
from 67.3 to 68.8 uVrms.

At the crossing of ff, 85 C and 1.62 V the same bench reads 41 dB, because
there the PMOS sources and cascodes run out of headroom at the high swing.
This stands in the open items (note 18).

16. Step bench stopped at its first time step
=============================================

The OTA step bench, a transient on the loop benches' configurations, stopped
at 2 ps with a time step too small at the bench inductors. KLU cannot take the
first steps with the 1e6 H DC closures, and shorter inductors did not help.
The deck uses the default sparse solver, as the noise bench does.

17. Tone fit misled by the ring off the typical corner
======================================================

The fits took the filter's start-up ring at the ideal 49.87 kHz and 40.8 us,
searched on a coarse grid. On a tone record at ss_cold the fit residual was
1.68 mV, and the fitted HD3 (-74.49 dBc) was 1 dB from the FFT (-73.50 dBc);
with the ring held at the ideal values it read -67.14 dBc. The ring's
frequency and Q are now fitted by a separable least-squares search, which
reads the same record at -73.28 dBc with a residual of 0.083 mV and a ring of
49.43 kHz and Q = 6.81 (the record was made before the gates of note 13).

18. Crossings of the ranges
===========================

Each block's shortest bench was run once at the crossings that the ranges
allow (``make crossings``, extracted OTA, other blocks schematic). The table
below gives the worst figure of each bench at each crossing. vcm is the
startup bench's reading after the ramp.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Reference (uA)
     - vcm (V)
     - Smallest gap (ns)
     - smp lead (ns)
     - pm_deg
     - cm_pm_deg
     - fo (kHz)
     - Q
   * - ss, -20 C, 1.62 V, low R and C
     - 11.40
     - 0.842
     - 8.16
     - 13.0
     - 80.6
     - 87.9
     - 50.02
     - 6.42
   * - ff, 85 C, 1.62 V, low R and C
     - 14.52
     - 0.868
     - 6.31
     - 10.3
     - 78.0
     - 91.7
     - 49.91
     - 6.34
   * - ff, 85 C, 1.62 V, high R and C
     - 9.61
     - 0.791
     - 7.70
     - 12.6
     - 79.4
     - 90.1
     - 50.00
     - 6.42
   * - ss, -20 C, 1.98 V, high R and C
     - 7.46
     - 0.785
     - 6.35
     - 10.3
     - 81.8
     - 89.8
     - 49.98
     - 6.44

Every row that these benches serve holds at every crossing. The OTA's own
gain row does not. At ff, 85 C and 1.62 V with low R and C its gain at
+-0.2 V of output is 41.1 dB, and 54.0 dB at 1.75 V, against 66 dB
(ota_gain bench of the review of the changes, extracted OTA). The PMOS cascode
has 0.08 V across it at the high swing, because the PMOS sources hold 0.47 V
at the reference current of that corner. The tone bench there still reads
11.69 dB and HD3 = -63.5 dBc (same review). The case is listed in the open
items, because its fix costs noise or headroom at ss_cold.

19. Step response and start state
=================================

``make step`` pushes 0.2 pC into each summing node of the four loop-bench
configurations for 20 ns and reads the output's overshoot. At ss_cold and
ff_hot every configuration settles to a 39.3 mV differential step with an
overshoot under 0.0001%, which agrees with phase margins of 77.9 to 89.5 deg
(stability bench, same corners), where a two-pole loop is overdamped.

``make reset`` runs the supply bench at tt on two mismatch samples with a V1
start state of -0.4, 0 and +0.4 V, given by a bench charge 2 us after pd falls.
The table below gives the rejection of each run.

.. list-table::
   :header-rows: 1

   * - Start state
     - Sample 1
     - Sample 2
   * - -0.4 V
     - 64.89 dB
     - 67.40 dB
   * - reset
     - 64.55 dB
     - 67.32 dB
   * - +0.4 V
     - 63.98 dB
     - 66.42 dB

The -0.4 V start agrees with the reset within 0.34 dB, but the +0.4 V start
reads 0.57 and 0.90 dB lower, against the 0.5 dB that the plan's review asks.
The ring of that start is still a few millivolts at the end of the record and
the supply tone modulates it slightly differently in the two runs, so a part
of it stays in their difference. The error lowers the figure only, and every
run meets the 55 dB stretch row. It stands in the open items.

20. Mismatch record
===================

``make mismatch`` ran 16 fixed-seed samples of the supply bench at ss_cold and
8 of the ringdown and tone benches at tt, on the extracted OTA. Every sample
meets every row. The table below gives the lowest, the mean, the spread (one
standard deviation) and the highest of each figure.

.. list-table::
   :header-rows: 1

   * - Figure
     - Samples
     - Lowest
     - Mean
     - Spread
     - Highest
   * - rejection at ss_cold (dB)
     - 16
     - 63.25
     - 67.10
     - 2.97
     - 74.70
   * - fo at tt (kHz)
     - 8
     - 49.98
     - 50.05
     - 0.040
     - 50.11
   * - Q at tt
     - 8
     - 6.411
     - 6.423
     - 0.006
     - 6.430
   * - passband gain at tt (dB)
     - 8
     - 11.97
     - 11.98
     - 0.009
     - 12.00
   * - HD3 at tt (dBc)
     - 8
     - -82.26
     - -80.51
     - 0.81
     - -79.67

Note that the tone and ringdown figures vary little because the capacitor
units of one branch share a single mismatch draw in the capacitor file (units
are written with m), so the record covers the transistors' mismatch and the
ratio of each branch as a whole, not the spread between units.

21. Supply leak against ripple after the vcm change
===================================================

``make ripple`` repeated the supply bench at tt on two mismatch samples with
10 and 20 mV of supply tone, on the circuit with the new vcm source and the
extracted OTA. Sample 1 reads 64.77 and 64.55 dB (leak 22.9 and 47.0 uV),
sample 2 reads 66.30 and 67.32 dB (leak 19.3 and 34.2 uV). The leak is now
nearly proportional to the ripple in sample 1, but sample 2 still differs by
1.0 dB against the 0.2 dB that the plan's review asks (1.6 dB with the vdd/2
divider). At 10 mV of ripple the leak is about 20 uV, near the level where the
start-up residue of the two runs sets the fit's accuracy (design note 19). It
stands in the open items.

22. Model passband gain 0.8 dB high
===================================

The first runs of the SystemVerilog model read 12.79 dB at 50 kHz where the
charge model of the netlist reads 12.00 dB, with the same capacitors and an
ideal OTA. Its poles were right (ring-down 49.98 kHz, Q 6.42). The testbench
changed the input in the same time step as the falling phase edge, and the
model's phase-2 update ran after the change, so every phase 2 saw the input of
the phase 1 that follows it. The testbench now moves the input 5 ns after each
edge. The model then equals the charge model of the netlist within 1e-9 V on
a random input, with an ideal OTA and with a 300 V/V OTA and 1.5 pF on each
summing node, which ``tests/test_model.py`` checks.

23. Summing-node capacitance 38 times the design figure
=======================================================

The model bench measures the OTA's input capacitance at 1.54 pF a side at tt
(extracted OTA, 100 kHz, differential drive), against the 40 fF that the
design script assumes. The input pair is 160 um wide and 2 um long, so its
gate capacitance dominates. Because the summing nodes are held near virtual
ground, the capacitance acts only through the OTA's finite gain. The design
script predicts fo 50.017 kHz and Q 6.411 with 1.55 pF, against 50.019 kHz and
6.411 with 40 fF, both at 70 dB, so the drawn ratios were left as they are.
The settling time constant grows with it, which the model carries. The
longest single-pole constant is OTA2's in phase 1, 85 ns at tt and 120 ns at
ss_cold (model bench parameters). A phase of 0.99 us therefore leaves 8.2
time constants at ss_cold, just above the 8 that the plan budgets.

24. FFT read a harmonic on Nyquist twice too large
==================================================

``measure.fft_tones`` scaled every bin by 2/N, but the Nyquist bin has no
mirror, so a harmonic that lands there (the fifth of 50 kHz at 500 kHz) read
twice its amplitude. The sweeps' own spectrum code found it on a record of
known harmonics. The Nyquist bin now takes half the scale, which
``tests/test_measure.py`` checks. No figure changed, because every bench
reads three harmonics or fewer.

25. Model HD3 far below the transistors
=======================================

On the tone bench's record the model read HD3 = -112.0 dBc at tt and ss_cold,
against -80.4 and -73.5 dBc on the transistors (``make sweeps``), although
its gain agreed within 0.03 dB. Its only nonlinearity was the OTA's tanh
limit, fitted to a gain that falls by 1.5 dB at +-0.2 V. The settling was
then given a saturating input pair, with the slew current from the block run
(14.7, 10.4 and 21.7 uA a side at tt, ss_cold and ff_hot). This moved ss_cold
to -96.1 dBc and left tt at -112.0 dBc.

One tone run at each corner with the outputs and V1 saved shows where the
rest is made (a copy of the tone bench that is not part of the project, on
the circuits of commit 155e331, same fit). At tt the outputs just before smp falls read -99.0 dBc, so the
bench's ADC sampling gate makes most of the tone bench's -80.4 dBc. At
ss_cold the outputs read -73.4 dBc and V1 -69.6 dBc, so the distortion is
made in the filter. The model leaves out the transmission gates' resistance,
which is highest at ss_cold, but no run has shown that it is the cause. In a
model run outside the bench with the ss_cold transconductance and slew
current both scaled by 0.7, the model reads Q = 6.49 and HD3 = -73.6 dBc, as
the transistors do, but its gain rises to 12.13 dB against 12.00 dB, so
slower settling alone does not explain the transistors. The model's HD3 and
IM3 records are lower bounds, and the case stands in the open items.

26. First network layout shorted its plates to ground
=====================================================

The first run of the network's layout script gave an LVS short from vss to
every summing node and to v1p. Two shapes did it. The ground plate that joins
the dummies of a column to the ring was drawn as one box from the ring to the
branch, so in a column without dummies it reached the branch's own bottom
plate. And the ring's dummies took their top plates sideways on met4 across
the column's top-plate lane. The joins now run from the ring to the first
dummy only, and every dummy takes its top plate down on a post beside the
column's strap. The same run found mcon spacing, met3 pads below the minimum
area and wide-metal spacing around the islands in the ground plate, all
mended before the first clean DRC.

27. Ratio of the network off at the fast corner
===============================================

The first extracted network read k3 at -0.117% from its drawn ratio at
ff_hot, against the 0.1% budget (``signoff sim signoff/sigzbp_scnet.toml
ratio`` on the layout of commit b0610f4, 0.067% at tt, 0.066% at ss_cold).
The design script's MIM model was area and fringe on a shrunk drawn size,
while the kit's model that the sign-off simulates is ca (w + dw) (l + dw),
with dw = 0.15 um at the typical corner, 0.245 um at the high and 0.055 um at
the low capacitor corner. k3's fractional unit was 7 x 2 um, and its share of
the branch moves with dw, by about 0.05% at each capacitor corner already on
the schematic. The design script now uses the kit's model and draws no
fractional unit shorter than a whole one, so that dw moves every part of a
branch alike. k3 is now 16 units and 7 x 9.1 um, and the odd counts moved to
k46, k5 and k6. The worst error is 0.067%, 0.069% and 0.070% at tt, ss_cold
and ff_hot, and the halves differ by 0.006% at most (sign-off run of
sigzbp_scnet on commit d8dde10).

28. Capacitor mismatch of one unit for a whole branch
=====================================================

The capacitor file gave each branch's units as m=N with mf=N, meant to spread
the mismatch over the units. The kit's model takes that from its parameter
mult and ignores mf, so in a schematic mismatch run every branch drew the
mismatch of a single unit, about sqrt(N) too large (a 104-unit bank read a
sigma of 5.3e-4 over 20 seeds with mf against 6.5e-5 with mult). The file now
gives mult=N. The extracted network holds one device a unit, each with its
own draw, so its mismatch is that of the drawn units. The schematic records
of the supply bench made before this change overstate the capacitors' share
of the mismatch.

29. Summing-node wiring over its budget
=======================================

Magic's extraction puts 122.0 fF on s1p and 95.8 fF on s2p outside their own
branches, against the 80 fF of the plan (``make extracted`` on commit
d8dde10). The halves agreed within 0.3%, and exactly once the ring's
dummies were drawn as mirror images (design review AC1). Almost all of it is capacitance to
ground: 111 fF on s1p and 83 fF on s2p. Each column takes its top plate to
the summing side on a met4 lane over the dummies below it and over the inner
ring, about 1.2 fF a dummy, and the summing node's met2 track runs most of
the array's width. Coupling to other signals is small once the tracks were
ordered so that each summing node lies beside its own branches' nodes (s1p
to t5p fell from 12 fF to 2.9 fF, s1p to s2p is 0.8 fF). The design script
takes the extracted figure, so fo, Q and gain are corrected for it, and the
feedback factor of each integrator moves by about 1%. Not fixed, listed as
``scnet_summing_wiring``.

30. Q above the design script's prediction
==========================================

The first ring-down on the extracted network read fo = 50.022 kHz and
Q = 6.433 at tt against the script's 50.019 kHz and 6.411 (Q 0.34% high).
The script corrected the ratios for an OTA gain of 70 dB, a figure from
before the OTA's sinks were widened, while the model bench's block run reads
74.5 dB at tt. With 74.5 dB the same drawn ratios predict 50.031 kHz and
6.423. The script now corrects for 74.5 dB.


31. Channel transients over their CPU budget
============================================

With the extracted OTAs and network a sign-off run took 2927 s on eight
cores and 221 minutes of CPU (clean-clone CI of commit 79baf63), and a clock
period of the tone bench 2.62 s. On the 2 GHz machine of these runs the same
tone deck at tt (300 us) takes 6.03 s a period alone. The devices' load
takes 78% of the time, so the cost is the number of Newton iterations.

Every bench of every configuration was profiled at tt with ngspice's
counters, each deck that the sign-off composed run again by
``python -m sigzbp.cost``. Before is the decks of commit 79baf63, composed
by ``signoff sim``, after is the decks of the clean-clone CI of commit
eb685bf, as ``make profile`` reruns them. Each side takes one supply
sample. The CPU column was taken with eight to twelve simulations sharing the eight
cores, so it holds only to compare rows. Timepoints and iterations do not depend on the load.

.. list-table::
   :header-rows: 1

   * - Bench at tt
     - Runs
     - Periods
     - CPU (s)
     - Accepted
     - Rejected
     - Iterations
   * - channel, before
     - 1
     - 205
     - 1680
     - 64284
     - 20532
     - 336966
   * - channel, after
     - 1
     - 80
     - 206
     - 9996
     - 149
     - 34850
   * - ringdown, before
     - 1
     - 106
     - 963
     - 32819
     - 10298
     - 171939
   * - ringdown, after
     - 1
     - 60
     - 144
     - 7488
     - 109
     - 26420
   * - supply, before
     - 1
     - 200
     - 1638
     - 63566
     - 21173
     - 337324
   * - supply, after
     - 1
     - 160
     - 321
     - 20031
     - 299
     - 68781
   * - tone, before
     - 1
     - 205
     - 1736
     - 64554
     - 20572
     - 340638
   * - tone, after
     - 1
     - 150
     - 326
     - 18792
     - 289
     - 67178
   * - clkgen, before
     - 1
     - 6
     - 110
     - 62876
     - 329
     - 129788
   * - current, before
     - 1
     - 60
     - 347
     - 14250
     - 3710
     - 66714
   * - current, after
     - 1
     - 60
     - 134
     - 7336
     - 69
     - 22063
   * - model (model_blocks), before
     - 1
     - -
     - 22
     - -
     - -
     - -
   * - model (model_blocks), after
     - 1
     - -
     - 30
     - -
     - -
     - -
   * - model (ringdown), before
     - 1
     - 106
     - 738
     - 32819
     - 10298
     - 171939
   * - model (ringdown), after
     - 1
     - 60
     - 160
     - 7488
     - 109
     - 26420
   * - noise, before
     - 1
     - -
     - 51
     - -
     - -
     - -
   * - noise, after
     - 1
     - -
     - 108
     - -
     - -
     - -
   * - stability, before
     - 1
     - -
     - 44
     - -
     - -
     - -
   * - stability, after
     - 1
     - -
     - 77
     - -
     - -
     - -
   * - startup, before
     - 1
     - -
     - 2
     - 3820
     - 36
     - 8385
   * - startup, after
     - 1
     - -
     - 1
     - 3752
     - 7
     - 8058
   * - ratio, before
     - 1
     - 7
     - 7
     - 5942
     - 426
     - 16814
   * - ratio, after
     - 1
     - 7
     - 15
     - 5942
     - 426
     - 16814
   * - ota_gain, before
     - 1
     - -
     - 3
     - -
     - -
     - -
   * - ota_gain, after
     - 1
     - -
     - 3
     - -
     - -
     - -

The clock generator's bench feeds no row of the channel, so the sign-off
does not run it and it has no after. The AC benches (noise, stability and
the OTA's gain) print no transient counters; their CPU rose with the load
they shared, not with any change of theirs.

The first 60 us of the tone deck at tt were run with ngspice's counters
(``rusage all``) under each set of options below. The counts do not depend
on the machine's load. Every set uses gear, reltol 1e-3 and KLU unless it
says otherwise.

.. list-table::
   :header-rows: 1

   * - Options
     - Step ceiling
     - Iterations
     - Accepted
     - Rejected
   * - reltol 1e-4 (the accuracy reference)
     - 20 ns
     - 91039
     - 18619
     - 6670
   * - none added (first sign-off)
     - 20 ns
     - 44288
     - 8671
     - 2605
   * - none added
     - none (10 ns from tstep)
     - 50177
     - 11496
     - 2625
   * - trtol 15, chgtol 1e-13
     - 20 ns
     - 22065
     - 4854
     - 833
   * - method trap, trtol 15, chgtol 1e-13
     - 20 ns
     - 17205
     - 4140
     - 198
   * - chgtol 1e-12
     - 20 ns
     - 13907
     - 3944
     - 105
   * - trtol 15, chgtol 1e-12 (chosen)
     - 20 ns
     - 12667
     - 3741
     - 49
   * - trtol 30, chgtol 1e-12
     - 20 ns
     - 11933
     - 3641
     - 1
   * - trtol 15, chgtol 1e-11
     - 20 ns
     - 11428
     - 3541
     - 1
   * - trtol 15, chgtol 1e-12
     - 50 ns
     - 9265
     - 2052
     - 49
   * - trtol 15, chgtol 1e-12
     - 100 ns
     - 8488
     - 1562
     - 50
   * - trtol 15, chgtol 1e-12
     - 200 ns
     - 8006
     - 1326
     - 53

The step ceiling of the decks (20 ns) holds OTA2's settling in each phase.
Its time constant is 85 to 120 ns, and gear's second order decays a step of
h = tau by 0.45 against e^-1 = 0.37, so after eight steps the numerical
settling error is about five times the true one. The k6 branch carries it
into Q about five-fold. A ring-down at ss_cold with the first sign-off's
options and a 100 ns ceiling read fo 49.918 kHz and Q 6.453 against 49.820
kHz and 6.494 with 20 ns, and a 50 ns ceiling with the chosen trtol and
chgtol 49.841 kHz and 6.487 (120 us runs). With the ceiling holding the
settling, the truncation error only governs the edges, and trtol 15 with
chgtol 1e-12 cut the iterations 3.5 times. The ring-down screen below was
run to 120 us on the composed decks of the first sign-off with only the
options changed.

.. list-table::
   :header-rows: 1

   * - Options (20 ns ceiling)
     - fo tt (kHz)
     - Q tt
     - fo ss_cold (kHz)
     - Q ss_cold
   * - reltol 1e-4 (reference)
     - 50.0121
     - 6.4226
     - 49.8195
     - 6.4937
   * - first sign-off
     - 50.0116
     - 6.4229
     - 49.8200
     - 6.4935
   * - trtol 15, chgtol 1e-12 (chosen)
     - 50.0109
     - 6.4226
     - 49.8167
     - 6.4940
   * - trtol 15, chgtol 1e-12, bypass
     - 50.0921
     - 6.4329
     - 49.8641
     - 6.5098
   * - trtol 15, chgtol 1e-11
     - 50.0108
     - 6.4227
     - 49.8181
     - 6.4943
   * - trtol 30, chgtol 1e-12
     - 50.0109
     - 6.4227
     - 49.8157
     - 6.4950

Device bypass (``.option bypass=1``) saves 15 to 19% of the CPU at the same
iterations, but it moves fo by 0.16% at tt and 0.09% at ss_cold, past the
0.05% tolerance, so it is kept out. chgtol 1e-11 and trtol 30 read as close
to the reference as the chosen set for 10% and 6% fewer iterations. They are
kept out because chgtol 1e-11 leaves even the integrating capacitors without
truncation control, and trtol 30 loosens the control of the clock edges
further, while the record covers two of the three corners. A ceiling of
50 ns or more is kept out for the settling error above. Method trap was not
run again here. The ring-down made at review with trap, trtol 15 and chgtol
1e-13 read fo 0.04% and Q 0.2% below the first sign-off's options at tt.

``make accuracy`` ran on the decks and options of commit 8d65a64, with two
mismatch samples of the supply bench at each corner. Every row of the first
sign-off's options and of the chosen ones lay within its tolerance of the
reference except one. Rejection at ss_cold, sample 1, read 62.94 dB at the
reference, 62.73 dB at the first sign-off's options and 65.23 dB at the
chosen ones, 2.3 dB off. The supply fit's free ring had settled on the
search's Q limit of 12 in all three (44.9 kHz in the first two, 53.3 kHz in
the third), drawn there by 20 uV of the record that is neither the leak nor
the filter's ring. With the ring held at the one that the signal fit finds,
which is the filter's own, the three leaks read 50.25, 50.01 and 50.00 uV.
The options had not moved the leak, only the fit, so the fit was mended at
its cause (design review AR2) rather than the supply bench kept at the
slower options. The record below takes the supply rows again with the
mended post, on the same records. Each row gives the reference's figure and
the difference from it of the first sign-off's options and of the chosen
ones. The network's ratio bench ran at reltol 1e-5 in the first sign-off as
now, so its rows compare the chosen options alone.

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - Reference
     - First sign-off
     - Chosen
     - Tolerance
   * - fo (kHz)
     - ss_cold
     - 49.8195
     - +0.0010 %
     - -0.0056 %
     - 0.05 %
   * - fo (kHz)
     - tt
     - 50.0121
     - -0.0010 %
     - -0.0024 %
     - 0.05 %
   * - carrier gain (dB)
     - ss_cold
     - 11.963
     - -0.0004 dB
     - +0.0030 dB
     - 0.02 dB
   * - carrier gain (dB)
     - tt
     - 11.9614
     - +0.0035 dB
     - +0.0021 dB
     - 0.02 dB
   * - gain (dB)
     - ss_cold
     - 11.9882
     - +0.0002 dB
     - +0.0059 dB
     - 0.02 dB
   * - gain (dB)
     - tt
     - 11.9645
     - +0.0110 dB
     - +0.0067 dB
     - 0.02 dB
   * - HD3 (dBc)
     - ss_cold
     - -72.5209
     - +0.0429 dB
     - +0.2659 dB
     - 2 dB
   * - HD3 (dBc)
     - tt
     - -80.7741
     - +0.1359 dB
     - -0.1437 dB
     - 2 dB
   * - Q
     - ss_cold
     - 6.49373
     - -0.0035 %
     - +0.0042 %
     - 0.5 %
   * - Q
     - tt
     - 6.42263
     - +0.0042 %
     - -0.0006 %
     - 0.5 %
   * - rejection (dB)
     - ss_cold sample 1
     - 63.9741
     - +0.0471 dB
     - +0.0508 dB
     - 1 dB
   * - rejection (dB)
     - ss_cold sample 2
     - 66.3567
     - +0.1236 dB
     - +0.0900 dB
     - 1 dB
   * - rejection (dB)
     - tt sample 1
     - 64.1708
     - +0.0450 dB
     - +0.1906 dB
     - 1 dB
   * - rejection (dB)
     - tt sample 2
     - 65.0155
     - +0.5794 dB
     - +0.3559 dB
     - 1 dB
   * - ratio error (%)
     - ss_cold
     - 0.06863
     - same as chosen
     - +0.0001 pp
     - 0.01 pp
   * - ratio error (%)
     - tt
     - 0.06907
     - same as chosen
     - -0.0017 pp
     - 0.01 pp
   * - ratio p-n (%)
     - ss_cold
     - 0.002311
     - same as chosen
     - +0.0000 pp
     - 0.01 pp
   * - ratio p-n (%)
     - tt
     - 0.005767
     - same as chosen
     - -0.0006 pp
     - 0.01 pp

The tone's 300 us record, alone on the machine, takes 258 s of CPU at the
chosen options, 1.72 s a clock period, against 6.03 s at the first
sign-off's options (``python -m sigzbp.cost`` on the composed decks of the
accuracy runs). The 1.0 s budget is missed and stands in the open items as
``cpu_budget``: 448 Newton iterations a period remain at 3.8 ms each.

32. Bench windows longer than their fits need
=============================================

The ring-down, tone, channel and supply fits model the filter's own ring, so
their records can end sooner. Each record of the first sign-off's options,
run at full length at tt and ss_cold (one supply sample), was fitted again
cut short at its end, with its start kept 10 clock periods from the run's
start (5 after pd falls). The supply rows use the held-ring fit.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Corner
     - Old end
     - New end
     - Difference
   * - ringdown
     - fo (kHz)
     - tt
     - 50.0116 at 212 us
     - 50.0116 at 120 us
     - +0.0000 %
   * - ringdown
     - Q
     - tt
     - 6.42294 at 212 us
     - 6.4229 at 120 us
     - -0.0006 %
   * - ringdown
     - fo (kHz)
     - ss_cold
     - 49.8205 at 212 us
     - 49.82 at 120 us
     - -0.0010 %
   * - ringdown
     - Q
     - ss_cold
     - 6.49376 at 212 us
     - 6.4935 at 120 us
     - -0.0040 %
   * - tone
     - gain (dB)
     - tt
     - 11.9764 at 410 us
     - 11.9755 at 300 us
     - -0.0009 dB
   * - tone
     - HD3 (dBc)
     - tt
     - -80.2769 at 410 us
     - -80.6382 at 300 us
     - -0.3613 dB
   * - tone
     - gain (dB)
     - ss_cold
     - 11.989 at 410 us
     - 11.9884 at 300 us
     - -0.0005 dB
   * - tone
     - HD3 (dBc)
     - ss_cold
     - -71.8229 at 410 us
     - -72.478 at 300 us
     - -0.6551 dB
   * - channel
     - carrier gain (dB)
     - tt
     - 11.9659 at 410 us
     - 11.9649 at 160 us
     - -0.0010 dB
   * - channel
     - carrier gain (dB)
     - ss_cold
     - 11.9625 at 410 us
     - 11.9626 at 160 us
     - +0.0001 dB
   * - supply
     - rejection (dB)
     - tt sample 1
     - 64.1515 at 200 us
     - 64.2158 at 160 us
     - +0.0643 dB
   * - supply
     - rejection (dB)
     - ss_cold sample 1
     - 63.0634 at 200 us
     - 64.0212 at 160 us
     - +0.9578 dB

The supply record at ss_cold converges slowest. Its 160 us end reads sample
1 0.96 dB above the 200 us end, inside the 1 dB tolerance but close to it,
and on the high side. A 140 us end would move it by about 1.9 dB (accuracy
records cut short), so 160 us stays, and the case stands in the open items
as ``supply_window``.

The ring-down now ends at 120 us, the tone at 300 us, the channel at 160 us
and each supply run at 160 us, so the channel benches of one corner take
990 clock periods in place of 1422 (the ring-down twice, once in the model
bench, and eight supply runs for four mismatch samples).

The tone keeps 300 us because its HD3 moves with the window's end. Fitted
over the last 100 us of a 410 us run, where the ring has decayed, the third
harmonic reads -78.7 dBc at tt and -69.5 dBc at ss_cold, against -80.5 and
-70.6 dBc from the whole record with the ring in the fit (records at trtol
15, chgtol 1e-12 and a 100 ns ceiling). The start-up transient makes
distortion products of its own, which the linear ring term does not model,
so a record with more of the start reads the harmonic low. A 300 us end
moves HD3 by 0.36 dB at tt and 0.66 dB at ss_cold (table above), and a
shorter one further, by 0.3 to 0.5 dB more at 260 us on the accuracy
records. The signed-off HD3 figures are therefore 1 to 2 dB better
than the steady state, which the margin to -55 dBc covers. This stands in
the open items as ``hd3_window``.

33. Runs stopped at 30 minutes, and CPU lost to contention
==========================================================

The sign-off stops a run after 30 minutes of wall time. When more runs than
cores shared the machine, tone and channel runs of the first sign-off's
options went past that and ended without a record. A tone run at the
reference's reltol 1e-4 costs about 22 s of CPU a clock period (a 60-period
reference ring-down took 1345 s with the machine shared), so a 150-period
tone run takes close to an hour. The accuracy configuration
(``signoff/outside/sigzbp_accuracy.toml``) raises the sign-off's patience to
four for it.

The first clean-clone CI with the chosen options and windows (commit
1e44390) took 24.2 minutes but 158.4 minutes of CPU, over the 150 of the
plan. Its tone run at tt took 480 s against 258 s alone. Copies of the same
deck run side by side took 1.72 s of CPU a clock period alone, 2.0 s six at
a time and 2.56 s eight at a time, so eight simulations on the eight cores
cost each other half their CPU again in the shared caches and memory.
``make signoff`` therefore runs three quarters of the cores' simulations at
once on a machine of more than four cores, and all of them on a smaller one.
The clean-clone CI of commit eb685bf, six at a time, took 23.6 minutes and
126.5 minutes of CPU, with every figure of its values.csv equal to those of
commit 1e44390.


34. OTA gain lost at ff, 85 C and 1.62 V
========================================

At the OTA's fourth locked corner, ff_hot_lowv, vcm is 0.868 V, so the
positive output sits at 1.066 V at +0.2 V of swing and the PMOS side has
0.552 V. The low-threshold sources took a vsd of 0.47 V against a vdsat of
0.39 V, which left the cascode xcp_p1 0.08 V in triode (vdsat 0.21 V, gds
146 uS), and the gain read 41.1 dB. Bias alone could not bring it back. With
larger low-threshold devices and the best bias found it stayed near 66 dB,
because near saturation the low-threshold pfet has about four times the
output conductance of a standard one of the same size (2.6 uS against
0.72 uS at a vsd of 0.3 V, W/L 56/2, 11.5 uA, ff_hot_lowv) and a higher
vdsat.

The sources (xsrc, xrep_src, xbias_pd, xbias_pnc) are now standard-threshold
pfets of 28/2 with the same gate area and ratios, the PMOS cascodes are 120
wide instead of 64, the sinks 8 instead of 4, the source bias diode xbias_pdc
1.1 long instead of 2.6 (source vsd 0.25 V at tt, 0.32 V at ff_hot) and the
sink bias diode xbias_ndc 6.5 long instead of 11 (sink vds 0.26 to 0.37 V).
The gain at +-0.2 V of output reads 76.8, 75.2, 77.6 and 71.0 dB at tt,
ss_cold, ff_hot and ff_hot_lowv (extracted, ``signoff sim
signoff/sigzbp_ota.toml ota_gain``), and 76.0 dB at ss_cold with 1.5 times
the bias current, where the sources keep 0.23 V against a vdsat of 0.12 V.
The phase margins fell by about 2 degrees (78.0, 80.4 and 75.4 degrees) and
the supply current at tt by 14 uA, to 208.5 uA.

Two drawing faults came up on the way. Cascode fingers of 32 um left the
middle of their diffusion more than 15 um from an n-tap (LU.3), so the
cascodes are drawn as 20 um fingers. The replica source, drawn in 7 um
fingers against the core's 14 um, put the output common mode 7.5 mV below
vcm in the extracted netlist only, because the standard-threshold pfet is
sensitive to finger width. It is now drawn as one core unit.

The new OTA costs linearity and supply rejection as well. In the
clean-clone CI of commit af40339 HD3 reads -73.5, -73.0 and -71.6 dBc at tt,
ss_cold and ff_hot against -80.9, -72.3 and -90.3 dBc with the first drawn
OTA (CI of commit eb685bf), and the worst rejection sample 63.6, 62.2 and
59.3 dB against 64.4, 64.0 and 64.1 dB. Runs of the tone bench at tt and
ff_hot on copies of the tree showed that neither the drawn clock generator
nor its halved delay capacitors move HD3 (-73.44 and -71.55 dBc with the old
capacitors, -73.45 dBc at tt with the generator's schematic), and the drawn
reference costs about 2 dB of it (-75.6 dBc at tt with its schematic), so
the rest comes with the OTA. Every figure stays well inside the
specification, so the OTA is kept, and the cause within it has not been
isolated yet.

The standard-threshold sources have about twice the transconductance of the
old ones, so their noise is larger. The noise estimate at ff_hot rose from
69.2 to 75.0 uVrms against the specification's 80 uVrms (schematic run of
the noise bench on the new OTA). The stretch aim of 50 uVrms was missed
before and stays in the open items. The ratios are still corrected for the
74.5 dB that the model's block run read before, against 77.2 dB now, which
moves fo by +0.006 kHz and Q by +0.004 at tt (ring-down 50.017 kHz and
6.427 against 50.011 kHz and 6.423).

35. Reference drawn
===================

The first drawing of the reference shorted the hf mirror drains nh1 and nh2.
Two nets may share a routing track while each keeps to its own half of a
row, but in the second mirror row, which reverses the first for a common
centroid, nh1 lies on the right, and the shared track joined them. Each now
has its own column. The two vss bottom plates of the MIM capacitors sat
0.6 um apart (capm.2b, capm.11), so they are one plate with the capm squares
2 um apart. The via2 that tie a bottom plate to a rail sat under the capm
(capm.8, via2.4) and now sit beside it on a 1.2 um extension of the plate.
The cell came out at 0.0117 mm2 and, with the capacitors moved over the
transistor rows, the resistors laid along x and one metal3 column a net, at
0.0092 mm2 (the plan's 0.008 mm2 does not bind).

The hf units were first drawn as three fingers a row. An odd finger count
reverses the source and drain order of the last finger, which moved their
centroid 0.38 um off the mirror's centre, and the layout test caught it.
They are now two fingers a row, 7 um wide.

36. Clock generator drawn
=========================

The drawn generator with its extracted phase-line loads (the switch gates
of the extracted network and OTAs, 112 to 203 fF a line, plus 60 fF of wire
between the leaves) delays each delayed phase by 6.3 ns at tt, 12.3 ns at
ss_cold and 4.2 ns at ff_hot, against the plan's 3 ns. The schematic with
0.2 pF loads gave 3.8 ns. Each slow node carries about 8 fF of extracted
wiring beside its 18 fF capacitor, and the delayed phases drive the heavier
loads (254 to 263 fF against 172 to 196 fF). No row is missed: the smallest
gap is 6.5 ns at ff_hot and the largest gap or delay 12.8 ns at ss_cold, at
both clocks, against 5 and 25 ns. The delay eats into the phases at
fs = 1 MHz, so smaller delay capacitors are the first step if the 100 kHz
mode needs more settling time. The delay capacitors were then halved to
2 x 2 um, which brings the lag to 4.6, 8.6 and 3.1 ns and gives each phase
at fs = 1 MHz about 4 ns more at ss_cold (clkgen bench of
``signoff/sigzbp_clkgen.toml``). The gap is unchanged, and at the crossing of
ff, -20 C and 1.98 V, where the gap-setting nfets are fastest, it is 5.24 ns
against the 5 ns row. In the bench, a ">" inside a control-block
let was read by ngspice as an output redirect and voided the first run, so
the deck compares with gt and lt.

37. Settling at fs = 1 MHz
==========================

At fs = 1 MHz and the 50 kHz bias, a ring-down at ss_cold reads 94.4 kHz and
Q 7.90 against 100.04 kHz and 6.41 (scratch run of the ring-down deck at
fs = 1 MHz, hf low). Records of the integrator outputs at the end of each
phase 1, fitted to out[n] = d out[n-1] + e V1[n-1], give d = 0.977 and
e = 0.559, against 0.998 and 0.600 at 500 kHz. The outputs show why. In
phase 1 the k4 + k6 branch's bottom plate steps from vcm to the output and
its top plate pushes charge into s1, and OTA2's input s2 is kicked by 20 to
35 mV. Both OTAs then settle with a time constant near 140 ns, and in such a
period the output still moves 1 to 5 mV at the end of the 0.48 us phase,
where the k4 + k6 branch samples it. Periods with a small kick settle within
0.1% (the held phase of the settling bench at ss_cold, period 33, reads
OTA2 0.10%, the branch 0.18%, V1 and the k5 branch at the end of phase 2
0.15% and 0.25%, the k6 branch 0.09%), so the held period is not the worst
case and ``make settling`` holds two neighbouring periods. The switches add
about 0.1% to OTA2's own error in every run, so the OTAs, not the switches,
set the time, and the switches keep their sizes.

hf switches extra reference units into both OTAs' bias. The bias factor was
chosen by ring-down at ss_cold, where the reference gives its lowest
current (7.4 uA), with the runs below (scratch copies of the tree, the OTA
before note 34 except where noted).

.. list-table::
   :header-rows: 1

   * - hf bias factor
     - fo (kHz), ss_cold
     - Q, ss_cold
     - gain (dB), ss_cold
     - supply current (uA), tt / ff_hot
   * - 1 (hf low)
     - 94.37
     - 7.90
     - not run
     - 208.5 / 310.7 (new OTA)
   * - 1.5
     - 97.35 (97.31 new OTA)
     - 7.10 (7.12 new OTA)
     - 12.02 (12.08 new OTA)
     - 294.3 / 436.6 (new OTA)
   * - 1.75 (new OTA, extracted reference)
     - 97.67
     - 7.03
     - 12.18
     - 320.4 / 486.0
   * - 2, OTA2 alone
     - 97.19
     - 7.14
     - not run
     - not run
   * - 2, OTA1 alone
     - 95.88
     - 7.38
     - not run
     - not run
   * - 2
     - 98.52
     - 6.81
     - 12.23
     - 396.3 / not run

Raising one OTA alone does no better than raising both by half the factor,
because OTA1 must return s1 to ground before the k4 + k6 branch opens. The
first units were switched into the cascode's source, where at ss_cold a
nominal 1.875 gave only 1.62, mostly because the units' 7 um fingers carry
less current per width than the mirror's 4 um ones. Feeding the outputs
directly instead raised it only to 1.64. The units are now 30/2 each and
feed the outputs directly, which raises the bias by 1.69 at ss_cold, 1.79 at tt and 1.88 at
ff_hot (startup bench of ``signoff/sigzbp_ref.toml``), and with the clock
generator's shorter delay (note 36) ss_cold reads 98.06 kHz, Q 6.937 and
12.23 dB (``signoff sim signoff/sigzbp.toml ringdown_100k tone_100k``),
with figures of every corner in the datasheet. The supply current with hf
high then misses the project's 350 uA at ff_hot, where the reference's
current is 43% above typical because a beta multiplier holds its gm, not its
current, over the corners. At ff_hot the channel takes 310.7 uA with hf low,
which leaves 39 uA for any raise of the bias, while ss_cold needs about
1.7. The row stays open with these records (``idd_hf``). A faster OTA at the
same current, smaller capacitors (the noise row has about 5 uVrms left at
ff_hot), or a raise that falls with the reference's current would each close
it.

38. Carrier modes of 5 kHz
==========================

The 5 kHz mode runs the same circuit at fs = 50 kHz. Its decks share the
50 kHz decks' bodies, count every time in clock periods, scale the step
ceiling with the period, and fit the tone from 25 periods after pd falls,
because the switched-capacitor common-mode loops settle in about 14 periods
whatever the clock. The ring-down reads 5.0017, 5.0002 and 5.0026 kHz and Q
6.420, 6.414 and 6.423, and the tone 12.06, 12.02 and 12.08 dB at tt,
ss_cold and ff_hot (``signoff sim signoff/sigzbp.toml ringdown_5k tone_5k``
on the tree before note 34's OTA). The off switches leak more in a 10 us
phase at ff_hot, but the halves match, so without mismatch the tone's output
offset is 0.07 uV. On two fixed-seed mismatch samples it is 0.59 and
0.95 mV against the plan's 10 mV (``make modes``, commit 4ea06b6).
``make modes`` on the same commit also gives each mode's HD3 on 150-period
tones and its supply rejection on two mismatch samples, which the datasheet
lists. At 100 kHz and ss_cold HD3 is -59.7 dBc and rejection 59.2 dB at
worst, the lowest of any mode, because the OTAs are still settling there.

39. The tone's ring at fs = 1 MHz, and a longer phase 1
=======================================================

With the raise of note 37 the ring-down at ss_cold reads Q 6.94, but the
tone's fitted ring reads 7.24, past the specification's 7 (tone_100k at
ss_cold, commit 9b1ef8f, whose circuit is that of note 37). The tone's start
is a large signal, so the OTAs slew there, and the ring that the fit sees is
less damped than the small ring-down. The need was measured with scratch
copies of the two 1 MHz decks that add an ideal current to ib1 and ib2 with
hf low, on the same commit. The table below gives it.

.. list-table::
   :header-rows: 1

   * - Corner
     - Reference current (uA)
     - Added (uA)
     - Ring-down Q
     - Tone's ring Q
   * - tt
     - 10.25
     - 0
     - 6.59
     - 6.70
   * - ff_hot
     - 14.74
     - 0
     - 6.45
     - 6.43
   * - ss_cold_lowrc
     - 11.48
     - 0
     - 6.80
     - 6.88
   * - ff_hot_lowv_highrc
     - 9.70
     - 0 / 6
     - not run / 6.53
     - 7.08 / not run
   * - ss_hot_lowv
     - 10.41
     - 0 / 4 / 6
     - 7.22 / 6.83 / 6.73
     - 7.62 / not run / 6.77
   * - ss_cold
     - 7.46
     - 6 / 7.5 / 9 / 10
     - 6.88 / 6.79 / 6.73 / not run
     - not run / not run / not run / 6.82

The fast, hot corners and tt need no raise at all, and ss_cold needs about
17 uA in all for the tone's ring, which is 2.3 times its reference. A floor
of Vgs or PTAT voltage over a poly resistor, or any share of such a floor
less a share of the reference, left a window of 1 to 4% between ss_cold and
ff_hot at that need (worked from the reference currents, resistor values and
needs above, not run), so the need had to come down first.

In phase 1 OTA2 integrates the k5 charge and the delay-free branch samples
its output, while in phase 2 the outputs settle within 0.09% (``make
settling`` at ss_cold, held period 33). A bench clock of 56% duty, with the
raise of note 37, brings the tone's ring at ss_cold from 7.24 to 6.92 and
62% to 6.75, at a gain of 12.04 and 11.82 dB against 12.23 dB, because V1
then has less time in phase 2. The clock generator now delays the falling
edge of clk before its gating. The slow edge is the rise of a 0.42/7 pfet
into a 2.6/8 gate capacitor, so the slow corners get the longest stretch
(about 60 ns at tt, 90 ns at ss_cold and 45 ns at ff_hot, scratch runs of
the stage's schematic at pfet lengths of 6 and 9 um). A first cut with a
0.42/15 nfet and two more inverters grew the cell to 110.7 x 36.3 um. The
drawn stage leaves it at 89.9 x 35.6 um against 77.7 x 32.7 um. It also
toggled in power-down while the clock ran, which raised the power-down
current at tt from 5.7 to 349 nA, so pd now holds it still (``signoff sim
signoff/sigzbp.toml current``, 5.7 nA on commit 55f1917). The gap reads 6.71
to 13.17 ns and the delay 3.08 to 8.61 ns (``signoff run
signoff/sigzbp_clkgen.toml`` on commit 55f1917).

With the stretch and the raise of note 37, ss_cold reads ring-down Q 6.66
and the tone's ring 6.77 at 11.97 dB (commit facd8ec). With hf low and an
ideal 3 uA added, ss_cold's ring reads 7.02. With hf low alone,
ss_hot_lowv reads 6.93 and ff_hot_lowv_highrc 6.72, so after the stretch
only the slow, cold corners need much more than the reference.

40. hf top-up that fades where the reference is high
====================================================

The raise of note 37 multiplied the reference, which is highest where the
OTAs need it least, and took 530 uA at ff_hot. The hf units (30/2 on each
output, switched in by xsh1 and xsh2 as before) now mirror pup, and pup
carries m (F - k Iref) or nothing. F is the Vgs of a 4/2 nfet in weak
inversion held across a poly resistor by a follower, so it falls with
temperature and, being inversely proportional to a single resistor, less
than the beta multiplier's current does where the resistors are high. A
pbias mirror of k Iref is subtracted from it at pup, and the diode at pup
takes the rest, which is never less than nothing. The generator is switched
off with hf low and in power-down. The top-up a side came out as follows
(startup bench of ``signoff/sigzbp_ref.toml`` at every corner, extracted).

.. list-table::
   :header-rows: 1

   * - Attempt
     - R (kOhm), k, m
     - ss_cold
     - ss_hot_lowv
     - ff_hot
     - Result
   * - 1
     - 80, 0.625, 1.5
     - 3.41 uA
     - 0.83 uA
     - 0.68 uA
     - ss_cold's ring 6.95, ff_hot 337.9 uA
   * - 2
     - 163, 0.31, 4.3
     - 3.88 uA
     - 0.28 uA
     - 0.32 uA
     - not run in the channel
   * - 3
     - 156, 0.31, 4.3
     - 4.44 uA
     - 0.63 uA
     - 0.44 uA
     - kept, table below

The schematic of attempt 1 gave 5.07 uA at ss_cold against 3.41 uA drawn,
because the drawn fingers of the diode, the share and the hf units are of
different widths and carry different currents per width. Attempt 2 halved
the generator's own current at ff_hot. The hot corners then sit at the knee
of the difference, where ss_hot_lowv and ff_hot get about the same top-up,
so a shorter resistor moved them up together. The resistor is four
res_high_po segments of 25, 30, 36 and 45 um. Two stacked segments of equal
length first shorted gb to vss, because the met1 that takes a lower head up
to its track crossed the head above. Each segment is now at least 5 um
longer than the one below, and the first 5 um longer than the dummy. The
reference is drawn at 93.0 x 127.3 um against 91.4 x 103.2 um.

The 100 kHz records of commit 55f1917 are given below, extracted leaves,
``signoff sim signoff/outside/sigzbp_outside.toml ringdown_100k tone_100k
--samples 0`` (the supply current is the tone's, hf high).

.. list-table::
   :header-rows: 1

   * - Corner
     - Top-up (uA)
     - Current (uA)
     - Ring-down Q
     - Tone's ring Q
     - fo (kHz)
     - Gain (dB)
   * - tt
     - 2.31
     - 255.7
     - 6.46
     - 6.46
     - 99.83
     - 12.12
   * - ss_cold
     - 4.44
     - 222.2
     - 6.70
     - 6.83
     - 98.74
     - 11.96
   * - ff_hot
     - 0.44
     - 329.6
     - 6.44
     - 6.41
     - 100.02
     - 12.22
   * - ss_hot_lowv
     - 0.63
     - 232.2
     - 6.74
     - 6.74
     - 98.30
     - 11.85
   * - ff_hot_lowv_lowrc
     - 0.40
     - 319.2
     - 6.44
     - 6.42
     - 99.99
     - 12.05
   * - ff_hot_lowv_highrc
     - 0.45
     - 224.1
     - 6.63
     - 6.68
     - 98.84
     - 11.90
   * - ss_cold_lowrc
     - 5.13
     - 304.6
     - 6.49
     - 6.47
     - 99.85
     - 11.93
   * - ss_cold_highv
     - 4.71
     - 233.8
     - 6.50
     - 6.54
     - 99.60
     - 12.14
   * - ff_cold_highv
     - 4.10
     - 289.8
     - 6.43
     - 6.42
     - 100.04
     - 11.90

Every corner is under 330 uA, but ff_hot by 0.4 uA only. About 7 uA of
ff_hot's 15 uA over its hf-low current (314.2 uA, scratch tone at hf low on
commit 9b1ef8f) is the generator's own. ss_hot_lowv's ring read 6.86 on
the tree before the stretch stage was gated with pd, which moved the
stretch by a few nanoseconds, so the tone's ring Q has about 0.1 of
scatter near its 6.86 limit at that corner. At ff_hot_lowv_lowrc the
tone's HD3 is -57.2 dBc with a 2.1 mV fit residual, the lowest of the 100 kHz
runs. The OTA's gain at +-0.2 V of output with hf high reads 76.6, 76.0,
77.1 and 69.9 dB at tt, ss_cold, ff_hot and ff_hot_lowv (``signoff run
signoff/sigzbp_ota.toml``, commit 981f585, whose row now runs at hf low and
high) and 72.9 dB at ss, 85 C and 1.62 V (``signoff sim
signoff/sigzbp_ota.toml ota_gain --corner ss_cold --at temp=85 --at
vdd=1.62 --at hf_level=1``), against 65.2, 56.2 and 65.4 dB at ff_hot,
ff_hot_lowv and ss, 85 C, 1.62 V before. With hf low the 50 kHz carrier at
tt reads 50.02 kHz, Q 6.427, 12.26 dB, HD3 -72.9 dBc and 208.65 uA, and the
5 kHz carrier 5.002 kHz, Q 6.425 and 12.28 dB (commit 981f585).


41. Transient options at fs = 1 MHz
==================================

The channel's transient options were held against the reltol 1e-4
reference at 500 kHz only (note 31). ``make accuracy_hf`` runs the 100 kHz
ring-down and tone at tt and ss_cold at the reference and at the chosen
options. On the extracted macro of commit f2ee734 two figures of the
chosen options lay outside the record's tolerances: the tone's gain at tt
(+0.209 dB against 0.02 dB), which was the input read at the switches'
kick (note 49), and the ring-down's fo at ss_cold (+0.093% against 0.05%).
The 100 kHz ring-down deck now keeps ngspice's default trtol of 7, which
is also the reference's. The table below gives the record with the tone's
figures read again by the post script of commit ffe8056 from the same
records, and the ring-down at trtol 7 from ``signoff sim
signoff/outside/sigzbp_accuracy.toml ringdown_100k --corner tt,ss_cold
--samples 0`` on the same circuit.

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - Reference
     - Chosen
     - Difference
     - Tolerance
   * - fo_100k
     - tt
     - 99.8346 kHz
     - 99.8274 kHz
     - -0.007%
     - 0.05%
   * - fo_100k
     - ss_cold
     - 98.6914 kHz
     - 98.7373 kHz
     - +0.047%
     - 0.05%
   * - q_100k
     - tt
     - 6.4663
     - 6.4662
     - -0.002%
     - 0.5%
   * - q_100k
     - ss_cold
     - 6.6862
     - 6.6775
     - -0.13%
     - 0.5%
   * - gain_100k
     - tt
     - 11.800 dB
     - 11.795 dB
     - -0.005 dB
     - 0.02 dB
   * - gain_100k
     - ss_cold
     - 11.813 dB
     - 11.828 dB
     - +0.015 dB
     - 0.02 dB
   * - idd_hf
     - tt
     - 257.50 uA
     - 257.47 uA
     - -0.011%
     - 0.5%
   * - idd_hf
     - ss_cold
     - 224.29 uA
     - 224.36 uA
     - +0.028%
     - 0.5%

The tone's fitted ring reads Q 6.819 at the reference and 6.793 at the
chosen options at ss_cold, 0.4% apart. fo at ss_cold is 0.003% inside its
tolerance, so the 1 MHz ring-down has no margin for coarser options.
``make accuracy_hf`` run again whole after both changes, on commit d9cdb50,
gives the same table, every row within its tolerance.

42. HD3 read from the start-up ring
===================================

The tone bench fitted its harmonics from 20 us after pd fell, where the
start-up ring is still several hundred millivolts. That ring is not the
small-signal one and makes distortion of its own, which the fit's linear
ring term does not model, so the signed-off HD3 was partly the start-up's. At ff, -20 C and
1.98 V it read -56.4 dBc with a 2.7 mV fit residual, 1.4 dB from the limit.

The harmonic fit now starts five ring time constants after pd falls
(204 us at 50 kHz, counted in clock periods in every mode) and takes the
whole carrier cycles from there to the end of the record, which in the
150-period record are four cycles from 220 to 298 us. The ring's frequency
and Q are held at the whole record's fit, so that fit is linear. Gain,
ring_khz and ring_q still come from the whole record, and hd3_whole_dbc
prints the old figure. A Hann-windowed FFT of the same 40 samples models no
ring and is printed beside the fit (hd3_fft_dbc), and the project's row
hd3_agree holds their difference within 2 dB.

The figures below come from ``signoff sim signoff/outside/sigzbp_outside.toml
tone --corner tt,ss_cold,ff_hot,ff_cold_highv,ff_hot_lowv_lowrc,ff_hot_lowv_highrc
--samples 0`` on the extracted leaves of commit 9db7678, whose records were
read again by the post script of commit d5cdf30 (the deck is the same). The
last two cycles (hd3_late_dbc) are the last 20 samples of the same window.

.. list-table::
   :header-rows: 1

   * - Corner
     - Old fit (dBc)
     - Steady fit (dBc)
     - Hann FFT (dBc)
     - Difference (dB)
     - Rectangular FFT (dBc)
     - Last two cycles (dBc)
     - Residual (uV)
   * - tt
     - -73.47
     - -79.59
     - -79.57
     - +0.02
     - -76.95
     - -79.55
     - 3.5
   * - ss_cold
     - -73.03
     - -70.51
     - -70.50
     - +0.00
     - -68.91
     - -70.52
     - 10.6
   * - ff_hot
     - -71.57
     - -91.89
     - -91.89
     - -0.00
     - -83.51
     - -91.75
     - 2.9
   * - ff, -20 C, 1.98 V, low R and C
     - -56.37
     - -76.51
     - -76.46
     - +0.05
     - -76.40
     - -76.48
     - 6.2
   * - ff, 85 C, 1.62 V, low R and C
     - -59.64
     - -89.20
     - -89.11
     - +0.09
     - -83.27
     - -89.01
     - 5.3
   * - ff, 85 C, 1.62 V, high R and C
     - -79.66
     - -83.57
     - -83.85
     - -0.29
     - -77.42
     - -83.71
     - 2.0
   * - ss, 85 C, 1.62 V, high R and C
     - -82.10
     - -83.32
     - -83.38
     - -0.06
     - -76.63
     - -83.20
     - 3.7
   * - ss, -20 C, 1.62 V, low R and C
     - -80.00
     - -80.55
     - -80.49
     - +0.06
     - -78.99
     - -80.50
     - 2.3
   * - ss, -20 C, 1.98 V, high R and C
     - -75.17
     - -72.83
     - -72.82
     - +0.00
     - -71.61
     - -72.79
     - 3.0

The last three rows come from the crossing run of the datasheet's section
on crossings (ss, 85 C, 1.62 V, commit 4baf15f) and from the same tone
command at the two ss, -20 C crossings on commit 818fd16.

The steady figure moves by 0.2 dB at most between the four-cycle window and
its last two cycles, and the fit and the Hann FFT agree within 0.3 dB at
every corner, so five time constants within today's record suffice and the
record keeps its 150 periods. Records of 300 periods at ff_hot and ss_cold
(the same command with ``--at periods=300`` on commit 4baf15f), whose
window holds 19 cycles from 220 to 598 us, read -91.88 and -70.46 dBc, and
their last two cycles -91.70 and -70.47 dBc, against -91.89 and -70.51 dBc
from the 150-period window. At ff, -20 C and 1.98 V the fit agrees with
the -76.5 dBc that the last 600 us of an 800 us record read, and at ff,
85 C and 1.62 V with low R and C it reads 1.2 dB better than that record's
-88.0 dBc.

Against the accuracy reference (gear, reltol 1e-4 and the default trtol
and chgtol: ``signoff sim signoff/outside/sigzbp_accuracy.toml tone --corner
tt`` and ``--corner ss_cold`` with ``-D transient="method=gear reltol=1e-4
klu"``, commits c9c0cc0 and 4baf15f) the steady state reads -79.30 and
-70.77 dBc at tt and ss_cold, so the configuration's options move it by
-0.29 and +0.27 dB against the 2 dB tolerance, and the fit and the FFT
differ by -0.04 and +0.02 dB there. ``python -m sigzbp.accuracy`` read and
compared these runs' values.csv like any other. The whole of ``make
accuracy`` was not run.

A rectangular FFT of the same cycles is no check. The few millivolts of
ring left at 220 us decay within the window, and in a transform of four
cycles they leak into the third bin as much as a harmonic of -80 to
-90 dBc, so it reads up to 8.4 dB high at ff_hot, and still 2.3 dB high
over the 19 cycles of the 300-period record. The Hann window keeps that
leak out of the third bin and leaves the tone and its harmonics at their
amplitudes, because the cycles are whole. hd3_rect_dbc prints the
rectangular figure for comparison.

Note that the steady state is not better everywhere. At ss_cold it reads
2.5 dB worse than the old fit, -70.5 dBc, which is now the worst corner,
15.5 dB inside the limit and in line with the -69.5 dBc that design note 32
read from the last 100 us of a 410 us record. At ff_hot the old -71.6 dBc
was almost entirely the start-up's.

The carrier modes read the same window, counted in clock periods, when
their records have 150 periods. The table below comes from the tone part of
``make modes`` (``signoff sim signoff/outside/sigzbp_outside.toml tone_5k
tone_100k --corner tt,ss_cold,ff_hot --samples 0 --at periods=150``, commit
cf178c8).

.. list-table::
   :header-rows: 1

   * - Mode
     - Corner
     - Old fit (dBc)
     - Steady fit (dBc)
     - Hann FFT (dBc)
     - Difference (dB)
   * - 5 kHz
     - tt
     - -80.31
     - -79.30
     - -79.32
     - -0.02
   * - 5 kHz
     - ss_cold
     - -88.88
     - -87.56
     - -88.79
     - -1.23
   * - 5 kHz
     - ff_hot
     - -92.81
     - -91.54
     - -91.77
     - -0.23
   * - 100 kHz
     - tt
     - -76.49
     - -77.30
     - -77.25
     - +0.06
   * - 100 kHz
     - ss_cold
     - -60.06
     - -58.62
     - -58.35
     - +0.26
   * - 100 kHz
     - ff_hot
     - -70.93
     - -84.25
     - -85.49
     - -1.24

At 100 kHz and ss_cold the steady state reads 1.4 dB worse than the old fit,
-58.6 dBc, which is 3.6 dB inside the 50 kHz carrier's limit. Its window
leaves 131 uV of residual and the tone's fitted ring has Q 7.31, because the
OTAs are still settling at fs = 1 MHz there (design note 37). The 5 kHz mode
at ss_cold and the 100 kHz mode at ff_hot differ from their FFT by 1.2 dB,
inside 2 dB, where the harmonic is only 15 to 25 uV. The modes' CI records
have 80 periods and judge the gain alone, so their post prints no HD3.

The test on a synthetic record (``tests/test_tone.py``) puts a -70 dBc third
harmonic beside a ring of 0.1 to 0.5 V at pd's release that decays with the
filter's time constant and distorts as its own cube. The old figure moves
by more than 10 dB with the ring's size and the steady one stays within
0.1 dB of -70 dBc.

This closes the open item ``hd3_window`` of design note 32. The record
keeps its length, so CI's time does not change.

43. Supply leak by block on the macro
====================================

The plan shares 0.4 mV of differential output from 20 mV on vdd among the
blocks (section 3). ``make leak`` splits the macro's flat extraction so that
each block has a supply of its own (``python/sigzbp/split_supply.py``), and
tones one supply at a time while the others stay clean, on two fixed-seed
mismatch samples at ff_hot and ss_cold. The table below gives the leak at
the ADC's input for each block, from the runs of commit f2ee734 read by the
post script of commit c0cefea. Block 6 is the macro's own wiring and rings,
block 7 the bench's ADC load.

.. list-table::
   :header-rows: 1

   * - Block toned
     - ff_hot (uV)
     - ss_cold (uV)
   * - 1, reference
     - 1.80, 1.76
     - 1.76, 1.89
   * - 2, clock generator
     - 5.32, 4.69
     - 17.1, 21.0
   * - 3, network
     - 3.77, 3.53
     - 0.64, 2.39
   * - 4, OTA1
     - 28.1, 35.2
     - 14.3, 44.2
   * - 5, OTA2
     - 63.1, 35.7
     - 43.3, 11.8
   * - 6, macro's wiring
     - 2.44, 2.19
     - 1.88, 1.64
   * - 7, ADC load
     - 0.26, 0.14
     - 0.71, 0.61

The blocks add up to at most 105 uV at ff_hot and 84 uV at ss_cold, a
quarter of the 0.4 mV budget, and the OTAs carry most of it, as in the
plan's figures for the drawn leaves (OTAs 42 to 56 uV, clock generator 14
to 22 uV at ss_cold). The review measured 52 to 72 uV for the OTAs and 1.4
to 5.2 uV for the clock generator at ff_hot on the drawn leaves. The
mismatch samples move each OTA's leak by a factor of three, because the leak
is the difference of two halves. The macro's own wiring adds about 2 uV.
The first sign-off of the macro read a worst rejection of 55.5 dB (ff_hot,
sample 4, commit 0e80ff8) against 59.3 dB with estimated wires. With the
summing nodes on their lanes (note 48) and the input and the sample times
read as notes 49 and 50 describe, the sign-off of commit c0cefea reads
58.6 dB at worst (ff_hot, sample 1), so no block or wire stands out, and
which of those changes moved the figure was not separated.

44. Macro floorplan with the OTAs turned
========================================

The plan places each OTA upright beside the network, but the drawn OTA has
its inp column on one side and its inn column on the other, 93.4 um apart,
so one summing node would have had to go round the OTA. Each OTA is turned
a quarter instead, OTA2 as the mirror image of OTA1, so that the OTA's axis
lies on the network's axis. Both summing-node wires are then straight and
of equal length, 46.7 um off the axis, and each meets its input column in
the middle. Because the OTA's outp sits beside its inp, each output wire
crosses to the other half in the channel, over the summing-node wires of
both halves alike. The turned OTAs are 205.1 um wide instead of 101.8 um,
so the macro is 928.2 x 444.8 um, 0.413 mm2, against about 0.32 mm2 in the
plan (``layout/sigzbp.py`` on commit 7eb7b34).

In the macro's extraction every phase line couples 0.72 fF or less into
a summing node, and the two halves of every phase agree within 0.3%
(p1_b: 0.716 and 0.718 fF on s1p and s1n, of which the network alone gives
0.381; ``signoff extract signoff/sigzbp_macro.toml sigzbp`` on commit
7eb7b34). The extra 0.33 fF is most likely p1_b's met4 line along the OTA's
axis, which crosses the input pair's gate tracks, but no run has separated
it. ib1 couples 23.7 and 7.6 aF into s1p and s1n,
which differ by more than 10% but by less than the 0.1 fF floor.

45. Macro taps placed at the origin
===================================

The first drawn macro failed LVS with every port on one net with the
substrate. The leaves' label positions had been read as displacement
vectors, which a placement rotates but does not move, so the OTA's axis taps
were dropped into the network near the origin. The labels are now read as
points. The next layout missed the OTAs' bias and supply columns by 1 um,
because the tap was stepped away from each column's end instead of into it
(LVS: 143 nets in the layout against 135). A connectivity check of the
built GDS in KLayout, each leaf's labelled pins against the schematic's
nets, found both in seconds.

46. met5 obstruction missing from the LEF
=========================================

Painting obsm5 over the macro in Magic left nothing, so the first LEF had
no obstruction on met5. The kit's Magic technology locks the obstruction
layers against painting. ``layout/sigzbp_lef.tcl`` unlocks them before it
paints, and the LEF then holds one met5 rectangle over the whole outline,
which ``tests/test_lef.py`` checks against the LEF's size and the GDS.

47. Ground under the bundles against wide-metal spacing
=======================================================

The met3 ground under each bundle was first cut 0.3 um around each of the
bundle's vias. Being wider than 3 um, it needs 0.4 um to other met3
(m3.3cd, met3.3d), and holes of neighbouring lines at nearby heights left
notches and necks of ground between them (163 errors in KLayout, 654 in
Magic). The holes now keep 0.45 um, and holes within 0.4 um of each other
merge into one rectangle before they are cut. Each ground is one piece on
vss.

48. Summing nodes coupled to one half's neighbours
==================================================

The first macro took each summing node on met4 at the height of the middle
of its OTA's input column and dropped onto the column there. Its extraction
(the macro wiring table of ``make macro_extracted``, written by
``python/sigzbp/macro_wiring.py`` from Magic's extraction of the macro and
of each leaf) gave 2.49 fF from s1p to v1n and s1n to v1p, past the plan's
2 fF (section 5.3), and 1.9 fF from the OTA's replica fold (foldr, a bias node
with no twin) into s1n alone, past the 10% or 0.1 fF by which the halves
must agree. The met4 now runs on a lane beside the column, farther from
the channel's axis, and drops onto the column 0.5 um inside its near edge.
The lane's offset from the column's middle was scanned in the macro's
extraction, each step rebuilt and extracted (about 6 s):

.. list-table::
   :header-rows: 1

   * - Lane (um)
     - Worst other net (fF)
     - foldr into s1n (fF)
     - Result
   * - +2.4
     - under 2
     - 0.448
     - halves missed
   * - -1.8
     - 1.81 (v1p)
     - 0.137
     - halves missed
   * - -2.0 to -2.2
     - 1.42 to 1.41 (csa)
     - 0.119 to 0.104
     - halves missed
   * - -2.3
     - 1.66 (xota1_csa_p)
     - 0.098
     - every budget met
   * - -2.4
     - 1.95 (csa)
     - 0.092
     - vdd halves missed (0.086 / 0.191)
   * - -2.5 to -3.5
     - 2.3 to 3.6 (csa)
     - 0.087 to 0.053
     - 2 fF missed

The inset of the landing (0.3 to 1.2 um) moved nothing by more than 7 aF.
At -2.3 um every budget of the table holds, with 0.34 fF left on the worst
other net and 2 aF on the halves, so the margin is thin and a change of the
OTA's input columns or of the lane needs the table built again; the macro's
sign-off does that on every run and fails when the committed table differs.
The phase lines couple at most 0.72 fF (p1_b) into a summing node, equal on
both halves within 3 aF.

The same table now gives the design script its summing-node wiring and the
clock generator's bench its phase-line wire loads, in place of the earlier
estimates (60 fF a phase line, 10 fF a summing node). The phase lines carry
41 to 336 fF of top-level wiring against those 60 fF, and the summing nodes
15.8 to 16.4 fF against 10 fF; the design script's capacitor file did not
change (fo predicted 50.021 kHz, Q 6.413), and the clock generator's
sign-off holds with the heavier loads (delay 4.15, 7.97 and 2.77 ns at tt,
ss_cold and ff_hot, ``signoff run signoff/sigzbp_clkgen.toml`` on the
commit that brought this table).

49. Input read at the switches' kick
====================================

Every bench that refers its output to the input (tone, alias, channel and
supply) read the input pins at the falling edge of smp, which is the edge
of phase 1 where the network's switches kick the pins through the source's
1 kOhm. ``make accuracy_hf`` found it: at fs = 1 MHz and tt the tone's gain
read 12.024 dB with the channel's options against 11.815 dB at the reltol
1e-4 reference, while the output's amplitude differed by 0.06% only. Read at
the edge, the input's fit depends on where the solver puts its timepoints
inside the kick. The input's fit from the same records, read at the edge
and a quarter clock period earlier, is given below.

.. list-table::
   :header-rows: 1

   * - Record
     - At the edge (mV)
     - A quarter period earlier (mV)
     - Difference (dB)
   * - 1 MHz tt, reference
     - 99.950
     - 100.139
     - -0.016
   * - 1 MHz tt, chosen options
     - 97.439
     - 100.134
     - -0.237
   * - 1 MHz ss_cold, chosen options
     - 99.662
     - 100.171
     - -0.044
   * - 500 kHz ss_cold_lowrc
     - 98.244
     - 100.008
     - -0.155
   * - 500 kHz ff_cold_highv
     - 97.998
     - 100.005
     - -0.176
   * - 500 kHz ss_hot_lowv
     - 97.211
     - 100.044
     - -0.250

The 500 kHz records are the tone runs of ``make crossings`` on the extracted
macro (commit f2ee734), the 1 MHz ones those of ``make accuracy_hf`` on the
same commit. The input is now read a quarter clock period before each
edge, in the middle of phase 1, where the kick has settled and the pins
carry the source's 100 mV less the 1 kOhm's share. Every gain that the
benches refer to the input therefore reads 0.15 to 0.25 dB lower than before
at 500 kHz, and the supply rejection by the same amount. The 50 kHz gain
rows kept their margins (section 5 of the datasheet gives the new figures).
Read again from the same 1 MHz records, the tone's gain is 11.800 and
11.795 dB at tt and 11.813 and 11.828 dB at ss_cold, reference and chosen,
within the accuracy record's 0.02 dB. ``make accuracy`` at 500 kHz on the
extracted macro after the change is note 51.

50. Sample times scattered by the solver's timepoints
=====================================================

At ff, -20 C, 1.98 V the crossings' tone read a steady-state HD3 of
-73.62 dBc from the fit and -75.75 dBc from the Hann FFT of the same
samples, 2.13 dB apart against the project's 2 dB (``make crossings`` on
the extracted macro, commit f2ee734). A 300-period record of the same
corner (``signoff sim signoff/outside/sigzbp_outside.toml tone --corner
ff_cold_highv --samples 0 --at periods=300``) widened the gap to 2.79 dB
with no ring left, so the ring was not the cause. The fit took each sample
at the falling edge of smp as found by interpolating between the solver's
timepoints, and those edges scattered by 1.7 ns rms about the clock's
period. With 0.4 V of carrier that scatter is 0.2 mV of error, three
times the third harmonic, and the fit spread it over its terms, while the
FFT assumes a fixed period. The same 20 samples fitted at uniform times
read -75.73 dBc, the FFT's figure.

The samples now take their times from the straight line through the
edges, since every bench's clock is periodic, and a record whose edges
skip, repeat or stray by more than 2% of a period from that line fails.
Read again from the same records, ff_cold_highv's fit gives -75.77 dBc
against the FFT's -75.75 dBc, and the 300-period record -75.76 dBc against
-75.72 dBc. The other crossings moved by less than 0.01 dB, and the
ring-down's fo and Q by nothing in the fourth digit.

51. Supply rejection's accuracy on the macro
============================================

``make accuracy`` was run again at 500 kHz on the extracted macro (commit
d9cdb50, whose circuit is that of the sign-off of commit c0cefea). Every
figure of the chosen options lies within its tolerance of the reltol 1e-4
reference except the rejection of mismatch sample 2, which reads 1.27 dB
lower at ss_cold (65.47 against 66.74 dB) and 1.15 dB lower at tt (66.80
against 67.94 dB), against 1 dB. Sample 1, the lowest at both corners,
moves by 0.24 dB at most, gain and function by 0.003 dB, fo by 0.009%, Q by
0.006% and HD3 by 0.74 dB. The options of the first sign-off (reltol 1e-3,
default trtol) move the same tt sample by +6.8 dB, so the samples with the
smallest leak, a few microvolts, are the ones that the solver's options
move. The errors of the chosen options lower the figure, and the sample
that sets each corner's worst rejection is within its tolerance, so no row's
verdict depends on them, but the record misses its own tolerance and stands
in the open items (``accuracy_rejection``). On the extracted leaves with
estimated wires the same record was within (note 31). No attempt at a fix
yet; a tighter trtol for the supply deck alone is the first to try, at the
cost of CI time.

