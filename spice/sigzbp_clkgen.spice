********************************************************************************
* sigzbp_clkgen.spice   two-phase non-overlapping clock generator
********************************************************************************

.subckt sigzbp_clkgen vdd vss pd clk p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b smp

* -------------------------------------------------------------- clock stretch
* The falling edge of clk reaches the loop late, about 60 ns at tt, 90 ns at
* ss_cold and 45 ns at ff_hot, so phase 1 takes that much from phase 2. At
* fs = 1 MHz OTA2 and the delay-free branch are still settling at the end of
* phase 1, while phase 2 has time to spare. The slow edge is a pfet's, so the
* slow corners get the longest stretch.
* pd holds stretch_b low, so the stage stands still in power-down.
xmn_stretch_b        stretch_b         clk               vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fast fall, phase 1 starts on time
xmn_stretch_pd       stretch_b         pd                vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_stretch_pd       stretch_mid       pd                vdd          vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_stretch_b        stretch_b         clk               stretch_mid  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=7    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow rise, sets the stretch
xmc_stretch          vss               stretch_b         vss          vss sky130_fd_pr__nfet_01v8 w=2.6  l=8    ad=0.754  as=0.754  pd=5.78 ps=5.78 $ gate capacitor, 0.17 pF once inverted
xmn_stretch          stretch           stretch_b         vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_stretch          stretch           stretch_b         vdd          vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* --------------------------------------------------------------- clock gating
* pd holds gate1 low and gate2 high, which parks the loop in phase 1
xmn_gate1a           gate1             stretch           vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_gate1b           gate1             pd                vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_gate1a           gate1_mid         pd                vdd          vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1
xmp_gate1b           gate1             stretch           gate1_mid    vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1
xmn_gate2            gate2             gate1             vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_gate2            gate2             gate1             vdd          vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* -------------------------------------------------------------- phase 1 early
* loop gate, series pfets three times wider
xmn_nor1a            nor1              gate1             vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_nor1b            nor1              feedback2         vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_nor1a            nor1_mid          gate1             vdd          vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1
xmp_nor1b            nor1              feedback2         nor1_mid     vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1
* buffers and splitter, minimum size
xmn_early1_b         early1_b          nor1              vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_early1_b         early1_b          nor1              vdd          vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_early1           early1            early1_b          vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_early1           early1            early1_b          vdd          vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_drive1           drive1            early1            vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_drive1           drive1            early1            vdd          vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* The always-on pass gate stands in for an inverter delay, so p1 and p1_b cross together.
xmn_pass1            pass1             vdd               early1       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_pass1            pass1             vss               early1       vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* drivers for 0.2 pF, about 1 ns edges at ss_cold
xmn_p1               p1                drive1            vss          vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xmp_p1               p1                drive1            vdd          vdd sky130_fd_pr__pfet_01v8 w=2.6  l=0.15 ad=0.754  as=0.754  pd=5.78 ps=5.78
xmn_p1_b             p1_b              pass1             vss          vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xmp_p1_b             p1_b              pass1             vdd          vdd sky130_fd_pr__pfet_01v8 w=2.6  l=0.15 ad=0.754  as=0.754  pd=5.78 ps=5.78
* sample strobe for the ADC, 50 fF
xmn_smp              smp               drive1            vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_smp              smp               drive1            vdd          vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58

* ------------------------------------------------------------ phase 1 delayed
* Each cell discharges a MIM through a long nfet. The cells are fed from early1_b so the slow,
* nfet-timed edge is the falling edge of the phase, which varies least over the corners.
xmn_delay1_slow_a    delay1_slow_a     early1_b          vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=3    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel, sets the delay with its 8 fF
xmp_delay1_slow_a    delay1_slow_a     early1_b          vdd          vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.8  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ recharge, off the critical edge
xc_delay1a           delay1_slow_a     vss               sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 8 fF
xmn_delay1_mid       delay1_mid        delay1_slow_a     vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_delay1_mid       delay1_mid        delay1_slow_a     vdd          vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_delay1_slow_b    delay1_slow_b     delay1_mid        vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=3    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel, sets the delay with its 8 fF
xmp_delay1_slow_b    delay1_slow_b     delay1_mid        vdd          vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.8  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ recharge, off the critical edge
xc_delay1b           delay1_slow_b     vss               sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 8 fF
xmn_late1_b          late1_b           delay1_slow_b     vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_late1_b          late1_b           delay1_slow_b     vdd          vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* splitter and drivers, as for p1
xmn_drive1d          drive1d           late1_b           vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_drive1d          drive1d           late1_b           vdd          vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_pass1d           pass1d            vdd               late1_b      vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_pass1d           pass1d            vss               late1_b      vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_p1d_b            p1d_b             drive1d           vss          vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xmp_p1d_b            p1d_b             drive1d           vdd          vdd sky130_fd_pr__pfet_01v8 w=2.6  l=0.15 ad=0.754  as=0.754  pd=5.78 ps=5.78
xmn_p1d              p1d               pass1d            vss          vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xmp_p1d              p1d               pass1d            vdd          vdd sky130_fd_pr__pfet_01v8 w=2.6  l=0.15 ad=0.754  as=0.754  pd=5.78 ps=5.78

