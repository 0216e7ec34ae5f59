======================
sigzbp design review
======================

The plan was reviewed twice before design work, and its changes once more
after the first circuit was built. Each review worked concrete cases through
the plan and reported only faults that it could show. The tables below keep
every finding, the fix or the reason for none, and the test or run that covers
it. A finding whose test or run has not been made yet says so and stands in
``signoff/pending``.

1. Review of the plan
=====================

The findings below were worked out by arithmetic on the ideal z-domain filter.

.. list-table::
   :header-rows: 1
   :widths: 6 9 35 30 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - DR1
     - critical
     - k2 and k3 sampled into OTA1 and the damping built as one switched k6
       branch give b0 = 1 (54.9 kHz, no damping) or move fo to 42.9 kHz.
     - Johns and Martin's high-Q form. Unswitched k2 into OTA1 and k3 into
       OTA2, a delay-free (k4 + k6) branch and a delayed k6 branch.
     - ``test_netlist_branches_give_the_designed_poles_and_gain`` and
       ``test_single_delay_free_damping_branch_fails_as_reviewed`` in
       ``tests/test_design.py``. The ringdown and tone rows at every corner.
   * - DR2
     - critical
     - k2 placed into the output integrator raises the gain. The review's hand
       estimate was 16.5 dB. The charge model of the netlist reads 14.9 dB.
     - k2 enters OTA1. The script derives each ratio from its own branch.
     - ``test_k2_into_the_output_integrator_misses_the_gain``, the tone row,
       and the planted fault ``k2_into_output_integrator`` on function_tt.
   * - DR3
     - major
     - kT/C counted once at 27 C with 4 pF integrators reaches 84 to 85 uVrms
       at ff_hot.
     - Integrators of 6.4 pF, later 8.2 pF (CR2). The noise bench counts both
       phases and halves at the corner's temperature and MIM capacitance and
       integrates each OTA's noise over its whole bandwidth.
     - The noise row at every corner. The bench prints the kT/C terms of each
       branch and the folded terms of each OTA apart. It does not print an
       in-band-only OTA term.
   * - DR4
     - major
     - Small-signal benches whose summing and CMFB nodes reach DC only
       through capacitors put the outputs at a rail and read a false margin.
     - Bench-only inductors close the summing nodes. The CMFB control node is
       closed to its replica bias plus the output common-mode error, which is
       the switched loop's rest state. No figure unless outputs and summing
       nodes sit within 20 mV of vcm.
     - The stability and noise benches print the operating point and withhold
       their figures outside 20 mV. ``make step`` reads an overshoot under
       0.0001% at ss_cold and ff_hot, in line with pm_deg of 77.9 to 89.5 deg
       (design note 19).
   * - DR5
     - major
     - A start-up state still rings 0.64 mV after 150 periods and a fit over
       the last 100 us reads 11.92 dB.
     - pd resets both integrators in every bench. Fits model the filter's
       ring with the tone and DC. The supply bench subtracts two runs of
       opposite supply tone at one seed.
     - ``test_sine_fit_with_ring_holds_the_gain_when_the_window_moves`` and
       ``test_sine_fit_without_the_ring_is_misled_by_it``. ``make ripple``
       compares 10 and 20 mV of supply tone at tt on two mismatch samples
       (design note 21, open). ``make reset`` starts from -0.4 V and +0.4 V: within
       0.34 dB of the reset for -0.4 V, 0.57 and 0.90 dB lower for +0.4 V
       (design note 19, open).
   * - DR6
     - major
     - Halves that match exactly divide by round-off in the rejection row.
     - Four fixed-seed mismatch samples at every corner. The post floors the
       leak at its fit residual and fails on a missing or non-finite value.
     - The rejection row. ``test_rejection_stays_finite_for_no_leak`` with 0
       and 1e-12 V, and ``test_rejection_swapped_runs_read_the_same``.
   * - DR7
     - minor
     - The ideal filter rings at 50.02 kHz with Q = 6.41. Forcing Q to 6 costs
       0.6 dB of gain.
     - The script aims at b1, b0 and the gain and prints 50.02 kHz and 6.41 as
       the expected ring-down.
     - ``test_ring_down_of_the_ideal_filter_reads_50_02_khz_and_6_41``.
   * - DR8
     - minor
     - A 0.2 pF unit moves fo 0.68% and Q 3.3%, and the correction cannot be
       drawn.
     - A 7 x 7 um unit near 0.1 pF with a fractional unit where rounding moves
       fo or Q by over 0.2%.
     - ``test_coarse_units_miss_and_fractional_units_recover``. ``make caps``
       predicts 50.02 kHz and 6.41. The ringdown bench at tt read 50.02 kHz
       and 6.42 in the sign-off run.

