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

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives every figure with the run that made it, the mismatch and crossing records, the carrier modes, the model's long records and the plots. The table below gives each row of the specification as the sign-off measured it, with the worst value at each of the corners tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C, slow, high R and C) and ff_hot (1.98 V, 85 C, fast, low R and C). The figures come from `signoff run signoff/sigzbp.toml` on commit c0cefea, which ended SIGNOFF PASS. Every channel bench simulates the flat extraction of the drawn macro (`sigzbp`), so the wiring between the cells is extracted too, while the block benches (noise, stability, start-up and the model's block runs) take each cell's own extracted netlist.

| Row | Limit | tt | ss_cold | ff_hot | Worst |
|---|---|---|---|---|---|
| Carrier gain, electrodes to ADC (function_tt, function) | 11.5 to 12.5 dB | 11.89 | 11.83 | 11.96 | 11.83 dB |
| Centre frequency, ring-down fit | 48.5 to 51.5 kHz | 50.03 | 49.92 | 50.04 | 49.92 kHz |
| Q, ring-down fit | 5 to 7 | 6.42 | 6.46 | 6.43 | 6.46 |
| Passband gain at 50 kHz | 11.5 to 12.5 dB | 11.90 | 11.84 | 11.97 | 11.84 dB |
| HD3 at 200 mVpp, steady state | at most -55 dBc | -79.7 | -76.8 | -92.0 | -76.8 dBc |
| Supply rejection, 4 mismatch samples a corner | at least 40 dB | 63.7 | 60.7 | 58.6 | 58.6 dB |
| Input-referred noise, 40 to 60 kHz (estimate) | at most 80 uVrms | 66.4 | 59.0 | 75.0 | 75.0 uVrms |
| Supply current, clocks running, tt only | at most 250 uA | 209.7 |  |  | 209.7 uA |
| OTA differential phase margin, worst configuration | at least 60 deg | 78.0 | 80.4 | 75.4 | 75.4 deg |
| OTA common-mode phase margin, worst configuration | at least 45 deg | 91.0 | 89.6 | 91.5 | 89.6 deg |
| Reference current after ramp and after pd | at least 5 uA | 10.25 | 7.46 | 14.73 | 7.46 uA |
| Model against transistors, centre frequency | at most 1% | 0.002 | 0.170 | 0.002 | 0.170% |

