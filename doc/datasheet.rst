===========================================================
sigzbp: 50 kHz switched-capacitor band-pass front end
===========================================================

1. Description
==============

sigzbp is a fully differential switched-capacitor band-pass filter for the
bioimpedance channel of a wearable chip on SKY130 (sky130A). It selects the
50 kHz excitation carrier with 12 dB of gain and a Q of 6, sampled at
500 kHz, and drives a 1 pF sampling ADC. It runs from the 1.62 to 1.98 V
supply of the chip's digital core, so supply rejection sets the design. Every
supply path is kept common-mode: the clock drivers, the bias and vcm act on
both halves alike, every branch is switched bottom plate first with delayed
phases, vcm is built from the reference current instead of a supply divider,
and power-down holds every capacitor plate at vss.

The filter is the high-Q biquad of Johns and Martin (Analog Integrated Circuit
Design, chapter "Switched-Capacitor Circuits", section on biquads) with
k1 = 0, designed by a prewarped bilinear transform with fo/fs = 1/10. Both
integrators take charge in phase 1, and every switched branch samples in
phase 2. The capacitor ratios are computed from the netlist's own branches and
corrected for the OTA's finite gain, so fo, Q and gain land untrimmed.

The same circuit serves the 5 kHz and 100 kHz carriers of multi-frequency
bioimpedance analysis with fo = fs/10, clocked at 50 kHz and at 1 MHz. In
the 100 kHz mode the hf input raises both OTAs' bias so that they settle in
the shorter phases (section 4.4).

