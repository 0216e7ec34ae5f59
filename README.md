# sigzbp

sigzbp is a fully differential switched-capacitor band-pass front end for the bioimpedance channel of a wearable body-monitoring chip on SKY130 (sky130A). It selects the 50 kHz excitation carrier with 12 dB of gain and a Q of 6, sampled at 500 kHz, while the chip's clocked digital core shares its 1.62 to 1.98 V supply. Supply rejection is the design problem, so every supply path is kept common-mode: the clock drivers, the bias and vcm act on both halves alike, every branch is switched bottom-plate first, vcm is built from the reference current so that it does not follow vdd, and power-down holds every capacitor plate at vss.

The same circuit serves the 5 kHz and 100 kHz carriers of multi-frequency bioimpedance analysis at fo = fs/10, clocked at 50 kHz and 1 MHz. In the 100 kHz mode the hf input raises both OTAs' bias so that they settle in the shorter phases. Every cell (reference, clock generator, OTAs and switched-capacitor network) is drawn by its own klayout.db script and simulated as its extracted netlist.

The filter is the high-Q biquad of Johns and Martin (Analog Integrated Circuit Design, chapter "Switched-Capacitor Circuits", section on biquads) with k1 = 0, designed by a prewarped bilinear transform with fo/fs = 1/10. Both integrators take charge in phase 1 and every switched branch samples in phase 2. The design script computes the filter from the netlist's own branches, corrects the ratios for the OTA's gain, the summing-node wiring and the continuous input, and writes the drawn capacitors.

```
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
```

## 1 Results

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives every figure with the run that made it, the mismatch and crossing records, the carrier modes, the model's long records and the plots. The table below gives each row of the specification as the sign-off measured it, with the worst value at each of the corners tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C, slow, high R and C) and ff_hot (1.98 V, 85 C, fast, low R and C). The figures come from `signoff run signoff/sigzbp.toml`, run by `.ci/run` on a clean clone of commit af40339 on 2026-12-25. In every run each cell (reference, clock generator, OTAs and switched-capacitor network) is the netlist extracted from its drawn layout, and the wires between the cells are estimates in `benches/wires.inc`.

| Row | Limit | tt | ss_cold | ff_hot | Worst |
|---|---|---|---|---|---|
| Carrier gain, electrodes to ADC (function_tt, function) | 11.5 to 12.5 dB | 11.97 | 11.97 | 12.02 | 11.97 dB |
| Centre frequency, ring-down fit | 48.5 to 51.5 kHz | 50.02 | 49.84 | 50.03 | 49.84 kHz |
| Q, ring-down fit | 5 to 7 | 6.43 | 6.50 | 6.43 | 6.50 |
| Passband gain at 50 kHz | 11.5 to 12.5 dB | 11.98 | 12.00 | 12.03 | 12.03 dB |
| HD3 at 200 mVpp | at most -55 dBc | -73.5 | -73.0 | -71.6 | -71.6 dBc |
| Supply rejection, 4 mismatch samples a corner | at least 40 dB | 63.6 | 62.2 | 59.3 | 59.3 dB |
| Input-referred noise, 40 to 60 kHz (estimate) | at most 80 uVrms | 66.4 | 59.0 | 75.0 | 75.0 uVrms |
| Supply current, clocks running, tt only | at most 250 uA | 208 |  |  | 208 uA |
| OTA differential phase margin, worst configuration | at least 60 deg | 78.0 | 80.4 | 75.4 | 75.4 deg |
| OTA common-mode phase margin, worst configuration | at least 45 deg | 91.0 | 89.7 | 91.5 | 89.7 deg |
| Reference current after ramp and after pd | at least 5 uA | 10.25 | 7.46 | 14.74 | 7.46 uA |
| Model against transistors, centre frequency | at most 1% | 0.007 | 0.326 | 0.002 | 0.326% |

The HD3 row above was fitted from 20 us after pd falls, where the start-up ring's own distortion set it. The tone bench now reads HD3 from the steady state, the whole carrier cycles from five ring time constants on, which gives -79.6, -70.5 and -91.9 dBc at tt, ss_cold and ff_hot. Its project row hd3_agree holds a Hann-windowed FFT of the same samples within 2 dB of the fit, and they differ by 0.03 dB at most at these corners (design note 42, tone records of commit 9db7678 read by the post script of commit d5cdf30).