2. Second review of the plan
============================

.. list-table::
   :header-rows: 1
   :widths: 6 9 35 30 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R1
     - major
     - The ADC has only clk and cannot tell when p1 ends. At ff_hot p2 rises
       5 ns after p1 falls and disturbs the output that an ADC clocked from clk
       would still be sampling.
     - Fixed. The top has a port smp, a buffered copy of p1 that falls with
       it and 8 to 16 ns before p2 rises. Every bench clocks its 1 pF ADC load
       from smp and reads the held value.
     - The clkgen bench prints smp_lead_ns. The channel, tone, ringdown and
       supply benches read the output through the smp-clocked ADC load.
   * - R2
     - major
     - A reference kicked only by the falling edge of pd stays dead after a
       supply ramp with pd low, and a single reading after a pd pulse passes.
     - Fixed. The startup bench holds pd low through the 1 ms ramp and prints
       iref_ua before and after a pd pulse, and both values are judged.
     - The startup row at every corner.

3. Review of the changes to the plan
====================================

After the first circuit the plan changed in seven points: the smp port, both
integrators taking charge in phase 1, k2 and k3 scaled for a continuous
input, the vcm divider staying on in power-down, the startup bench's own
sequence, the simulator settings, and the noise estimate. A reviewer who had
only the specification, the plan and these changes found the faults below and
none in the first five changes.

.. list-table::
   :header-rows: 1
   :widths: 6 9 35 30 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - CR1
     - major
     - The noise estimate took OTA2's phase-1 sample as landing on the output
       alone. It is also stored on the k4 + k6 branch and goes round the loop,
       a gain of about 8 at 50 kHz, and OTA2's phase-2 noise is sampled by
       k6. OTA1 was taken in the wrong phase.
     - Fixed. Each OTA's sampled noise now reaches the output through the
       charge model of the netlist, by a copy of the sampling branch that
       samples the noise: OTA1 in phase 2 through k5, OTA2 in phase 1
       directly and through k4 + k6, OTA2 in phase 2 through k6.
     - The noise row at every corner. The bench prints each path's share.
   * - CR2
     - major
     - kT/C over the three switched branches reaches 57.5 uVrms at ff_hot
       against the 45 uVrms budgeted, which leaves the noise row no margin.
     - Fixed by scaling every capacitor by 1.29 (C1 = C2 = 8.2 pF), which
       lowers kT/C and the OTAs' sampled noise together. The noise stretch
       row of 50 uVrms stays unmet.
     - The noise row at ff_hot.
   * - CR3
     - minor
     - 1.25 s of CPU a period against the 1.0 s budgeted makes CI about
       119 core-minutes.
     - Not fixed. The supply runs were shortened from 175 to 130 periods,
       but the larger OTA raised the cost to 1.66 s a period. The budget
       stands in ``signoff/pending``.
     - The CPU time of the tone bench at tt (346 s for 205 periods) and of a
       whole sign-off run (124 core-minutes), recorded in
       ``doc/design_notes.rst``.
   * - CR4
     - minor
     - The startup row judges only its lower limit, so a reference that
       restarts at 23 uA after a pd pulse passes, although the plan's range
       is 5 to 20 uA.
     - Not fixed. The locked row has only a lower limit. The bench prints
       both readings, and the upper bound stands in ``signoff/pending``.
     - The startup bench's printed values (10.2 uA at tt, both readings).

4. Review of the first circuit
==============================

The first circuit was read as a design review reads it, with its netlists,
benches, post scripts and sign-off logs, and some runs were repeated with the
supply split by block. The findings and what was done follow.