Every figure below names the run that made it and says whether it comes from
the transistors or from the real-number model. The channel's benches
(ring-down, tone, channel, supply, current and the carrier modes' decks)
simulate the flat extraction of the drawn macro, with the wiring between the
cells, and the block benches (noise, stability, start-up, the model's block
runs and each cell's own rows) the extracted netlist of each cell. Records
made before the macro was drawn, with estimated wires between the extracted
cells, or before the cells were drawn, say so.

2. Features
===========

- Centre frequency 49.92 to 50.04 kHz and ring-down Q 6.42 to 6.46 over
  process, 1.62 to 1.98 V and -20 to 85 C, untrimmed, on the extracted macro
- Passband gain 11.84 to 11.97 dB at 50 kHz
- Supply rejection of 58.6 dB or more for a 20 mV, 50 kHz supply tone, worst
  over corners and four mismatch samples at each
- HD3 of -76.8 dBc or better at 200 mVpp differential input, in the steady
  state
- 209.7 uA at 1.8 V and 27 C, 5.9 nA in power-down
- Input-referred noise of 75.0 uVrms or less over 40 to 60 kHz (estimate)
- 5 kHz and 100 kHz carrier modes on the same circuit, clocked at 50 kHz and
  1 MHz, with fo, Q and gain held at every corner and crossing
- One drawn macro of 928.58 x 445.2 um (0.413 mm2) on met1 to met4, with its
  LEF blocking met5 over the whole outline
- Real-number SystemVerilog model (``sv/sigzbp_model.sv``) whose centre
  frequency agrees with the transistors within 0.17% at every corner

3. Block diagram and ports
==========================

The channel is built from six subcircuits, one a file under ``spice/``.

::

          vdd 1.62-1.98 V (shared with the digital core)
                          |
    pd ----+---> sigzbp_ref ---- ib1, ib2, vcm ------------------------+
           |                                                           |
    clk ---+---> sigzbp_clkgen -- p1 p1d p2 p2d and complements -------+----> smp (ADC clock)
                                                                       |
    inp/inn --+-- k2 (unswitched) --> OTA1 + SC CMFB --[k5]--> OTA2 + SC CMFB --> outp/outn --> 1 pF ADC load
              |                        ^                      ^                 |
              +-- k3 (unswitched) -----|----------------------+                 |
                                       +--- [k4 + k6], [k6 delayed] ------------+

The blocks are listed in the table below.

.. list-table::
   :header-rows: 1

   * - Cell
     - Contents
     - View in the runs below
   * - sigzbp_ref
     - beta-multiplier reference with start-up and power-down, vcm from the
       reference current, hf units
     - extracted layout (capacitance)
   * - sigzbp_ota
     - folded-cascode OTA with switched-capacitor CMFB, common-centroid input
       pair
     - extracted layout (capacitance)
   * - sigzbp_clkgen
     - non-overlapping two-phase generator with delayed phases and smp
     - extracted layout (capacitance)
   * - sigzbp_scnet
     - transmission gates, cap_mim_m3_1 array with its dummy ring, reset
       gates and pd inverters
     - extracted layout (capacitance)
   * - sigzbp_biquad
     - one sigzbp_scnet and two sigzbp_ota, read by the design script
     - not simulated
   * - sigzbp
     - the macro: reference, clock generator, network and both OTAs with
       the wiring between them
     - extracted layout (capacitance), in every channel bench

The top cell ``sigzbp`` has the ports below. The LEF's pins are on the
edge of the macro, each on the metal of its own wire (section 5.12).

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd
     - supply
     - 1.62 to 1.98 V, shared with the digital core
   * - vss
     - supply
     - ground, the only substrate tie
   * - inp, inn
     - input
     - carrier from the sensing electrodes, capacitively coupled
   * - outp, outn
     - output
     - filtered carrier, valid at the end of phase 1, for 1 pF on each side
   * - clk
     - input
     - fs = 10 fo: 500 kHz for the 50 kHz carrier, 50 kHz and 1 MHz in the
       other modes, 50% duty, CMOS levels, phase 1 follows clk high
   * - smp
     - output
     - ADC sampling clock, high in phase 1
   * - pd
     - input
     - power-down, active high
   * - hf
     - input
     - high in the 100 kHz mode, raises both OTAs' bias

4. Operation
============

4.1 Clock and sampling
----------------------

clk runs at 500 kHz with a 50% duty cycle. The clock generator makes two
non-overlapping phases and a copy of each that is delayed by a few
nanoseconds. The early copy opens the summing-node switches and the delayed
copy the output-side switches, so the charge that the switches inject does
not depend on the signal. Both integrators take charge in phase 1, which
follows clk high.

The output is valid at the end of phase 1. smp is high in phase 1, and the
ADC must sample ``outp - outn`` on the falling edge of smp. Phase 1 outlasts
clk high, because the clock generator delays the falling edge of clk by 45
to 90 ns to give the integrating phase more of the period (design note 39),
so smp falls 52 to 131 ns after clk over the corners and crossings (design
review section 11). The edge leads the rise of phase 2 by 8.3 ns or more,
the least at ff, -20 C and 1.98 V (drawn clock generator, sections 5.6 and
5.10). Each output may carry a 1 pF sampling capacitor, which the benches
connect through a transmission gate while smp is high.

4.2 Power-down and start
------------------------

While pd is high the reference and both OTAs are off, vcm is pulled to vss,
and the reset gates hold both plates of every integrating capacitor at vcm,
so at vss. The channel therefore leaves power-down with no differential
charge to ring out. After pd falls the reference starts, the CMFB brings
both integrators to vcm, and the benches read the output from 10 us after the
release. The reference current after a slow supply ramp and after pd is
released is 7.46 to 14.7 uA (section 5.2).

4.3 Electrode interface
-----------------------

inp and inn reach only the unswitched k2 and k3 capacitors (7.6 pF a side in
all), so the input is capacitive, draws no DC current and blocks the
electrodes' DC offset (the filter has zero gain at DC). The benches drive it
through 1 kOhm a side, and the channel bench adds a 50 mV electrode offset.
The input is not sampled by a switch, but the filter is a sampled system, so
a tone near 450 kHz (the clock rate less the carrier) aliases onto the carrier
with nearly the passband gain (sections 5.13 and 7). The electrode network or an RC
ahead of the channel must attenuate such interference.

4.4 Carrier modes
-----------------

The filter's frequencies scale with its clock, so the mode is the clock.
Every ratio, Q and the passband gain stay as at 500 kHz, fo and its window
scale with fs, and every time (decay, start-up, the benches' records) scales
with the clock period. The modes are listed below.

.. list-table::
   :header-rows: 1

   * - Carrier
     - clk
     - hf
     - Decay time constant
   * - 5 kHz
     - 50 kHz
     - low
     - 408 us
   * - 50 kHz
     - 500 kHz
     - low
     - 40.8 us
   * - 100 kHz
     - 1 MHz
     - high
     - 20.4 us

At 1 MHz a phase lasts about 0.5 us, in which the OTAs at the 50 kHz bias do
not settle at the slow corners. The clock generator holds phase 1 longer than
phase 2 by 45 to 90 ns, and hf high adds a top-up to each reference output
that fades where the reference is already high: 4.44 uA at ss_cold, 2.31 uA
at tt and 0.44 uA at ff_hot (design notes 39 and 40). At 5 kHz a phase lasts 10 us, and the common-mode loops settle in
about 14 clock periods whatever the clock, so the output should be read from
25 periods (0.5 ms) after pd falls.

5. Electrical characteristics
=============================

5.1 Conditions
--------------

The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C, slow process, high
R and C) and ff_hot (1.98 V, 85 C, fast process, low R and C). The figures of
sections 5.2 to 5.4 come from ``signoff run signoff/sigzbp.toml`` on commit
c0cefea, which ended SIGNOFF PASS, unless a row names another run. The
channel's benches simulate the extracted macro, and the block benches
(noise, stability, start-up and the model's block runs) each cell's own
extraction. Supply rejection takes four fixed-seed mismatch samples at each
corner, and the table gives the worst.

5.2 Specification
-----------------

Every row of the specification is listed below at every corner with its
limit. Every binding row is met.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Unit
   * - Carrier gain, sensor model to ADC load
     - 11.5 to 12.5
     - 11.89
     - 11.83
     - 11.96
     - dB
   * - Centre frequency, ring-down fit
     - 48.5 to 51.5
     - 50.03
     - 49.92
     - 50.04
     - kHz
   * - Q, ring-down fit
     - 5 to 7
     - 6.42
     - 6.46
     - 6.43
     -
   * - Passband gain at 50 kHz
     - 11.5 to 12.5
     - 11.90
     - 11.84
     - 11.97
     - dB
   * - HD3 at 200 mVpp differential, steady state
     - at most -55
     - -79.7
     - -76.8
     - -92.0
     - dBc
   * - Supply rejection, 20 mV at 50 kHz, worst of 4 samples
     - at least 40 (stretch 55)
     - 63.7
     - 60.7
     - 58.6
     - dB
   * - Input-referred noise, 40 to 60 kHz, estimate
     - at most 80 (stretch 50)
     - 66.4
     - 59.0
     - 75.0
     - uVrms
   * - Supply current, clocks running
     - at most 250 at tt
     - 209.7
     - 146.4
     - 312.5
     - uA
   * - OTA differential phase margin, worst configuration
     - at least 60
     - 78.0
     - 80.4
     - 75.4
     - deg
   * - OTA common-mode phase margin, worst configuration
     - at least 45
     - 91.0
     - 89.6
     - 91.5
     - deg
   * - Reference current after ramp and after pd
     - at least 5
     - 10.25
     - 7.46
     - 14.73
     - uA
   * - Model centre frequency against transistors
     - at most 1
     - 0.002
     - 0.170
     - 0.002
     - %

The supply current at ss_cold and ff_hot comes from the 50 kHz tone runs of
the same sign-off (section 5.4), because the row binds at tt alone. The
noise figure is an estimate from the OTAs' .noise and the folded kT/C of
every switched capacitor, because ngspice has no periodic noise analysis and
its devices are silent in a transient. The noise stretch aim of 50 uVrms is
missed at every corner. Every gain reads 0.15 to 0.25 dB lower than in the
records made before commit ffe8056, which read the input at the switches'
kick (design note 49).

HD3 is fitted over the whole carrier cycles from five ring time constants
after pd falls, with the start-up ring's frequency and Q held at the whole
record's fit (design note 42), and the samples take their times from the
clock's line (design note 50). The table below gives that figure beside a
Hann-windowed FFT of the same samples, whose difference from the fit is the
project's row hd3_agree (at most 2 dB), and the fit over the whole record
from 20 us after pd falls, which the start-up ring sets.

.. list-table::
   :header-rows: 1

   * - Corner
     - Steady fit (dBc)
     - Hann FFT (dBc)
     - Difference (dB)
     - Whole record (dBc)
   * - tt
     - -79.69
     - -79.78
     - -0.09
     - -73.59
   * - ss_cold
     - -76.76
     - -76.78
     - -0.02
     - -79.67
   * - ff_hot
     - -91.96
     - -92.38
     - -0.43
     - -72.78

The crossings of section 5.6 give the same comparison at seven more
corners. ss_cold is the worst corner, 21.8 dB inside the limit.

5.3 Rows of the project
-----------------------

The project adds the rows below, each with its own reason. The channel's
rows come from the same sign-off as section 5.2, and the cells' rows from
``signoff run`` on each cell's configuration on the same tree (the OTA's
gain on commit 5dc45ad, with the drawn reference biasing it; the
reference's on commit 0011408; the clock generator's on commit d02902d, its
phase lines loaded by the macro's extracted wiring; the network's in the
clean-clone CI of commit af40339, whose network is unchanged). Each cell's
configuration also requires zero DRC errors in KLayout and Magic and an
LVS match in netgen, and all four end SIGNOFF PASS.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Unit
   * - Reference current, ceiling
     - at most 20
     - 10.25
     - 7.46
     - 14.73
     - uA
   * - HD3, steady fit against Hann FFT
     - -2 to 2
     - -0.09
     - -0.02
     - -0.43
     - dB
   * - OTA DC gain at vcm +-0.2 V of output, hf low
     - at least 66
     - 76.8
     - 75.2
     - 77.6
     - dB
   * - OTA DC gain at vcm +-0.2 V of output, hf high
     - at least 66
     - 77.0
     - 76.1
     - 77.5
     - dB
   * - OTA DC gain at vcm, model's block run
     - at least 66
     - 77.3
     - 75.5
     - 79.0
     - dB
   * - Network charge ratio against the drawn ratio, worst branch
     - at most 0.1
     - 0.067
     - 0.069
     - 0.070
     - %
   * - Network charge ratio, p half against n half, worst branch
     - at most 0.05
     - 0.005
     - 0.002
     - 0.006
     - %
   * - Reference output current, drawn reference alone
     - 5 to 20
     - 10.25
     - 7.46
     - 14.73
     - uA
   * - Clock generator's smallest gap, 500 kHz and 1 MHz
     - 5 to 25
     - 8.86
     - 13.68
     - 7.00
     - ns
   * - Clock generator's largest delay, 500 kHz and 1 MHz
     - at most 25
     - 4.15
     - 7.97
     - 2.77
     - ns
   * - 5 kHz carrier: centre frequency
     - 4.85 to 5.15
     - 5.003
     - 5.002
     - 5.004
     - kHz
   * - 5 kHz carrier: Q
     - 5 to 7
     - 6.42
     - 6.42
     - 6.43
     -
   * - 5 kHz carrier: passband gain
     - 11.5 to 12.5
     - 12.05
     - 12.01
     - 12.08
     - dB
   * - 100 kHz carrier: centre frequency
     - 97 to 103
     - 99.83
     - 98.74
     - 100.03
     - kHz
   * - 100 kHz carrier: Q
     - 5 to 7
     - 6.47
     - 6.68
     - 6.43
     -
   * - 100 kHz carrier: Q of the tone's fitted ring
     - at most 6.86
     - 6.46
     - 6.79
     - 6.41
     -
   * - 100 kHz carrier: passband gain
     - 11.5 to 12.5
     - 11.80
     - 11.83
     - 11.85
     - dB
   * - 100 kHz carrier: supply current, hf high
     - at most 350
     - 257.5
     - 224.4
     - 331.6
     - uA

The OTA's own row also holds at its fourth locked corner, ff_hot_lowv (ff,
85 C, 1.62 V), at 70.7 dB with hf low and 70.3 dB with hf high. The row of
the tone's fitted ring at 100 kHz was added after the sign-off of commit
c0cefea, from whose records its figures are read; it keeps Q 2% from its
limit of 7 as the plan asks, and misses at ss, 85 C, 1.62 V (section 5.6).
The mode rows run on the same extracted macro as the specification's rows.

The model's gain row catches a bias slip that costs the OTA its gain
while the channel's rows still hold (section 8).

5.4 Supply current
------------------

The supply current of the whole channel is given below. The current bench
runs the clocks, then raises pd, and the tone benches read the current over
their last 40 periods with the carrier at the input. With hf high a top-up
that fades where the reference is already high is added to each OTA's bias
(design note 40).

.. list-table::
   :header-rows: 1

   * - Corner
     - 5 kHz carrier
     - 50 kHz carrier
     - 100 kHz carrier, hf high
     - Power-down, hf low
   * - tt
     - 206.1 uA
     - 209.7 uA
     - 257.5 uA
     - 5.9 nA
   * - ss_cold
     - 143.3 uA
     - 146.4 uA
     - 224.4 uA
     - 0.40 nA (commit 155e331)
   * - ff_hot
     - 307.8 uA
     - 312.5 uA
     - 331.6 uA
     - 964 nA (commit 155e331)

Power-down current is leakage. At ff_hot it is close to 1 uA, almost all of
it in the wide low-threshold devices of the OTAs and the reference. With hf
held high in power-down the top-up's generator is off and its mirrors leak
into the bias lines, which raises it to 8.6 nA at tt and 1029 nA at ff_hot
(design review HW8), so hf should be low in power-down. The current with hf
high is over the 330 uA that would keep the demodulator's 20 uA at ff_hot
by 1.6 uA (open item ``hf_current_iq``).

5.5 Mismatch
------------

``make mismatch`` ran 16 fixed-seed samples of the supply bench at ss_cold and
8 samples of the ringdown and tone benches at tt on the extracted macro of
commit c4285f4, whose circuit is that of the sign-off. Every sample meets
every row. The table below gives the spread.

.. list-table::
   :header-rows: 1

   * - Figure
     - Samples
     - Lowest
     - Mean
     - Spread (1 sigma)
     - Highest
   * - Supply rejection at ss_cold (dB)
     - 16
     - 57.18
     - 63.91
     - 2.62
     - 67.61
   * - fo at tt (kHz)
     - 8
     - 50.024
     - 50.028
     - 0.002
     - 50.030
   * - Q at tt
     - 8
     - 6.423
     - 6.424
     - 0.001
     - 6.426
   * - Passband gain at tt (dB)
     - 8
     - 11.88
     - 11.90
     - 0.007
     - 11.91
   * - HD3 at tt, steady state (dBc)
     - 8
     - -80.17
     - -79.81
     - 0.24
     - -79.52

The extracted macro draws the mismatch of every capacitor unit on its own,
so the ratios average over the units, and fo and Q spread far less than in
the earlier record on the schematic network, where each branch took one
draw (0.040 kHz and 0.006 for fo and Q). The lowest rejection, 57.18 dB, is
2.2 dB above the stretch aim of 55 dB. At fs = 1 MHz and ss_cold two of four
fixed-seed samples read the tone's fitted ring at Q 6.95 (design review
HW4, open item ``q_100k_mismatch``).