The project adds rows of its own. In the same run the carrier modes read fo 5.001 to 5.003 kHz, Q 6.42 to 6.43 and gain 12.03 to 12.09 dB at 5 kHz (clk 50 kHz), and fo 98.06 to 100.06 kHz, Q 6.43 to 6.94 and gain 11.97 to 12.23 dB at 100 kHz (clk 1 MHz, hf high), against windows of 4.85 to 5.15 and 97 to 103 kHz, Q 5 to 7 and 12 +-0.5 dB. The supply current with hf high is 343.0 uA at tt and 227.7 uA at ss_cold, but 530.3 uA at ff_hot against the project's 350 uA, so the channel's configuration ends SIGNOFF OPEN with that row in `signoff/pending` (design note 37). The reference current stays at or below 20 uA, and the OTA's DC gain that the model takes from its block run is at least 66 dB (77.3, 75.5 and 79.0 dB). Each drawn cell has its own configuration with DRC in KLayout and Magic, LVS in netgen, a row and a planted layout fault, and all four end SIGNOFF PASS in the CI of commit bb0afa2: the reference's output current (10.25, 7.46 and 14.74 uA), the clock generator's smallest gap and largest delay at 500 kHz and 1 MHz (6.50 ns and 8.62 ns at worst), the OTA's gain at vcm +-0.2 V at its four locked corners (76.8, 75.2, 77.6 and 71.0 dB at ff, 85 C, 1.62 V) and the network's charge ratios (0.070% and 0.006% at worst).

The stretch rows are printed and gate nothing. Supply rejection reaches 59.3 dB against the stretch aim of 55 dB, and noise 75.0 uVrms against 50 uVrms. The standard-threshold PMOS sources that hold the OTA's gain at the hot low supply cost HD3, rejection and noise against the first drawn OTA (-90.3 dBc, 64.1 dB and 69.2 uVrms at ff_hot in the CI of commit eb685bf), all still inside the specification (design note 34). The supply current in power-down is 5.9 nA at tt. Noise is an estimate from the OTAs' .noise and the folded kT/C of each switched capacitor, as the specification asks, and not a transient measurement.

Outside CI, `make modes` gives each mode's HD3 and supply rejection (worst -59.7 dBc and 59.2 dB, both at 100 kHz and ss_cold, on commit 4ea06b6; read from the steady state, HD3 there is -58.6 dBc on commit cf178c8, design note 42) and the 5 kHz mode's output offset at ff_hot (0.95 mV on two mismatch samples against 10 mV). With hf high the channel now takes 222 to 330 uA over the corners and crossings (design note 40). The open items in `signoff/pending` are the demodulator's share of the 350 uA with hf high, the accuracy of the 1 MHz records, the clock generator's delay against the plan's 3 ns, the model's modes, the network's wiring and area, the macro, and the CPU time of a clock period (1.72 s against 1.0 s).

CI, `.ci/run` on a clean clone of commit bb0afa2 with `../shared` beside it and an empty HOME, took 29.2 minutes of wall time on the eight cores of this 2 GHz machine and 155.3 minutes of CPU (user plus system time of `time bash .ci/run`), against the aims of 30 minutes and 150 CPU-minutes, with every configuration green (the channel's SIGNOFF OPEN on its listed row, the four cells' SIGNOFF PASS). The same benches took 29.9 minutes and 159.1 CPU-minutes on commit b8125d5 and 26.4 minutes and 140.6 CPU-minutes on commit af40339, all three with identical figures, so the machine's speed moves the total by about 12%, and the carrier modes' runs leave no margin under the 150 CPU-minutes; this stands in `signoff/pending` (`ci_budget`). The transient options of the channel's configuration are held against a reltol 1e-4 reference by `make accuracy` at 500 kHz, and each bench's record ends where its fit no longer moves (design notes 31 to 33).

The drawn cells are shown below (pictures made by `make layout` from the GDS): the reference (91.4 x 103.2 um), the clock generator (77.7 x 32.7 um), the OTA with its CMFB (101.8 x 205.1 um), the switched-capacitor network (438.0 x 397.6 um) and the macro that places them (928.2 x 444.8 um). The macro has a configuration of its own, `signoff/sigzbp_macro.toml`, with DRC, LVS, its LEF check and a 60-period ring-down on its extraction (fo 50.029, 49.847 and 50.047 kHz at tt, ss_cold and ff_hot, SIGNOFF PASS on commit 7eb7b34), and the channel's benches simulate its flat extraction in place of the estimated wires between the cells. On the extracted macro every locked row is met, with supply rejection 55.5 dB at worst (ff_hot, mismatch sample 4) against 59.3 dB with the estimated wires, and idd_hf stays open (fault-free baseline of `signoff run signoff/sigzbp.toml --only faults` on commit 0e80ff8).

![sigzbp_ref, drawn layout](doc/sigzbp_ref_layout.png)

![sigzbp_clkgen, drawn layout](doc/sigzbp_clkgen_layout.png)

![sigzbp_ota, drawn layout](doc/sigzbp_ota_layout.png)

![sigzbp_scnet, drawn layout](doc/sigzbp_scnet_layout.png)

![sigzbp, drawn layout](doc/sigzbp_layout.png)

## 2 Ports