.. list-table::
   :header-rows: 1
   :widths: 6 9 35 30 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - CH1
     - major
     - The noise estimate read 76.6 uVrms at ff_hot against 80, with OTA1
       through k5 as large as all the kT/C together.
     - Fixed. Every capacitor scaled by 1.3, which lowers kT/C and the OTAs'
       sampled noise alike (design notes 12 and 15).
     - The noise row on the extracted OTA at every corner.
   * - CH2
     - major
     - Rejection 45.7 dB at ss_cold, traced to the vdd/2 vcm divider.
     - Fixed. vcm from the reference current into a low-threshold diode and
       a res_high_po string, held at vss in power-down (design note 14).
     - The rejection row at every corner and sample, and ``make mismatch``
       with 16 samples at ss_cold.
   * - CH3
     - minor
     - The tone fit held the ring at the ideal 49.87 kHz and 40.8 us and
       misread HD3 at ss_cold.
     - Fixed. The ring's frequency and Q are fitted (design note 17).
     - ``test_free_ring_reads_gain_and_hd3_beside_an_off_ideal_ring`` (ring at
       49.5 kHz, Q 7, HD3 of -80 dBc read within 1 dB) and
       ``test_free_ring_beats_the_fixed_ring`` in ``tests/test_measure.py``.
   * - CH4
     - minor
     - A sign-off run cost 100 core-minutes.
     - Supply runs of 100 periods instead of 130 on the free-ring fit. The
       CPU time of a clock period is still over its budget.
     - The wall time of the clean-clone CI run. ``cpu_budget`` stays in
       ``signoff/pending``.
   * - CH5
     - minor
     - DR4's step comparison, DR5's +-0.4 V start and the startup ceiling had
       not been run.
     - Run. The startup ceiling is the row ``startup_ceiling`` (20 uA).
     - ``make step``, ``make reset`` and ``make ripple`` (design note 19),
       and the startup_ceiling row at every corner.

5. Review of the changes after the first circuit
================================================

The vcm source, power-down to vss, the capacitor scale with its larger gates,
the wider OTA sinks, the extracted OTA in every bench, the free-ring fits, the
shorter supply runs and the new rows were reviewed by a reviewer who had only
the specification, the plan and these changes. It worked the cases by
arithmetic, re-fitted stored records, and ran the tone, ota_gain and noise
benches at ff_hot and at the crossing of ff, 85 C and 1.62 V. It found the
faults below and none in the other changes.

.. list-table::
   :header-rows: 1
   :widths: 6 9 35 30 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - AR1
     - major
     - At ff, 85 C and 1.62 V (low R and C) the OTA's gain at +-0.2 V of
       output is 41.1 dB, and 54.0 dB at 1.75 V, against its 66 dB floor. The
       high-side PMOS cascode has 0.08 V across it. The channel still holds,
       with tone gain 11.69 dB and HD3 -63.5 dBc.
     - Fixed. The PMOS sources are standard-threshold devices of the same
       gate area, the cascodes and sinks wider and the bias diodes resized,
       which costs about 6 uVrms of noise at ff_hot (design note 34).
     - The ota_gain row of ``signoff/sigzbp_ota.toml`` at its locked corner
       ff_hot_lowv: 71.0 dB (it read 41.1 dB before), and 75.2 dB at ss_cold.
   * - AR2
     - minor
     - In the supply fit at ss_cold the free ring can settle away from the
       filter's ring (50.68 kHz, Q 10.5 against 49.74 kHz, Q 6.47), and a
       100 kHz term is left in the residual, so the leak reads 1.2 to 1.6 dB
       high.
     - Fixed. The leak's ring is held at the ring that the signal fit finds
       on the sum of the two runs. A free ring also read one record 2.3 dB
       low in leak once the transient options changed, because the record's
       other content drew it to the search's Q limit. The 100 kHz term stays
       in the residual, which floors the leak only where the leak is below it.
     - ``test_rejection_holds_the_leak_ring_at_the_filter_ring`` in
       ``tests/test_measure.py``, and the supply rows of the accuracy record
       in design note 31, where the held ring reads the same leak within
       0.6 dB under every set of options.

6. Review of the drawn channel and its modes
============================================