5.6 Crossings of the ranges
---------------------------

``make crossings`` ran every bench that CI runs (start-up, stability, clock
generator, ring-down, tone, noise, the 100 kHz ring-down and tone, and the
supply bench on two mismatch samples) and the OTA's gain bench with hf low
and high once at each crossing of the ranges, on the extracted macro of
commit c4285f4. The table below, written by the target, gives every row at
every crossing, worst of the samples and of hf low and high. The crossings
are ss_cold_lowrc (ss, -20 C, 1.62 V, low R and C), ss_hot_lowv (ss, 85 C,
1.62 V, high R and C), ss_hot_lowv_lowrc (the same with low R and C),
ff_hot_lowv_lowrc and ff_hot_lowv_highrc (ff, 85 C, 1.62 V), ss_cold_highv
(ss, -20 C, 1.98 V, high R and C) and ff_cold_highv (ff, -20 C, 1.98 V, low
R and C).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Unit
     - ff_cold_highv
     - ff_hot_lowv_highrc
     - ff_hot_lowv_lowrc
     - ss_cold_highv
     - ss_cold_lowrc
     - ss_hot_lowv
     - ss_hot_lowv_lowrc
   * - fo
     - >= 48.5 and <= 51.5
     - kHz
     - 50.04 pass
     - 50 pass
     - 50.04 pass
     - 49.98 pass
     - 50.03 pass
     - 49.99 pass
     - 50.04 pass
   * - fo_100k
     - >= 97 and <= 103
     - kHz
     - 100.1 pass
     - 98.86 pass
     - 100 pass
     - 99.6 pass
     - 99.87 pass
     - 98.21 pass
     - 99.92 pass
   * - gain
     - >= 11.5 and <= 12.5
     - dB
     - 11.94 pass
     - 11.86 pass
     - 11.92 pass
     - 11.86 pass
     - 11.88 pass
     - 11.85 pass
     - 11.9 pass
   * - gain_100k
     - >= 11.5 and <= 12.5
     - dB
     - 11.87 pass
     - 11.77 pass
     - 11.79 pass
     - 11.81 pass
     - 11.8 pass
     - 11.78 pass
     - 11.77 pass
   * - hd3
     - <= -55
     - dBc
     - -75.77 pass
     - -88.21 pass
     - -90.47 pass
     - -74.96 pass
     - -79.84 pass
     - -84.21 pass
     - -79.97 pass
   * - hd3_agree
     - >= -2 and <= 2
     - dB
     - 0.01884 pass
     - -0.4302 pass
     - -0.6167 pass
     - 0.05456 pass
     - -0.01872 pass
     - -0.512 pass
     - -0.456 pass
   * - idd_hf
     - <= 350
     - uA
     - 292.4 pass
     - 225.8 pass
     - 320.9 pass
     - 236.1 pass
     - 306.6 pass
     - 234.4 pass
     - 329.5 pass
   * - noise
     - <= 80
     - uVrms
     - 61.92 pass
     - 71.81 pass
     - 74.83 pass
     - 59.41 pass
     - 61.7 pass
     - 71.92 pass
     - 74.79 pass
   * - noise_stretch (stretch)
     - <= 50
     - uVrms
     - 61.92 MISS
     - 71.81 MISS
     - 74.83 MISS
     - 59.41 MISS
     - 61.7 MISS
     - 71.92 MISS
     - 74.79 MISS
   * - ota_gain_crossing
     - >= 66
     - dB
     - 77.26 pass
     - 75 pass
     - 70.31 pass
     - 76.34 pass
     - 75.87 pass
     - 74 pass
     - 65.2 MISS
   * - q
     - >= 5 and <= 7
     -
     - 6.425 pass
     - 6.427 pass
     - 6.421 pass
     - 6.433 pass
     - 6.425 pass
     - 6.436 pass
     - 6.421 pass
   * - q_100k
     - >= 5 and <= 7
     -
     - 6.431 pass
     - 6.62 pass
     - 6.433 pass
     - 6.499 pass
     - 6.485 pass
     - 6.75 pass
     - 6.454 pass
   * - rejection
     - >= 40
     - dB
     - 61.28 pass
     - 64.82 pass
     - 63.71 pass
     - 64.1 pass
     - 60.72 pass
     - 63.84 pass
     - 64.97 pass
   * - rejection_mismatch
     - >= 55
     - dB
     - 61.28 pass
     - 64.82 pass
     - 63.71 pass
     - 64.1 pass
     - 60.72 pass
     - 63.84 pass
     - 64.97 pass
   * - rejection_stretch (stretch)
     - >= 55
     - dB
     - 61.28 pass
     - 64.82 pass
     - 63.71 pass
     - 64.1 pass
     - 60.72 pass
     - 63.84 pass
     - 64.97 pass
   * - ring_q_100k
     - <= 6.86
     -
     - 6.418 pass
     - 6.67 pass
     - 6.425 pass
     - 6.539 pass
     - 6.458 pass
     - 6.899 MISS
     - 6.477 pass
   * - stability
     - >= 60
     - deg
     - 78.12 pass
     - 76.99 pass
     - 75.19 pass
     - 80.09 pass
     - 78.88 pass
     - 78.18 pass
     - 76.41 pass
   * - stability_cm
     - >= 45
     - deg
     - 91.28 pass
     - 90.67 pass
     - 91.58 pass
     - 90.5 pass
     - 89.35 pass
     - 89.83 pass
     - 91.61 pass
   * - startup
     - >= 5
     - uA
     - 10.63 pass
     - 9.695 pass
     - 14.65 pass
     - 7.505 pass
     - 11.48 pass
     - 10.41 pass
     - 15.91 pass
   * - startup_ceiling
     - <= 20
     - uA
     - 10.63 pass
     - 9.695 pass
     - 14.65 pass
     - 7.505 pass
     - 11.48 pass
     - 10.41 pass
     - 15.91 pass