The top cell `sigzbp` (spice/sigzbp.spice) has the ports below.

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V, shared with the digital core |
| vss | supply | ground, the only substrate tie |
| inp, inn | input | carrier from the sensing electrodes, any common mode within the supply |
| outp, outn | output | filtered carrier for a 1 pF sampling load on each side |
| clk | input | fs = 10 fo: 500 kHz for the 50 kHz carrier, 50 kHz and 1 MHz in the other modes, 50% duty, CMOS levels; phase 1 follows clk high |
| smp | output | ADC sampling clock, high in phase 1; the ADC samples outp - outn on its falling edge, which follows the falling edge of clk by a few ns and leads the rise of phase 2 by 7.7 ns or more |
| pd | input | power-down, active high; holds vcm and every capacitor plate at vss |
| hf | input | high in the 100 kHz mode (clk at 1 MHz); raises both OTAs' bias |

## 3 Use

`make` simulates the whole channel at the typical corner and prints its figures. `make test` runs what CI runs: the design and measurement tests, then `signoff run` on every configuration in signoff/, then the list of open items. Both install the Python packages of requirements.txt when they are missing, and build the GDS of the four drawn cells from layout/sigzbp_ref.py, layout/sigzbp_clkgen.py, layout/sigzbp_ota.py and layout/sigzbp_scnet.py, and the macro's from layout/sigzbp.py, with `$PYTHON_EXE`, which must have the klayout module. The macro's LEF, build/lef/sigzbp.lef, is written by Magic from layout/sigzbp_lef.tcl.

```
make
make test
```

The project needs `signoff`, the sign-off command installed on the design machine, with ngspice and the sky130A kit under `$PDK_ROOT`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending` with its reason. `make caps` reruns the design script and rewrites `spice/sigzbp_caps.spice`, from which the network's layout takes its unit counts. `make extracted` extracts the drawn network and rewrites the wiring table `python/sigzbp/scnet_extracted.txt` that the design script reads.

Runs that CI does not make are make targets, each writing under build/: `make sweeps` (the model's frequency response, HD3 against amplitude, long spectrum, two-tone and alias records at tt and ss_cold), `make mismatch` (16 supply samples at ss_cold, 8 ringdown and tone samples at tt), `make crossings` (the startup, stability, clock generator, ring-down, tone, noise, 100 kHz ring-down and tone benches and the supply bench on two mismatch samples, once at each crossing of the ranges, with a table of every row at every crossing in build/crossings/table.md, which `make crossings_table` writes again from finished runs), `make step` (OTA charge-step overshoot), `make settling` (the OTAs' and branches' settling error at the end of each phase at fs = 1 MHz, at ss_cold and ff_hot), `make modes` (HD3 on 150-period tones, supply rejection on two mismatch samples and the 5 kHz mode's output offset, in the 5 kHz and 100 kHz modes), `make leak` (the supply tone on each block of the extracted macro in turn, at ff_hot and ss_cold on two mismatch samples), `make reset` (start from a V1 state of +-0.4 V) and `make ripple` (10 against 20 mV of supply tone). `make accuracy` runs the ring-down, tone, channel and supply benches at tt and ss_cold, and the network's ratio bench, at the accuracy reference (reltol 1e-4 with gear and the default trtol and chgtol), at the options of the first sign-off and at the configurations' own, and fails when a row of the chosen options lies outside its tolerance (`make -j 6 accuracy` runs the channel's runs side by side), and `make accuracy_hf` does the same for the 100 kHz ring-down and tone at fs = 1 MHz. `make profile`, after `make signoff`, runs every deck of that sign-off at one corner again with ngspice's counters and writes the CPU, timepoints and Newton iterations of each to build/profile.md. `make plots` draws the datasheet's plots from finished runs and installs matplotlib if it is missing. The model needs Icarus Verilog (`iverilog`, `vvp`), which `.ci/run` installs. The results are recorded in the datasheet and in doc/design_notes.rst.

## 4 Files

| Path | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block, and the capacitors written by the design script |
| layout/ | klayout.db scripts of the four drawn cells and of the macro, the Magic script that writes the macro's LEF, and the script that draws their pictures |
| benches/ | ngspice decks, one a figure group, with their post scripts; the bodies that the carrier modes' decks share (*.inc); the estimated wires between the cells that the design script still reads (wires.inc); the phase-line loads of the clock generator's bench (clkgen_loads.inc, written by python/sigzbp/phase_loads.py from the extracted network and OTA) |
| python/sigzbp/ | design script, charge model of the netlist, measurement code, noise estimate, model runner and sweeps |
| sv/ | real-number SystemVerilog model of the channel and its testbench |
| tests/ | tests of the design script, the measurement code and the model, and the planted faults |
| signoff/ | the sign-off configurations, the locked limits and the open items; signoff/outside/ holds the configuration of the runs outside CI |
| doc/ | datasheet, design review, design notes, plots and the scripts that draw them |