The plan's second part (the network, reference and clock generator drawn,
the macro with its LEF, and the 5 kHz and 100 kHz modes) was reviewed by
reading, with rule values taken from the kit's Magic and KLayout decks. The
network, reference and clock generator are drawn now and the modes are
built. Findings that belong to the macro have no run yet and stand in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 9 35 30 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - RV1
     - major
     - A 7.84 um pitch leaves 0.56 um between the bottom plates of
       neighbouring units against 1.2 um (capm.2b, capm.2b_a), and 0.5 um from
       a capm to unrelated met3 (capm.11).
     - Fixed. Units sit at 8.48 um in both directions. Units of one branch
       share a bottom plate only within their column, and every via2 lands
       between two units of its own column or on a plate extension, never
       under a capm.
     - Zero DRC errors in Magic and KLayout on the network
       (``signoff run signoff/sigzbp_scnet.toml``). The area is 438.0 x
       397.6 um (0.174 mm2), over the 0.09 mm2 of the plan, which stands in
       ``signoff/pending`` as ``scnet_area``.
   * - RV2
     - major
     - At fs = 1 MHz a ring-down on the landed channel reads 94.93 kHz and
       Q 7.82 at ss_cold. OTA2 does not settle in 0.45 us at the 50 kHz bias.
     - hf switches a further 30/2 unit onto each reference output, which
       raises both OTAs' bias by 1.69 at ss_cold, 1.79 at tt and 1.88 at
       ff_hot. The OTAs set the settling time, the switches add about 0.1%,
       so the switches keep their sizes (design note 37).
     - ``benches/settling.sp`` (``make settling``) holds phase 1 and phase 2
       of a period at fs = 1 MHz and prints OTA2's, OTA1's and each sampling
       branch's error at the end of a normal phase, and the switches' share.
       The rows fo_100k, q_100k, gain_100k and idd_hf of
       ``signoff/sigzbp.toml`` run at every corner. idd_hf misses 350 uA at
       ff_hot (``sigzbp:spec:idd_hf``).
   * - RV3
     - major
     - A chip strap on met5 across one half of the array couples about 18 fF
       of supply to one summing node and none to its twin.
     - The macro's LEF blocks met5 over the whole macro. The network itself
       draws nothing above met4.
     - Not run yet. The LEF belongs to the macro. Listed as
       ``macro_met5_obstruction``.
   * - RV4
     - major
     - Ideal wire-load capacitors in spice/ fail the macro's LVS, and wiring
       between leaves is never extracted while the channel lists leaves only.
     - Fixed for every leaf. Each is drawn and extracted, its schematic
       carries no wire estimate, and the estimates of the wires between
       leaves are in ``benches/wires.inc``, which every channel deck
       includes.
     - The LVS match of every leaf. ``test_no_ideal_element_in_the_ip`` in
       ``tests/test_netlists.py`` fails on any R, C or L in any netlist of
       spice/. Every locked row on the extracted macro is still to come with
       the macro (``macro_extracted_rows``).
   * - RV5
     - minor
     - Scaling the 50 kHz limits by fs/500 kHz asks 23 to 25 dB and Q of 10 to
       14 at 100 kHz.
     - fo and its window scale, Q and gain keep their limits, times scale by
       500 kHz/fs.
     - ``test_ringdown_of_the_ideal_filter_scales_with_the_clock`` in
       ``tests/test_measure.py`` fits the ideal impulse response at
       fs = 50 kHz, 500 kHz and 1 MHz (5.002, 50.02 and 100.04 kHz, Q 6.41,
       decay 408, 40.8 and 20.4 us). The mode rows of
       ``signoff/sigzbp.toml`` hold Q to 5 to 7 and gain to 12 +-0.5 dB.
   * - RV6
     - minor
     - The plan budgeted CI at 40 minutes, above the aim of 30.
     - CI budget 30 minutes on eight cores.
     - The wall time of the clean-clone CI run, in each closing note. With
       the extracted network a clock period takes more CPU than budgeted
       (``cpu_budget``).
   * - RV7
     - minor
     - The switched-capacitor CMFB needs about 14 clock periods, which is
       280 us at fs = 50 kHz.
     - Start-up is budgeted in clock periods, 25 of them.
     - The 5 kHz tone fit starts 25 periods after pd falls
       (``tone_post.py --start 25``), and the ring-down's quiet record 27
       periods after. Every bench time counts clock periods
       (``records.Mode``, ``test_a_mode_scales_frequencies_with_the_clock_and_times_with_its_period``).

7. Review of the changes made while drawing the network
=======================================================

The fractional-unit rule, the kit's MIM model and mult in the design script,
the correction for 74.5 dB, the extracted wiring table, the network's
floorplan, the two pd inverters, the model's block run on the drawn network
and the bench include of the wires between leaves were reviewed by a reviewer
who had only the specification, the plan and these changes. It worked the
cases with the design script, the charge model, the GDS and the extracted
netlist, and ran no simulation. It found the faults below and none in the
other changes.

