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

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives every figure with the run that made it, the mismatch and crossing records, the model's long records and the plots. The table below gives each row of the specification as the sign-off measured it, with the worst value at each of the corners tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C, slow, high R and C) and ff_hot (1.98 V, 85 C, fast, low R and C). The figures come from `signoff run signoff/sigzbp.toml`, run by `.ci/run` on a clean clone of commit eb685bf on 2026-12-25. In every run the OTAs and the switched-capacitor network are the netlists extracted from their drawn layouts, while the reference and the clock generator are still schematics and the wires between the cells are estimates in `benches/wires.inc`. The sign-off's own table calls such a run "on the schematic" for that reason.

| Row | Limit | tt | ss_cold | ff_hot | Worst |
|---|---|---|---|---|---|
| Carrier gain, electrodes to ADC (function_tt, function) | 11.5 to 12.5 dB | 11.96 | 11.97 | 12.01 | 11.96 dB |
| Centre frequency, ring-down fit | 48.5 to 51.5 kHz | 50.01 | 49.82 | 50.03 | 49.82 kHz |
| Q, ring-down fit | 5 to 7 | 6.42 | 6.49 | 6.42 | 6.49 |
| Passband gain at 50 kHz | 11.5 to 12.5 dB | 11.97 | 11.99 | 12.02 | 11.97 dB |
| HD3 at 200 mVpp | at most -55 dBc | -80.9 | -72.3 | -90.3 | -72.3 dBc |
| Supply rejection, 4 mismatch samples a corner | at least 40 dB | 64.4 | 64.0 | 64.1 | 64.0 dB |
| Input-referred noise, 40 to 60 kHz (estimate) | at most 80 uVrms | 61.6 | 55.6 | 69.2 | 69.2 uVrms |
| Supply current, clocks running, tt only | at most 250 uA | 222 |  |  | 222 uA |
| OTA differential phase margin, worst configuration | at least 60 deg | 80.0 | 82.3 | 77.9 | 77.9 deg |
| OTA common-mode phase margin, worst configuration | at least 45 deg | 90.8 | 87.6 | 91.4 | 87.6 deg |
| Reference current after ramp and after pd | at least 5 uA | 10.20 | 7.43 | 14.57 | 7.43 uA |
| Model against transistors, centre frequency | at most 1% | 0.008 | 0.350 | 0.001 | 0.350% |

The project adds rows of its own. The reference current must stay at or below 20 uA (14.6 uA at ff_hot), and the OTA's DC gain that the model takes from its block run must be at least 66 dB (74.5, 72.2 and 75.6 dB). The drawn OTA's differential gain with its outputs at vcm +-0.2 V must be at least 66 dB in its own configuration (72.9, 71.1 and 68.2 dB at tt, ss_cold and ff_hot, extracted layout, `signoff run signoff/sigzbp_ota.toml`, with DRC, LVS and its layout fault). That configuration ends SIGNOFF OPEN, because at its fourth locked corner, ff_hot_lowv (fast, 85 C, 1.62 V), the gain is 41.1 dB, which stands in `signoff/pending`. The drawn network's charge ratios must lie within 0.1% of the drawn ratios and its halves within 0.05% of each other (0.067 to 0.070% and 0.006% at most, extracted layout, `signoff run signoff/sigzbp_scnet.toml`, which ends SIGNOFF PASS with DRC, LVS and its layout fault).

The stretch rows are printed and gate nothing. Supply rejection reaches 64.0 dB against the stretch aim of 55 dB, and noise 69.2 uVrms against 50 uVrms. The supply current in power-down is 5.7 nA at tt in the same run, and 0.40 nA at ss_cold and 0.96 uA at ff_hot in `signoff sim signoff/sigzbp.toml current` on commit 155e331, before the network was drawn. Noise is an estimate from the OTAs' .noise and the folded kT/C of each switched capacitor, as the specification asks, and not a transient measurement.

Outside CI, and before the network was drawn, 16 mismatch samples of the supply bench at ss_cold read 63.3 to 74.7 dB (mean 67.1 dB), and the crossings of the ranges are recorded in doc/design_notes.rst. At fast process, 85 C and 1.62 V the OTA's gain at swing falls to 41 dB, and the channel's passband gain there is 11.69 dB. This stands in `signoff/pending`, with the cells not drawn yet, the carrier modes, the network's wiring and area over their budgets, and the CPU time of a clock period (1.72 s against 1.0 s).

CI, `.ci/run` on a clean clone of commit eb685bf with `../shared` beside it and an empty HOME, took 23.6 minutes of wall time on the eight cores of this 2 GHz machine and 126.5 minutes of CPU (user plus system time of `time bash .ci/run`), against the aims of 30 minutes and 150 CPU-minutes. The transient options of the channel's configuration are held against a reltol 1e-4 reference by `make accuracy`, and each bench's record ends where its fit no longer moves (design notes 31 to 33). A clock period of the whole channel costs 1.72 s of CPU alone, against the 1.0 s budgeted, which stands in `signoff/pending`.