Every row of the specification holds at every crossing. Two rows of the
project's own miss, each at one crossing, and stand in the open items: the
tone's fitted ring at 100 kHz at ss_hot_lowv (Q 6.90 against 6.86, with its
ring-down at 6.75, ``q_100k_ring_margin``) and the OTA's gain at +-0.2 V of
output at ss_hot_lowv_lowrc (65.2 dB with hf high and 65.35 dB with hf low
against 66 dB, ``ota_gain_hot_lowrc``). The clock generator's bench at the
crossings reads its smallest gap at ff_cold_highv, 5.67 ns against 5 ns,
with the smp lead 8.28 ns there, and its largest delay at ss_hot_lowv,
7.29 ns against 25 ns.

5.7 Model agreement
-------------------

The model bench simulates the OTA alone for its DC gain, transconductance,
slew current and input and output capacitance, measures every branch of the
extracted network with its phases held, runs a transistor ring-down on the
extracted macro, and runs the model's ring-down on the same clock edges.
The figures below come from the model bench of the sign-off run of section
5.2.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - fo, transistors (kHz)
     - 50.020
     - 49.918
     - 50.032
   * - fo, model (kHz)
     - 50.020
     - 50.002
     - 50.031
   * - fo error (%)
     - 0.002
     - 0.170
     - 0.002
   * - Q, transistors
     - 6.426
     - 6.460
     - 6.428
   * - Q, model
     - 6.423
     - 6.425
     - 6.426
   * - OTA DC gain at vcm (dB)
     - 77.3
     - 75.5
     - 79.0
   * - OTA DC gain at vcm +-0.2 V (dB)
     - 76.8
     - 75.2
     - 77.6
   * - OTA transconductance, one side (uS)
     - 334.8
     - 266.7
     - 426.5
   * - OTA slew current, one side (uA)
     - 14.9
     - 10.5
     - 22.0
   * - OTA input capacitance, one side (fF)
     - 1538
     - 1553
     - 1532
   * - OTA output capacitance, one side (fF)
     - 424
     - 463
     - 390