.. list-table::
   :header-rows: 1
   :widths: 6 9 35 30 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - AC1
     - minor
     - The n half was not the mirror image of the p half. The ring dummies
       that drop their top plate sideways did so at y + 2.3 um in both
       halves, so in the n half the drops faced the axis. 239.5 um2 of met4
       and 7.5 um2 of via3 differed, and s1n had 0.35 fF more to ground than
       s1p.
     - Fixed. A sideways drop runs on the side away from the axis in either
       half. The extracted wiring of the halves now agrees exactly.
     - ``test_halves_are_mirror_images`` in ``tests/test_layout.py``, which
       reads 239.5 um2 of met4 on the layout before the fix.
   * - AC2
     - minor
     - With the network at 0.174 mm2, the leaves alone add up to 0.223 mm2,
       over the plan's 0.18 mm2 for the whole macro before any wiring.
     - Not fixed. Area does not bind. Packing the centre row's units into
       fewer columns would save about 0.027 mm2. Listed with ``scnet_area``.
     - The datasheet's area table, and the macro's bounding box once it is
       drawn.

8. Review of the drawn network's landing
========================================

The landing of the drawn network was reviewed by reading its netlist, layout
script, ratio bench, wiring table, open items and configurations, by a clean
CI run, by ring-down and tone runs at three crossings of the ranges and by a
profile of 60 us of the tone deck with ngspice's counters. Its findings are
below. DN2 and DN3 belong to the macro, which repacks the network.

.. list-table::
   :header-rows: 1
   :widths: 6 9 35 30 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - DN1
     - major
     - CI took 2927 s and 3487 s on eight cores and 221 minutes of CPU, and a
       clock period of the tone bench 2.62 s of CPU against 1.0 s. On a
       machine with two cores the same work runs past the 120 minutes that
       a CI run may take, before the modes and the macro add their runs.
     - Transient options chosen against a reltol 1e-4 reference (trtol 15,
       chgtol 1e-12, the 20 ns step ceiling kept), records cut to what the
       fits need with the start of each fit counted in clock periods, the
       supply fit's ring held at the filter's ring, and six simulations at
       once on the eight cores (design notes 31 to 33).
     - The profile of every bench at tt before and after
       (``python -m sigzbp.cost``), ``make accuracy`` with its record
       in design note 31, and the CI wall time and total CPU in the README:
       23.6 minutes on eight cores and 126.5 minutes of CPU for the
       clean-clone CI of commit eb685bf. A clock period still costs 1.72 s
       of CPU alone against 1.0 s, listed as ``cpu_budget``.
   * - DN2
     - minor
     - The drawn network is 0.174 mm2 against 0.09 mm2, and the leaves add
       up to 0.223 mm2 against 0.18 mm2 for the whole macro.
     - The macro repacks the network: the centre row's units share columns,
       and switch rows and channels take at most a quarter of its height.
       The plan's budgets are now 0.13 mm2 and 0.24 mm2.
     - Not run yet. Listed as ``scnet_area``, for the macro.
   * - DN3
     - minor
     - The extracted capacitance of s1p and s2p outside their own branches
       is 122 and 96 fF against 80 fF, 111 and 83 fF of it to ground from
       the met4 lanes over the dummies and the inner ring.
     - The repack keeps each top-plate lane over its own column. Where that
       does not bring the figure under budget it stays listed.
     - Not run yet. Listed as ``scnet_summing_wiring``, for the macro.

9. Review of the changes made for the drawn leaves and the carrier modes
========================================================================

The hf raise and how its factor was chosen, the supply current with hf high,
the OTA's standard-threshold sources, the drawn clock generator's delays and
the mode decks with their records were reviewed by a reviewer who had only
the specification, the plan and these changes. It read the netlists, decks,
post scripts and configurations, and ran 21 DC and AC runs of single blocks
on the extracted reference and OTA, but no transient of the channel. It
found the faults below and none in the mode decks' parameter order, the
clock check of the post scripts, the 5 kHz step ceiling, the hf raise
figures, the loop stability with hf high at four corners, or start-up.