HD3 is fitted over the whole carrier cycles from five ring time constants after pd falls, and a Hann-windowed FFT of the same samples agrees within 0.43 dB at these corners (the project's row hd3_agree, at most 2 dB; design notes 42 and 50). Every bench that refers its output to the input reads the input a quarter clock period before the ADC's edge, clear of the switches' kick, which lowered every gain by 0.15 to 0.25 dB against the earlier records (design note 49).

The project adds rows of its own, all met in the same run. The 5 kHz carrier (clk 50 kHz) reads fo 5.002 to 5.004 kHz, Q 6.42 to 6.43 and gain 12.01 to 12.08 dB, and the 100 kHz carrier (clk 1 MHz, hf high) fo 98.74 to 100.03 kHz, Q 6.43 to 6.68, the tone's fitted ring Q 6.41 to 6.79 (row ring_q_100k, at most 6.86) and gain 11.80 to 11.85 dB, against windows of 4.85 to 5.15 and 97 to 103 kHz, Q 5 to 7 and 12 +-0.5 dB. With hf high the channel takes 257.5, 224.4 and 331.6 uA at tt, ss_cold and ff_hot against the row's 350 uA. The reference current stays at or below 20 uA, and the OTA's DC gain that the model takes from its block run is at least 66 dB (77.3, 75.5 and 79.0 dB). Each drawn cell has its own configuration with DRC in KLayout and Magic, LVS in netgen, a row and a planted layout fault, and so has the macro, `signoff/sigzbp_macro.toml`, with its LEF check, its wiring table built again from its extraction, and a 60-period ring-down on its extraction (fo 48.5 to 51.5 kHz). All five end SIGNOFF PASS in the same CI: the reference's output current, the clock generator's smallest gap and largest delay (delay 4.15, 7.97 and 2.77 ns), the OTA's gain at vcm +-0.2 V with hf low and high on the drawn reference (75.2 dB at worst at the three corners) and the network's charge ratios.

The stretch rows are printed and gate nothing. Supply rejection reaches 58.6 dB against the stretch aim of 55 dB, and noise 75.0 uVrms against 50 uVrms. The supply current in power-down is 5.9 nA at tt with hf low. Noise is an estimate from the OTAs' .noise and the folded kT/C of each switched capacitor, as the specification asks, and not a transient measurement.

Outside CI, `make crossings` runs every channel bench once at each of seven crossings of the ranges on the extracted macro, and the OTA's gain with hf low and high; the datasheet gives the whole table. Every row of the specification holds there. The open items in `signoff/pending` are, among others, the tone's fitted ring at 100 kHz at ss, 85 C, 1.62 V (Q 6.90 against the plan's 6.86, and 6.95 on two of four mismatch samples at ss_cold), the OTA's gain at ss, 85 C, 1.62 V with low R and C (65.2 dB against 66 dB), the demodulator's share of the 350 uA with hf high (331.6 uA at ff_hot leaves 18.4 uA), the clock generator's delay against the plan's 3 ns, the model's modes, the network's wiring and area, the macro's area, and the CPU time of a clock period.

CI, `.ci/run` on a clean clone of commit 5f0f78a with `../shared` beside it and an empty HOME, took 15.6 minutes of wall time on the eight cores of this 2 GHz machine and 73.8 minutes of CPU (user plus system time of `time bash .ci/run`), against the aims of 30 minutes and 150 CPU-minutes, with every configuration at SIGNOFF PASS and the same figures as the sign-off run above. On the extracted macro a clock period at 500 kHz costs 0.70 to 0.94 s of CPU against 1.72 s with the extracted leaves and estimated wires, which halved CI's time. The transient options of the channel's configuration are held against a reltol 1e-4 reference by `make accuracy` at 500 kHz and `make accuracy_hf` at 1 MHz, and each bench's record ends where its fit no longer moves (design notes 31 to 33 and 41). On the macro every figure is within its tolerance but the supply rejection of one mismatch sample at tt and ss_cold, which the chosen options read 1.15 and 1.27 dB low against 1 dB (design note 51, open item `accuracy_rejection`).

The drawn cells are shown below (pictures made by `make layout` from the GDS): the reference (93.0 x 127.3 um), the clock generator (89.9 x 35.6 um), the OTA with its CMFB (101.8 x 205.1 um), the switched-capacitor network (438.0 x 397.6 um) and the macro that places them (928.58 x 445.2 um, 0.413 mm2, its LEF's size).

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
| smp | output | ADC sampling clock, high in phase 1; the ADC samples outp - outn on its falling edge, which follows the falling edge of clk by 52 to 131 ns, because phase 1 is stretched, and leads the rise of phase 2 by 8.3 ns or more |
| pd | input | power-down, active high; holds vcm and every capacitor plate at vss |
| hf | input | high in the 100 kHz mode (clk at 1 MHz); raises both OTAs' bias |

## 3 Use

`make` simulates the whole channel at the typical corner and prints its figures. `make test` runs what CI runs: the design and measurement tests, then `signoff run` on every configuration in signoff/, then the list of open items. Both install the Python packages of requirements.txt when they are missing, and build the GDS of the four drawn cells from layout/sigzbp_ref.py, layout/sigzbp_clkgen.py, layout/sigzbp_ota.py and layout/sigzbp_scnet.py, and the macro's from layout/sigzbp.py, with `$PYTHON_EXE`, which must have the klayout module. The macro's LEF, build/lef/sigzbp.lef, is written by Magic from layout/sigzbp_lef.tcl.

```
make
make test
```

The project needs `signoff`, the sign-off command installed on the design machine, with ngspice and the sky130A kit under `$PDK_ROOT`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending` with its reason. `make caps` reruns the design script and rewrites `spice/sigzbp_caps.spice`, from which the network's layout takes its unit counts. `make extracted` extracts the drawn network and rewrites the wiring table `python/sigzbp/scnet_extracted.txt` that the design script reads, and `make macro_extracted` extracts the macro and its leaves and rewrites the macro's wiring table `python/sigzbp/macro_extracted.txt`, from which the design script takes the summing nodes' wiring between the cells and the clock generator's bench its phase lines' wiring.

Runs that CI does not make are make targets, each writing under build/: `make sweeps` (the model's frequency response, HD3 against amplitude, long spectrum, two-tone and alias records at tt and ss_cold), `make mismatch` (16 supply samples at ss_cold, 8 ringdown and tone samples at tt), `make crossings` (the startup, stability, clock generator, ring-down, tone, noise, 100 kHz ring-down and tone benches, the supply bench on two mismatch samples and the OTA's gain bench with hf low and high, once at each crossing of the ranges, with a table of every row at every crossing in build/crossings/table.md, which `make crossings_table` writes again from finished runs), `make step` (OTA charge-step overshoot), `make settling` (the OTAs' and branches' settling error at the end of each phase at fs = 1 MHz, at ss_cold and ff_hot), `make modes` (HD3 on 150-period tones, supply rejection on two mismatch samples and the 5 kHz mode's output offset, in the 5 kHz and 100 kHz modes), `make leak` (the supply tone on each block of the extracted macro in turn, at ff_hot and ss_cold on two mismatch samples), `make alias` (20 mVpp tones at 450, 550, 950 and 1050 kHz, each folded onto the carrier, at tt, ss_cold and ff_hot), `make reset` (start from a V1 state of +-0.4 V) and `make ripple` (10 against 20 mV of supply tone). `make accuracy` runs the ring-down, tone, channel and supply benches at tt and ss_cold, and the network's ratio bench, at the accuracy reference (reltol 1e-4 with gear and the default trtol and chgtol), at the options of the first sign-off and at the configurations' own, and fails when a row of the chosen options lies outside its tolerance (`make -j 6 accuracy` runs the channel's runs side by side), and `make accuracy_hf` does the same for the 100 kHz ring-down and tone at fs = 1 MHz. `make profile`, after `make signoff`, runs every deck of that sign-off at one corner again with ngspice's counters and writes the CPU, timepoints and Newton iterations of each to build/profile.md. `make plots` draws the datasheet's plots from finished runs and installs matplotlib if it is missing. The model needs Icarus Verilog (`iverilog`, `vvp`), which `.ci/run` installs. The results are recorded in the datasheet and in doc/design_notes.rst.

## 4 Files

| Path | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block, and the capacitors written by the design script |
| layout/ | klayout.db scripts of the four drawn cells and of the macro, the Magic script that writes the macro's LEF, and the script that draws their pictures |
| benches/ | ngspice decks, one a figure group, with their post scripts; the bodies that the carrier modes' decks share (*.inc); the phase-line loads of the clock generator's bench (clkgen_loads.inc, written by python/sigzbp/phase_loads.py from the extracted network and OTA and the macro's wiring table) |
| python/sigzbp/ | design script, charge model of the netlist, measurement code, noise estimate, model runner and sweeps |
| sv/ | real-number SystemVerilog model of the channel and its testbench |
| tests/ | tests of the design script, the measurement code and the model, and the planted faults |
| signoff/ | the sign-off configurations, the locked limits and the open items; signoff/outside/ holds the configuration of the runs outside CI |
| doc/ | datasheet, design review, design notes, plots and the scripts that draw them |