At ss_cold the transistors ring 0.17% lower than the model. The model's
single-pole settling leaves out the transmission gates' resistance, which is
highest at ss_cold.

5.8 Area
--------

The table below gives the bounding box of each drawn cell and of the macro,
as the layout scripts report them on commit c0cefea; the macro's is its
LEF's size.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Area (um2)
     - Plan (um2)
   * - sigzbp_ref
     - 93.0 x 127.3
     - 11 839
     - 9 000
   * - sigzbp_clkgen
     - 89.9 x 35.6
     - 3 202
     - 3 000
   * - sigzbp_ota, each of two
     - 101.8 x 205.1
     - 20 876
     - 21 000
   * - sigzbp_scnet
     - 438.0 x 397.6
     - 174 160
     - 130 000
   * - Leaves together
     -
     - 230 953
     -
   * - sigzbp, the macro
     - 928.58 x 445.2
     - 413 404
     - 320 000

The network holds 884 units of 7 x 7 um at a pitch of 8.48 um, the ring of
dummies around each half and the columns' own dummies, and two switch blocks
a half with their tracks. It is over its budget because columns of unequal
length leave dummies beside them and the switch blocks and channels take 36%
of the height (open item ``scnet_area``). The reference grew from
91.4 x 103.2 um with the hf top-up's generator and its poly resistor
(design note 40), and the clock generator from 77.7 x 32.7 um with the
stretch of phase 1 (design note 39). The macro is 0.413 mm2 against the
plan's 0.32 mm2, because each OTA is turned a quarter so that both its
inputs face the network, which makes it 205.1 um wide, and the network is
placed as drawn (open item ``macro_area``, design note 44). Area does not
bind.

5.9 Switched-capacitor network
------------------------------

The network is drawn by ``layout/sigzbp_scnet.py`` from the unit counts that
the design script writes into ``spice/sigzbp_caps.spice``. Each half is an
array of columns, one branch a column, each column centred on the half's
centre row and mirrored about its centre line, so that every branch's
centroid lies within 0.4 um of the half's centre. Odd whole units and the
fractional units sit on the centre row. The n half is the mirror image of the
p half about the channel's axis. Top plates leave each column toward the axis,
where the summing-side gates and the phase lines are, and bottom plates leave
toward the outer edge, where the driven-side gates are. Where a top-plate
wire passes over another net, a ground strip lies between them.

The network's own configuration simulates its extracted netlist alone, with
its summing nodes held at vcm. The table below gives the charge ratio of each
branch to its integrating capacitor against the drawn ratio (sign-off run of
sigzbp_scnet in the clean-clone CI of commit 2ad2a68, extracted layout).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - Worst ratio error
     - 0.1%
     - 0.067%
     - 0.069%
     - 0.070%
   * - Worst p-n difference
     - 0.05%
     - 0.005%
     - 0.002%
     - 0.006%

Magic's extraction gives the wiring of each summing node outside its own
branches in the table below (``make extracted`` after the halves were made
exact mirror images, design review AC1,
``python/sigzbp/scnet_extracted.txt``). The design script takes these
figures when it corrects the ratios. ``make signoff`` writes the table again
from the layout as built, and the network's sign-off fails if it differs from
the committed one.

.. list-table::
   :header-rows: 1

   * - Node
     - Wiring (fF)
     - Largest phase-line coupling (fF)
   * - s1p, s1n
     - 122.0, 122.0
     - 0.38, 0.38 (p1_b)
   * - s2p, s2n
     - 95.8, 95.8
     - 0.29, 0.29 (p1_b)

The plan budgets 80 fF a summing node with halves within 3%, and 2 fF of
phase-line coupling with halves within 10%. The wiring misses its budget and
stands in the open items (``scnet_summing_wiring``). Almost all of it is to
ground, and coupling to any other signal is 2.9 fF at most (design note 29).

The drawn network is shown below (``make layout`` from the GDS).

.. image:: sigzbp_scnet_layout.png
   :alt: sigzbp_scnet, drawn layout

5.10 Reference and clock generator
----------------------------------

The reference is drawn by ``layout/sigzbp_ref.py``. The K = 4 group and its
unit device form one row with the unit at the centre, and the output, vcm,
hf and core pfets are half units in two rows, the second the first reversed,
so every mirror's centroid lies on the array's centre. The two poly
resistors lie side by side between dummies tied to vss, and the MIM
capacitors sit over the rows. The hf top-up's generator, a Vgs held across
four poly segments above the dummies by a follower, less a share of the
reference, has a row of its own, and the cell is 93.0 x 127.3 um. Its own
configuration runs the start-up bench on the extracted reference alone (a
1 ms supply ramp from 0 V, a pd pulse, then hf raised). The table below
gives its figures from ``signoff run signoff/sigzbp_ref.toml``, extracted
layout, on commit 0011408.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - Output current after ramp and after pd (uA)
     - 5 to 20
     - 10.25
     - 7.46
     - 14.73
   * - Output current with hf high (uA)
     - none
     - 12.57
     - 11.90
     - 15.16
   * - Top-up with hf high (uA)
     - none
     - 2.31
     - 4.44
     - 0.44
   * - vcm (V)
     - none
     - 0.813
     - 0.785
     - 0.874