.. list-table::
   :header-rows: 1
   :widths: 6 9 35 30 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - MC1
     - major
     - With hf high the OTA's gain at +-0.2 V of output is 65.2 dB at
       ff_hot, 56.2 dB at ff, 85 C, 1.62 V and 65.4 dB at ss, 85 C, 1.62 V,
       against the plan's 66 dB over the swing (77.6 and 70.7 dB with hf
       low). The raise multiplies a reference current that is already 2.7
       times the design's at ff_hot, and the cascode bias diodes follow it,
       so the low output leaves the NMOS cascode 0.14 V.
     - The raise no longer multiplies the reference. hf adds a top-up that
       fades where the reference is high (design note 40).
     - The OTA's gain row of ``signoff/sigzbp_ota.toml``, now at hf low
       and high: 76.6, 76.0, 77.1 and 69.9 dB with hf high at tt, ss_cold,
       ff_hot and ff_hot_lowv (commit 981f585), and 72.9 dB at ss, 85 C,
       1.62 V from the same deck (design note 40).
   * - MC2
     - major
     - At fs = 1 MHz and ss_cold, fo is 2.1% and Q 8.8% from 100.04 kHz and
       6.41, against the plan's 1% and 4%, and Q is 0.028 under its limit
       of 7, inside the 0.5% that the transient options may move Q.
       ``make accuracy`` holds the options at 500 kHz only.
     - The clock generator's delay capacitors halved (2 x 2 um), which
       shortens the delayed phases' lag at ss_cold from 12.3 to 8.6 ns and
       gives each phase about 4 ns more. The stretch of phase 1 and the hf
       top-up later brought Q at ss_cold to 6.68 (design notes 39 and 40).
       ``make accuracy_hf`` holds the 1 MHz records against the reference,
       and the 100 kHz ring-down keeps the default trtol (design note 41).
     - The q_100k row at every corner in CI; ``make accuracy_hf`` (design
       note 41). Four mismatch samples at 1 MHz were run in the review of
       section 11 (HW4).
   * - MC3
     - major
     - The plan's demodulator adds 20 uA with hf high, and the channel alone
       takes 343.5 uA at tt there, so the 350 uA row cannot hold with it.
     - The top-up of MC1 brought the channel to 330 uA or less with hf
       high at every corner and crossing, which leaves the demodulator
       20 uA everywhere but at ff_hot. The rest belongs to the
       demodulator's step. Listed as ``hf_current_iq``.
     - The row idd_hf at tt, ss_cold and ff_hot in CI and at every
       crossing in ``make crossings``.
   * - MC4
     - minor
     - The figure for ff_hot with hf high was an estimate ("about 490 uA"),
       and the open item had none. DC runs give about 528 uA.
     - The open item carries the CI figure.
     - The idd_hf row at ff_hot in CI.
   * - MC5
     - minor
     - The mode benches add 1020 clock periods to CI, 29 to 34 minutes of
       CPU over the 126.5 of the last clean-clone CI, which is past the
       150-minute aim.
     - The supply current with hf high is read in the 100 kHz tone run,
       over its last 40 periods, so no separate current run is made.
     - The CI's user and system time, in the README.
   * - MC6
     - minor
     - Nothing runs the clock generator at ff, -20 C, 1.98 V, where its
       gap-setting nfets carry 1.47 times their ff_hot current, so the gap
       could fall under the 5 ns row.
     - The crossing ff_cold_highv joins ``make crossings``.
     - ``signoff sim signoff/outside/sigzbp_outside.toml clkgen --corner
       ff_cold_highv``: smallest gap 5.24 ns, delay 2.88 ns, at both clocks.

10. Review of the macro and the hf floor
========================================