The drawn OTA with its CMFB and the drawn switched-capacitor network are shown below (drawn layouts, 101.8 x 190.1 um and 438.0 x 397.6 um, pictures made by `make layout` from the GDS).

![sigzbp_ota, drawn layout](doc/sigzbp_ota_layout.png)

![sigzbp_scnet, drawn layout](doc/sigzbp_scnet_layout.png)

## 2 Ports

The top cell `sigzbp` (spice/sigzbp.spice) has the ports below.

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V, shared with the digital core |
| vss | supply | ground, the only substrate tie |
| inp, inn | input | carrier from the sensing electrodes, any common mode within the supply |
| outp, outn | output | filtered carrier for a 1 pF sampling load on each side |
| clk | input | fs = 10 fo: 500 kHz for the 50 kHz carrier, 50 kHz and 1 MHz in the other modes, 50% duty, CMOS levels; phase 1 follows clk high |
| smp | output | ADC sampling clock, high in phase 1; the ADC samples outp - outn on its falling edge, which follows the falling edge of clk by a few ns and leads the rise of phase 2 by 8 ns or more |
| pd | input | power-down, active high; holds vcm and every capacitor plate at vss |
| hf | input | high in the 100 kHz mode (clk at 1 MHz); raises both OTAs' bias |

## 3 Use

`make` simulates the whole channel at the typical corner and prints its figures. `make test` runs what CI runs: the design and measurement tests, then `signoff run` on every configuration in signoff/, then the list of open items. Both install the Python packages of requirements.txt when they are missing, and build the GDS of the four drawn cells from layout/sigzbp_ref.py, layout/sigzbp_clkgen.py, layout/sigzbp_ota.py and layout/sigzbp_scnet.py with `$PYTHON_EXE`, which must have the klayout module.

```
make
make test
```

The project needs `signoff`, the sign-off command installed on the design machine, with ngspice and the sky130A kit under `$PDK_ROOT`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending` with its reason. `make caps` reruns the design script and rewrites `spice/sigzbp_caps.spice`, from which the network's layout takes its unit counts. `make extracted` extracts the drawn network and rewrites the wiring table `python/sigzbp/scnet_extracted.txt` that the design script reads.

Runs that CI does not make are make targets, each writing under build/: `make sweeps` (the model's frequency response, HD3 against amplitude, long spectrum, two-tone and alias records at tt and ss_cold), `make mismatch` (16 supply samples at ss_cold, 8 ringdown and tone samples at tt), `make crossings` (each block's shortest bench at the crossings of the ranges), `make step` (OTA charge-step overshoot), `make settling` (the OTAs' and branches' settling error at the end of each phase at fs = 1 MHz, at ss_cold and ff_hot), `make modes` (HD3 on 150-period tones, supply rejection on two mismatch samples and the 5 kHz mode's output offset, in the 5 kHz and 100 kHz modes), `make reset` (start from a V1 state of +-0.4 V) and `make ripple` (10 against 20 mV of supply tone). `make accuracy` runs the ring-down, tone, channel and supply benches at tt and ss_cold, and the network's ratio bench, at the accuracy reference (reltol 1e-4 with gear and the default trtol and chgtol), at the options of the first sign-off and at the configurations' own, and fails when a row of the chosen options lies outside its tolerance (`make -j 6 accuracy` runs the channel's runs side by side). `make profile`, after `make signoff`, runs every deck of that sign-off at one corner again with ngspice's counters and writes the CPU, timepoints and Newton iterations of each to build/profile.md. `make plots` draws the datasheet's plots from finished runs and installs matplotlib if it is missing. The model needs Icarus Verilog (`iverilog`, `vvp`), which `.ci/run` installs. The results are recorded in the datasheet and in doc/design_notes.rst.

## 4 Files

| Path | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block, and the capacitors written by the design script |
| layout/ | klayout.db scripts of the four drawn cells, and the script that draws their pictures |
| benches/ | ngspice decks, one a figure group, with their post scripts; the bodies that the carrier modes' decks share (*.inc); the estimated wires between the cells (wires.inc); the phase-line loads of the clock generator's bench (clkgen_loads.inc, written by python/sigzbp/phase_loads.py from the extracted network and OTA) |
| python/sigzbp/ | design script, charge model of the netlist, measurement code, noise estimate, model runner and sweeps |
| sv/ | real-number SystemVerilog model of the channel and its testbench |
| tests/ | tests of the design script, the measurement code and the model, and the planted faults |
| signoff/ | the sign-off configurations, the locked limits and the open items; signoff/outside/ holds the configuration of the runs outside CI |
| doc/ | datasheet, design review, design notes, plots and the scripts that draw them |