The clock generator is drawn by ``layout/sigzbp_clkgen.py``. Phase 1 is the
mirror image of phase 2 about the clock gating, the p and p_b drivers of each
phase are mirror images about their supply stripe, and the delay MIMs of each
half share one vss plate. Ahead of the gating, a slow pfet into a gate
capacitor delays the falling edge of clk, so phase 1 is longer than phase 2
by about 60 ns at tt, 90 ns at ss_cold and 45 ns at ff_hot (design note
39), and the cell is 89.9 x 35.6 um. Its own configuration drives it at
500 kHz and 1 MHz, each phase line loaded by the gates of the extracted
network's and OTAs' switches on it (112 to 205 fF) and the wiring that
the macro's extraction adds to it (41 to 336 fF), both in
``benches/clkgen_loads.inc``. The table below gives its figures from
``signoff run signoff/sigzbp_clkgen.toml`` on commit d02902d, extracted
layout, worst of both clocks.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - Smallest non-overlap gap (ns)
     - 5 to 25
     - 8.86
     - 13.68
     - 7.00
   * - Delay of the delayed phases (ns)
     - at most 25
     - 4.15
     - 7.97
     - 2.77
   * - Skew of a phase and its complement (ns)
     - none
     - 0.29
     - 0.42
     - 0.18
   * - smp lead on phase 2 (ns)
     - none
     - 13.0
     - 19.7
     - 10.3
   * - Supply current at 500 kHz / 1 MHz (uA)
     - none
     - 3.7 / 7.5
     - 3.2 / 6.3
     - 5.9 / 10.8

The delay misses the plan's 3 ns at tt and ss_cold, which stands in the
open items. The crossings of section 5.6 run the same bench at seven more
corners.

.. image:: sigzbp_ref_layout.png
   :alt: sigzbp_ref, drawn layout

.. image:: sigzbp_clkgen_layout.png
   :alt: sigzbp_clkgen, drawn layout

5.11 Carrier modes
------------------