The plan's changes for the drawn macro (the hf bias as a floor, HD3 on the
steady state, the macro's wiring and configuration) were reviewed by
reading the specification, the whole plan, the landed netlists and
configurations, and by three DC temperature sweeps of the reference, a poly
resistor, an nfet's Vgs and one input-pair finger at ss and ff. Its
findings are below with the fix that each got and the test or run that
covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 9 35 30 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - HW1
     - major
     - The tone's fit started 20 us after pd fell, where the start-up ring
       is about 500 mVpp. At ff, -20 C, 1.98 V the bench read HD3
       -56.4 dBc with a 2.7 mV fit residual, while the last 600 us of an
       800 us record read -76.5 dBc.
     - HD3 is fitted over the whole carrier cycles from five ring time
       constants after pd falls, and a Hann FFT of the same samples is
       printed beside it (design note 42). The samples take their times
       from the clock's line, because the scatter of the interpolated edges
       moved the fit by 2 dB at that corner (design note 50).
     - The project's row hd3_agree (fit and FFT within 2 dB) at tt, ss_cold
       and ff_hot in CI and at every crossing in ``make crossings``;
       ``tests/test_tone.py`` (a synthetic record with a known third
       harmonic under a large start-up ring) and the edge tests of
       ``tests/test_measure.py``.
   * - HW2
     - major
     - With hf high the channel took 530 uA at ff_hot against its 350 uA
       row, and the OTA's gain with hf high was 65.2 dB at ff_hot and
       56.2 dB at ff, 85 C, 1.62 V.
     - Phase 1 is stretched by delaying its falling edge (design note 39),
       and hf adds a top-up m (F - k Iref) that fades where the reference
       is high instead of multiplying it (design note 40).
     - The row idd_hf at tt, ss_cold and ff_hot in CI and at every crossing
       in ``make crossings``; the OTA's gain row of
       ``signoff/sigzbp_ota.toml`` at hf low and high.
   * - MR1
     - major
     - A floor from a threshold over a poly resistor has no size that works:
       the same gm costs 27% more bias at 85 C than at -20 C, so
       ss, 85 C, 1.62 V needs about 16.5 uA of reference-equivalent bias
       for Q 6.86, and the project's crossings lacked that corner.
     - The need came down first with the stretch, the top-up was sized
       against ss_hot_lowv and the resistor crossings as well as ss_cold,
       with its own current counted at ff_hot (three attempts, design note
       40), and ss_hot_lowv joined the crossings. The tone's fitted ring
       there reads Q 6.90 on the macro against 6.86, listed as
       ``q_100k_ring_margin``.
     - ringdown_100k and tone_100k at every crossing in ``make crossings``
       (ring-down Q 6.75 and tone's ring 6.90 at ss_hot_lowv, hf current
       320.9 uA at ff_hot_lowv_lowrc and 292.4 uA at ff_cold_highv); the
       OTA's gain with hf high at ss, 85 C, 1.62 V, 72.9 dB (design note
       40).
   * - MR2
     - major
     - With only the macro listed, the model bench's cells would be
       refused, the noise, stability and start-up decks would fall back to
       schematics, and the network's fault would leave the macro unpatched.
     - The four leaves stay listed beside the macro; channel decks take the
       macro's extraction and block decks the leaves'; every circuit fault
       rebuilds the macro too; the datasheet says which rows come from
       which.
     - ``signoff run signoff/sigzbp.toml`` on commit c0cefea: the model
       rows ran (model_fo 0.170% and model_ota_gain 75.5 dB at worst), the
       cells.spice of each noise and stability run holds the extracted OTA
       and reference, and of each channel run the extracted macro, and both
       circuit faults are caught (k2_into_output_integrator: function_tt
       13.58 dB; cascode_diode_short: model_ota_gain 61.5 dB at ff_hot).
   * - MR3
     - minor
     - A record long enough to leave the ring out of HD3, and a tone row in
       the macro's configuration, would take CI to about 185 to 205
       CPU-minutes against 150.
     - HD3 is read later in the same 150-period record, and the macro's
       configuration has one row of its own, the 60-period ring-down's fo.
     - ``.ci/run`` on a clean clone of commit 5f0f78a: 15.6 minutes of
       wall time on eight cores and 73.8 minutes of CPU, against 30 minutes
       and 150 CPU-minutes (README).
   * - MR4
     - minor
     - The network's axis nets leave at its left edge beside s1p, v1p and
       inp, so every route to the axis would cross one half only, and one
       met4 crossing of s1p adds about 3.3 aF against a bare 10% halves
       rule.
     - The bundle runs down the channel between OTA1 and the network, past
       the axis by the same length on both sides, over a met3 vss shield;
       the halves rule has a 0.1 fF floor; the summing nodes reach their
       OTAs on a lane beside the input column (design note 48).
     - The macro's wiring table ``python/sigzbp/macro_extracted.txt``
       (``make macro_extracted``), which the macro's sign-off builds again
       and compares: phase lines at most 0.72 fF into a summing node,
       halves within 3 aF; other nets at most 1.66 fF, halves within
       0.098 fF. ``tests/test_macro_wiring.py`` checks the table's
       budgets and a case with a net on one half only.

11. Review of the hf top-up and the longer phase 1
==================================================