* ----------------------------------------------------------- phase 1 feedback
* Taken from the p1d_b output, so phase 2 waits for the loaded p1d edge itself.
xmn_feedback1_slow_a feedback1_slow_a  p1d_b             vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=3    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel, sets the gap
xmp_feedback1_slow_a feedback1_slow_a  p1d_b             vdd          vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.8  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ recharge, off the critical edge
xc_feedback1a        feedback1_slow_a  vss               sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 32 fF
xmn_feedback1_mid    feedback1_mid     feedback1_slow_a  vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_feedback1_mid    feedback1_mid     feedback1_slow_a  vdd          vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_feedback1_slow_b feedback1_slow_b  feedback1_mid     vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=3    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel, sets the gap
xmp_feedback1_slow_b feedback1_slow_b  feedback1_mid     vdd          vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.8  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ recharge, off the critical edge
xc_feedback1b        feedback1_slow_b  vss               sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 32 fF
xmn_feedback1_b      feedback1_b       feedback1_slow_b  vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_feedback1_b      feedback1_b       feedback1_slow_b  vdd          vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_feedback1        feedback1         feedback1_b       vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_feedback1        feedback1         feedback1_b       vdd          vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* -------------------------------------------------------------- phase 2 early
* loop gate, series pfets three times wider
xmn_nor2a            nor2              gate2             vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_nor2b            nor2              feedback1         vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_nor2a            nor2_mid          gate2             vdd          vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1
xmp_nor2b            nor2              feedback1         nor2_mid     vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1
* buffers and splitter, minimum size
xmn_early2_b         early2_b          nor2              vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_early2_b         early2_b          nor2              vdd          vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_early2           early2            early2_b          vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_early2           early2            early2_b          vdd          vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_drive2           drive2            early2            vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_drive2           drive2            early2            vdd          vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* The always-on pass gate stands in for an inverter delay, so p2 and p2_b cross together.
xmn_pass2            pass2             vdd               early2       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_pass2            pass2             vss               early2       vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* drivers for 0.2 pF, about 1 ns edges at ss_cold
xmn_p2               p2                drive2            vss          vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xmp_p2               p2                drive2            vdd          vdd sky130_fd_pr__pfet_01v8 w=2.6  l=0.15 ad=0.754  as=0.754  pd=5.78 ps=5.78
xmn_p2_b             p2_b              pass2             vss          vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xmp_p2_b             p2_b              pass2             vdd          vdd sky130_fd_pr__pfet_01v8 w=2.6  l=0.15 ad=0.754  as=0.754  pd=5.78 ps=5.78

* ------------------------------------------------------------ phase 2 delayed
* Each cell discharges a MIM through a long nfet. The cells are fed from early2_b so the slow,
* nfet-timed edge is the falling edge of the phase, which varies least over the corners.
xmn_delay2_slow_a    delay2_slow_a     early2_b          vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=3    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel, sets the delay with its 8 fF
xmp_delay2_slow_a    delay2_slow_a     early2_b          vdd          vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.8  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ recharge, off the critical edge
xc_delay2a           delay2_slow_a     vss               sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 8 fF
xmn_delay2_mid       delay2_mid        delay2_slow_a     vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_delay2_mid       delay2_mid        delay2_slow_a     vdd          vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_delay2_slow_b    delay2_slow_b     delay2_mid        vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=3    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel, sets the delay with its 8 fF
xmp_delay2_slow_b    delay2_slow_b     delay2_mid        vdd          vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.8  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ recharge, off the critical edge
xc_delay2b           delay2_slow_b     vss               sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 8 fF
xmn_late2_b          late2_b           delay2_slow_b     vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_late2_b          late2_b           delay2_slow_b     vdd          vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* splitter and drivers, as for p2
xmn_drive2d          drive2d           late2_b           vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_drive2d          drive2d           late2_b           vdd          vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_pass2d           pass2d            vdd               late2_b      vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_pass2d           pass2d            vss               late2_b      vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_p2d_b            p2d_b             drive2d           vss          vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xmp_p2d_b            p2d_b             drive2d           vdd          vdd sky130_fd_pr__pfet_01v8 w=2.6  l=0.15 ad=0.754  as=0.754  pd=5.78 ps=5.78
xmn_p2d              p2d               pass2d            vss          vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xmp_p2d              p2d               pass2d            vdd          vdd sky130_fd_pr__pfet_01v8 w=2.6  l=0.15 ad=0.754  as=0.754  pd=5.78 ps=5.78

* ----------------------------------------------------------- phase 2 feedback
* Taken from the p2d_b output, so phase 1 waits for the loaded p2d edge itself.
xmn_feedback2_slow_a feedback2_slow_a  p2d_b             vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=3    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel, sets the gap
xmp_feedback2_slow_a feedback2_slow_a  p2d_b             vdd          vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.8  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ recharge, off the critical edge
xc_feedback2a        feedback2_slow_a  vss               sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 32 fF
xmn_feedback2_mid    feedback2_mid     feedback2_slow_a  vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_feedback2_mid    feedback2_mid     feedback2_slow_a  vdd          vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_feedback2_slow_b feedback2_slow_b  feedback2_mid     vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=3    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel, sets the gap
xmp_feedback2_slow_b feedback2_slow_b  feedback2_mid     vdd          vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.8  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ recharge, off the critical edge
xc_feedback2b        feedback2_slow_b  vss               sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 32 fF
xmn_feedback2_b      feedback2_b       feedback2_slow_b  vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_feedback2_b      feedback2_b       feedback2_slow_b  vdd          vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_feedback2        feedback2         feedback2_b       vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_feedback2        feedback2         feedback2_b       vdd          vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends sigzbp_clkgen