The table below gives each mode at each corner on the extracted macro. fo,
Q, gain and the supply current come from the sign-off run of section 5.2
(ring-down and an 80-period tone at 100 kHz, a 150-period tone at 5 kHz,
the 50 kHz figures from the channel's own benches). HD3 from the steady
state and supply rejection on two fixed-seed mismatch samples, worst of the
two, come from ``make modes`` on commit c4285f4, whose circuit is that of
the sign-off (HD3 on 150-period tones).

.. list-table::
   :header-rows: 1

   * - Figure
     - Mode
     - tt
     - ss_cold
     - ff_hot
   * - fo (kHz)
     - 5 kHz
     - 5.003
     - 5.002
     - 5.004
   * - fo (kHz)
     - 50 kHz
     - 50.03
     - 49.92
     - 50.04
   * - fo (kHz)
     - 100 kHz
     - 99.83
     - 98.74
     - 100.03
   * - Q, ring-down
     - 5 kHz
     - 6.42
     - 6.42
     - 6.43
   * - Q, ring-down
     - 50 kHz
     - 6.42
     - 6.46
     - 6.43
   * - Q, ring-down
     - 100 kHz
     - 6.47
     - 6.68
     - 6.43
   * - Passband gain (dB)
     - 5 kHz
     - 12.05
     - 12.01
     - 12.08
   * - Passband gain (dB)
     - 50 kHz
     - 11.90
     - 11.84
     - 11.97
   * - Passband gain (dB)
     - 100 kHz
     - 11.80
     - 11.83
     - 11.85
   * - Supply current (uA)
     - 5 kHz
     - 206.1
     - 143.3
     - 307.8
   * - Supply current (uA)
     - 50 kHz
     - 209.7
     - 146.4
     - 312.5
   * - Supply current, hf high (uA)
     - 100 kHz
     - 257.5
     - 224.4
     - 331.6
   * - HD3 at 200 mVpp, steady state (dBc)
     - 5 kHz
     - -79.3
     - -88.8
     - -91.4
   * - HD3 at 200 mVpp, steady state (dBc)
     - 100 kHz
     - -72.8
     - -65.8
     - -87.7
   * - Supply rejection, 20 mV (dB)
     - 5 kHz
     - 63.2
     - 62.2
     - 63.1
   * - Supply rejection, 20 mV (dB)
     - 100 kHz
     - 63.8
     - 59.1
     - 65.1

With hf high the supply current at the crossings is 225.8 to 329.5 uA, the
most at ss, 85 C, 1.62 V with low R and C (section 5.6). Noise is the same
in every mode, because kT/C and the folding of white noise do not depend on
fs. The OTAs' settling at fs = 1 MHz is the limit of the 100 kHz mode at the
slow corners, where HD3 and rejection are lowest. The 5 kHz mode's differential output offset at ff_hot, where the off
switches leak most in its 10 us phases, is 2.06 and 1.51 mV on two
fixed-seed samples against the plan's 10 mV (``make modes``). The real-number
model runs at 500 kHz only.

5.12 Macro
----------

The macro ``sigzbp`` is drawn by ``layout/sigzbp.py`` from the built GDS of
the four leaves. The network sits in the middle, OTA1 and OTA2 on either
side of it, each turned so that its axis lies on the network's axis, and the
clock generator and the reference above and below OTA1 (design note 44).
Phases, bias, vcm, pd and supplies run down the channel between OTA1 and the
network on met4 over a met3 ground, as far past the axis on one side as on
the other, and seven of them cross over the network to OTA2. Each summing
node leaves the network on met2, climbs to met4 on a lane beside its OTA's
input column and drops onto it, the same on both halves (design note 48).
A vdd ring and a vss ring on met3 and met4 surround the macro, and vss alone
taps the substrate. The macro uses met1 to met4.

The LEF, ``build/lef/sigzbp.lef``, is written by Magic from the GDS
(``layout/sigzbp_lef.tcl``). It is 928.58 x 445.2 um with its origin at the
lower left corner. It blocks li1 and met1 to met4 inside the outline and
met5 over the whole of it, so nothing of the chip's is routed over the
channel. Its pins are listed below.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction, use
     - Layer
     - Edge
   * - vdd
     - inout, power
     - met4
     - left, the ring's full height
   * - vss
     - inout, ground
     - met4
     - top
   * - inp, inn
     - input, signal
     - met2
     - left
   * - outp, outn
     - output, signal
     - met2
     - right
   * - clk, smp
     - input and output, signal
     - met4
     - top
   * - pd, hf
     - input, signal
     - met4
     - bottom

The macro's own configuration, ``signoff/sigzbp_macro.toml``, runs DRC in
KLayout and Magic, LVS in netgen, the LEF check, the comparison of the
committed wiring table with one built from this layout, a 60-period
ring-down on the extraction (row macro_fo, 48.5 to 51.5 kHz) and a planted
fault that crosses OTA1's summing-node wires, which LVS refuses. It ends
SIGNOFF PASS on commit c0cefea. Every other row runs on the same extracted
macro in the channel's configuration (section 5.2).

The wiring table ``python/sigzbp/macro_extracted.txt`` (``make
macro_extracted``) holds each net's capacitance in the macro against its
leaves' own, and each phase line's coupling to the summing nodes. The
design script takes the summing nodes' wiring from it and the clock
generator's bench its phase lines' wiring. Its figures are given below
against the plan's budgets (section 5.3 of the plan).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Budget
   * - Wiring that the macro adds to s1p, s1n, s2p, s2n
     - 16.4, 16.3, 15.9, 15.8 fF
     - in the design script
   * - Wiring that the macro adds to the phase lines
     - 41 to 336 fF (p2_b the most)
     - in the clock generator's bench
   * - Largest phase coupling into a summing node
     - 0.718 fF (p1_b into s1n)
     - 2 fF
   * - p and n halves of the phase coupling
     - within 3 aF
     - 10% or 0.1 fF
   * - Largest coupling of any other net that the macro adds
     - 1.66 fF (a plate of OTA1's CMFB capacitor into s1n)
     - 2 fF
   * - p and n halves of the other nets' coupling
     - within 0.098 fF (OTA1's replica fold)
     - 10% or 0.1 fF

The drawn macro is shown below (``make layout`` from the GDS).

.. image:: sigzbp_layout.png
   :alt: sigzbp, drawn layout

5.13 Alias response
-------------------

The input reaches the integrators through unswitched capacitors, but the
filter is a sampled system, so a tone near a multiple of fs folds onto the
carrier. ``make alias`` drives the extracted macro with 20 mVpp tones at
fs - fo, fs + fo, 2 fs - fo and 2 fs + fo and fits the ADC's samples at
the carrier. The table below gives the gain with which each lands on the
carrier, from ``signoff sim signoff/outside/sigzbp_outside.toml alias
--corner tt,ss_cold,ff_hot --samples 0 --at fin=450e3,550e3,950e3,1050e3``
on commit c4285f4, whose circuit is that of the sign-off.

.. list-table::
   :header-rows: 1

   * - Tone
     - tt (dB)
     - ss_cold (dB)
     - ff_hot (dB)
   * - 450 kHz (fs - fo)
     - 9.9
     - 8.8
     - 10.6
   * - 550 kHz (fs + fo)
     - 12.9
     - 12.9
     - 12.8
   * - 950 kHz (2 fs - fo)
     - 14.2
     - 14.1
     - 13.9
   * - 1050 kHz (2 fs + fo)
     - 8.7
     - 8.5
     - 9.4

Every image reaches the carrier with 8.5 to 14.2 dB of gain, as much as
the carrier's own 12 dB, so the channel gives no rejection of its own at
these frequencies. Interference within the carrier's bandwidth of any
multiple of 500 kHz must be filtered ahead of the input, by the electrode
network or an RC. A first-order RC with its corner at 100 kHz takes 13.3 dB
off the 450 kHz image and costs 0.97 dB at the carrier.

6. Typical characteristics
==========================

Each plot is made by a script under ``doc/plots/`` (``make plots``) from the
run named in its title, all on the extracted macro. ``make sweeps`` ran on
commit 6e7ba1a, the sign-off run is that of commit c0cefea, and ``make
mismatch`` ran on commit c4285f4, all three on the same circuit.

The ring-down below shows the transistors' ADC samples at tt on the
extracted macro with the model's output on the same clock edges (model
bench of ``make sweeps``).

.. image:: sigzbp_ringdown.png

The frequency response of the model at tt and ss_cold (``make sweeps``) is
shown below.

.. image:: sigzbp_response.png

The long spectrum of the 200 mVpp tone, 8000 samples of the model at tt
(``make sweeps``), is shown below.

.. image:: sigzbp_spectrum.png

HD3 against input amplitude from the model (``make sweeps``) is shown below
with the transistors' tone-bench figures at 200 mVpp. The model reads HD3
far below the transistors (section 7).

.. image:: sigzbp_hd3.png

Supply rejection over corners and mismatch samples (transistors, extracted
macro) is shown below, from the sign-off run's four samples a corner and
``make mismatch``'s 16 samples at ss_cold.

.. image:: sigzbp_rejection.png

The drawn OTA (``make layout``) is shown below.

.. image:: sigzbp_ota_layout.png

7. Model records
================

The model (``sv/sigzbp_model.sv``) updates each integrator once a phase by
charge conservation on its summing node, with the OTA's finite gain and a
tanh output limit fitted to its gain at vcm and at +-0.2 V, the summing-node
and output capacitance, and settling within the phase through an input pair
that saturates at the slew current. ``make sweeps`` runs the model bench and
the transistors' tone bench at tt and at ss_cold, the corner with the least
HD3 margin and the lowest supply rejection, and then the records below.

The records of ``make sweeps`` on commit 6e7ba1a are given below, the model
taking its OTA and capacitor values from the block runs on the extracted
leaves and its clock edges from the transistor ring-down of the extracted
macro. All of them come from the model. The 5th harmonic of 50 kHz folds
onto Nyquist, where the samples hold only its part in phase with the clock,
so HD5 is a lower bound.

.. list-table::
   :header-rows: 1

   * - Record
     - tt
     - ss_cold
     - Unit
   * - Gain at 50 kHz, 20 mVpp
     - 12.01
     - 12.02
     - dB
   * - Phase at 50 kHz
     - -163.7
     - -164.0
     - deg
   * - Gain at 1, 10, 100 and 249.9 kHz
     - -38.6, -18.2, -6.5, -11.5
     - -38.6, -18.2, -6.5, -11.5
     - dB
   * - -3 dB band, interpolated on the 61-point grid
     - 46.3 to 54.0
     - 46.3 to 54.0
     - kHz
   * - HD3 at 20 and at 400 mVpp
     - -167.0, -114.2
     - -142.2, -84.6
     - dBc
   * - Long spectrum, 200 mVpp, 8000 samples: HD3
     - -126.8
     - -100.7
     - dBc
   * - Long spectrum: HD5 (lower bound)
     - -154.8
     - -131.0
     - dBc
   * - Long spectrum: THD
     - -126.8
     - -100.7
     - dBc
   * - Long spectrum: SFDR
     - 126.8
     - 100.7
     - dB
   * - IM3 of 45 and 55 kHz, 100 mVpp each, at 35 kHz
     - -120.2
     - -109.4
     - dBc
   * - IM3 at 65 kHz
     - -116.2
     - -103.0
     - dBc
   * - 450 kHz tone onto 50 kHz, against the passband gain
     - -0.26
     - -0.26
     - dB

The model sees a 450 kHz tone at the input as the ideal sampled filter
does, 0.26 dB under the passband gain, while the transistors' alias run
gives 2.0 and 3.0 dB under it at tt and ss_cold (section 5.13). The
difference has not been traced.

Where the model and the transistors can be compared on a short record, the
200 mVpp tone of the tone bench, the model's passband gain is 0.12 dB above
the transistors at tt and 0.17 dB at ss_cold, and its HD3 is far lower. The
gain agreed within 0.03 dB while the transistors' input was read at the
switches' kick, which raised their gain by about as much (design note 49).
The table below compares them on that record (``make sweeps``, tone bench of
the transistors on the extracted macro and its copy in the model).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, model
     - tt, transistors
     - ss_cold, model
     - ss_cold, transistors
   * - Passband gain (dB)
     - 12.014
     - 11.898
     - 12.016
     - 11.844
   * - HD3 at the ADC capacitor, steady state (dBc)
     - -127.7
     - -79.7
     - -103.6
     - -76.8
   * - HD3 at outp - outn before smp falls (dBc)
     -
     - -99.0
     -
     - -73.4
   * - HD3 of V1 before smp falls (dBc)
     -
     - -94.4
     -
     - -69.6

The last two rows come from one tone run at each corner with the outputs and
V1 saved as well (a copy of the tone bench that is not part of the project,
on the circuits of commit 155e331, same fit). At tt most of the
tone bench's HD3 is made by the bench's ADC sampling gate, which the model
does not carry. At ss_cold the distortion is already on V1, so it is made in
the filter, and the model misses it by about 27 dB. The model leaves out the
transmission gates' resistance, which is highest at ss_cold, but no run has
shown that this is the cause. The model's HD3 and IM3 records are therefore
lower bounds on the distortion and not predictions of it, and this stands in
the open items.

8. Verification
===============

CI runs ``make test`` from ``.ci/run`` (15.6 minutes on eight cores and
73.8 CPU-minutes on a clean clone of commit 5f0f78a): the design,
measurement, model and layout tests, then ``signoff run`` on
``signoff/sigzbp.toml``, on the
configurations of the four drawn cells, ``signoff/sigzbp_ref.toml``,
``signoff/sigzbp_clkgen.toml``, ``signoff/sigzbp_ota.toml`` and
``signoff/sigzbp_scnet.toml``, and on the macro's,
``signoff/sigzbp_macro.toml``. Seven faults are planted in copies of the
project, and each must fail its check. The two circuit faults of the
channel rebuild the macro as well as their leaf.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Caught by
   * - k2_into_output_integrator
     - the k2 branch wired into integrator 2, in both views of the network
     - function_tt
   * - cascode_diode_short
     - the OTA's NMOS cascode bias diode drawn and netlisted at l = 2
       instead of 6.5, so both views agree and LVS passes
     - model_ota_gain (65.3 dB at tt in a run on the patched copy)
   * - pair_drain_crossed
     - one half of the input pair drained into the other fold node in the
       layout
     - LVS
   * - c2_bottom_on_v1
     - C2's bottom plates wired to v1p, as C1's are, in the network's layout
     - LVS
   * - hf_switch_gate_on_hf
     - the second output's hf switch gated by hf instead of hf_b in the
       reference's layout, so with hf low that unit already feeds ib2
     - LVS
   * - delay_cap_on_mid
     - each delay chain's second capacitor on the chain's middle node
       instead of its slow node in the clock generator's layout
     - LVS
   * - summing_wires_crossed
     - OTA1's two summing-node wires crossed beside the network in the
       macro's layout
     - LVS

9. What is not covered
======================

- Noise is an estimate from .noise and folded kT/C, not a measurement.
- Every channel bench simulates the extracted macro. The mismatch records
  of section 5.5, the carrier modes' records of section 5.11 and the plots
  of section 6 say which circuit they were made on.
- The 5 kHz and 100 kHz modes have fo, Q, gain and current rows on the
  transistors. Their HD3, rejection and offset are records of ``make modes``,
  and the real-number model runs at 500 kHz only.
- The channel has no synthesised logic, so there is no logic bench or
  place-and-route flow.
- The supply tone is applied at 50 kHz alone. Other ripple frequencies are
  not run on transistors.
- Parasitics are extracted as capacitance only. The extracted network draws
  the mismatch of every unit on its own.
- Antennas, ESD and voltages across devices are not checked.

10. Open items
==============

The items below stand in ``signoff/pending``, which CI prints. None binds:
every configuration ends SIGNOFF PASS. noise_stretch is a stretch row of the
specification, which gates nothing, and the others are the project's own.

.. list-table::
   :header-rows: 1

   * - Item
     - State
   * - q_100k_ring_margin, q_100k_mismatch
     - At ss, 85 C, 1.62 V the 100 kHz tone's fitted ring reads Q 6.90
       against the plan's 6.86, and at ss_cold two of four mismatch samples
       read 6.95; the row's limit of 7 holds (sections 5.5 and 5.6).
   * - ota_gain_hot_lowrc
     - The OTA's gain at +-0.2 V of output is 65.2 dB at ss, 85 C, 1.62 V
       with low R and C against 66 dB (section 5.6).
   * - hf_current_iq
     - With hf high the channel takes 331.6 uA at ff_hot, which leaves the
       plan's demodulator 18.4 of its 20 uA under 350 uA.
   * - ref_schematic_topup
     - The reference's schematic gives about twice the drawn top-up; every
       bench takes the drawn reference.
   * - model_modes, model_hd3
     - The model runs at 500 kHz only, and reads HD3 far below the
       transistors at ss_cold, where the distortion is made in the filter
       (section 7).
   * - clkgen_delay
     - The delayed phases lag by 4.15 ns at tt and 7.97 ns at ss_cold
       against the plan's 3 ns (section 5.10).
   * - noise_stretch
     - The noise estimate is 66.4, 59.0 and 75.0 uVrms at tt, ss_cold and
       ff_hot against the 50 uVrms stretch aim.
   * - cpu_budget
     - A clock period of the extracted macro takes 0.70 to 0.94 s of CPU at
       500 kHz, within the 1.0 s budget, but 1.20 to 1.22 s at 1 MHz.
   * - accuracy_rejection
     - The chosen transient options read the supply rejection of one
       mismatch sample 1.15 and 1.27 dB low at tt and ss_cold against the
       reltol 1e-4 reference, past the 1 dB tolerance; the lowest sample at
       each corner is within 0.24 dB (design note 51).
   * - supply_window, reset_runs
     - The supply record at ss_cold converges slowest, and a start from
       +-0.4 V on V1 or 10 mV of ripple read up to 1 dB lower (design notes
       32 and 33).
   * - scnet_area, scnet_summing_wiring, macro_area
     - The network's area and summing-node wiring and the macro's area are
       over their budgets (sections 5.8 and 5.12).