The top-up of the 100 kHz mode and the stretch of phase 1 (design notes 39
and 40) were reviewed by a reviewer who had only the specification, the
plan and the change. It read the changed netlists, layouts and the gain
deck, and ran about 90 simulations of the extracted macro and of the drawn
reference and OTA (at most two at once), with scratch configurations that
only add corners or a bench to the project's own. Its findings are below.
It found sound: the generator's start with hf high from the supply ramp
and after power-down (12.57, 11.90 and 15.16 uA at tt, ss_cold and
ff_hot), its return to the hf-low current when hf falls, the top-up under
eight mismatch samples of the reference, the top-up against temperature
(never negative), the clock generator at nine corners and crossings at
500 kHz and 1 MHz (gap at least 5.67 ns, delay at most 7.96 ns, smp falling
8.3 to 21.5 ns before p2 rises), and the supply current with hf low at tt
(209.66 uA). It did not run the 50 kHz and 5 kHz rows after the stretch,
hf switched during operation, DRC and LVS of the changed leaves, or skewed
process corners other than for the OTA's gain.

.. list-table::
   :header-rows: 1
   :widths: 6 9 35 30 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - HW3
     - major
     - At ss, 85 C, 1.62 V the tone's fitted ring reads Q 6.90 on the
       extracted macro (6.88 on the merge of the change) against the plan's
       6.86, with a top-up of only 0.63 uA a side there.
     - Not fixed. A larger top-up there lifts ff_hot alike (design note
       40). Listed as ``q_100k_ring_margin``.
     - The project's row ring_q_100k (at most 6.86) at tt, ss_cold and
       ff_hot in CI and at every crossing in ``make crossings``.
   * - HW4
     - major
     - At ss_cold two of four fixed-seed mismatch samples read the tone's
       ring at Q 6.95, and the ring-down at 6.77 and 6.78, about one sigma
       from 6.86 and 0.05 from the row's 7.
     - Not fixed, for the reason of HW3. Listed as ``q_100k_mismatch``.
     - The reviewer's ``signoff sim signoff/outside/sigzbp_outside.toml
       tone_100k ringdown_100k --corner ss_cold --samples 4``. No longer
       mismatch record at 1 MHz has been run yet.
   * - HW5
     - minor
     - With hf high the channel takes 331.6 uA at ff_hot on the macro
       against the 330 uA that keeps the demodulator's 20 uA, and 329.5 uA
       at ss, 85 C, 1.62 V with low R and C, while the datasheet and the
       open item quoted 329.6 uA from the leaves.
     - The datasheet and ``hf_current_iq`` carry the macro's figures.
     - The row idd_hf (350 uA) at every corner in CI and at every crossing
       in ``make crossings``.
   * - HW6
     - major
     - At ss, 85 C, 1.62 V with low R and C the OTA's gain at +-0.2 V of
       output is 65.35 and 65.20 dB with hf low and high on the drawn
       reference (63.94 dB with hf high on the schematic's), against
       66 dB. The crossing was not in the project's list. A skewed fs
       corner reads 61.3 dB.
     - The crossing ss_hot_lowv_lowrc joins ``make crossings``, which now
       also runs the OTA's gain bench with hf low and high at every
       crossing. The gain itself is not fixed; listed as
       ``ota_gain_hot_lowrc``. Skewed corners are outside the
       specification's corners and were not taken up.
     - The project's row ota_gain_crossing of the outside configuration
       in ``make crossings``.
   * - HW7
     - minor
     - The schematic of the reference gives about twice the drawn top-up
       (8.21 against 4.44 uA a side at ss_cold), because the drawn share,
       diode and hf units are fingers of other widths. The OTA's gain row
       with hf high ran on the schematic's reference.
     - The OTA's configuration lists the reference with its layout, so its
       gain bench runs on the drawn reference, and the schematic's comment
       says that its figures are the drawn block's. The schematic still
       differs; listed as ``ref_schematic_topup``.
     - ``signoff run signoff/sigzbp_ota.toml`` (cells.spice of each
       ota_gain run holds the extracted reference).
   * - HW8
     - minor
     - With hf high and pd high the generator is stopped and pup floats, so
       the hf units leak into ib1 and ib2: the channel's power-down current
       is 8.63 nA at tt and 1029 nA at ff_hot with hf high against 5.89 and
       987 nA with hf low.
     - The datasheet gives the power-down current with hf low and high.
     - The reviewer's ``signoff sim signoff/sigzbp.toml current --corner
       tt,ff_hot --at hf_level=1``. The specification's power_down row is
       reported at tt with hf low and binds nothing.
