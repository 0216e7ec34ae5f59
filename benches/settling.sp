* settling.sp   OTA2 and branch settling at the end of phase 1, fs = 1 MHz
****************************************************************************

.include ../spice/sigzbp.spice
.include adc.inc

.param fs=1meg hf_level=1 amp=0.2 fin={fs/10} held=33 held2=44
.csparam tstep={5m/fs} tstop={(held2+6)/fs} tmax={10m/fs}
.csparam before={(held-0.5)/fs} rise={(held+0.5)/fs} final={(held+4.4)/fs}
.csparam before2={(held2-0.1)/fs} rise2={(held2+0.9)/fs} final2={(held2+5.4)/fs}

* supply
vsup vdd 0 {vdd}

* clock, power-down and hf
* Phase 1 of period 33 and phase 2 of period 45 are held for over 4 us, so
* their ends show where the outputs and the branches that sample them settle,
* against where a normal phase leaves them.
vtick tick 0 pulse(0 {vdd} {0.5/fs} 5n 5n {0.5/fs-5n} {1/fs})
vhold hold 0 pulse(0 {vdd} {held/fs+0.5/fs} 5n 5n {4/fs} 1)
vhold2 hold2 0 pulse(0 1 {held2/fs+1/fs} 5n 5n {4/fs} 1)
rtick tick 0 1meg
rhold hold 0 1meg
rhold2 hold2 0 1meg
bclk clk_s 0 v = max(v(tick), v(hold)) * (1 - v(hold2))
rclk clk_s clk 1k
vpd pd_s 0 pwl(0 {vdd} {5/fs} {vdd} {5/fs+5n} 0)
rpd pd_s pd 1k
vhf hf_s 0 {hf_level*vdd}
rhf hf_s hf 1k

* two carrier cycles from period 10, then the input held still, so
* nothing but the filter's own ring moves the output in the held phase
vcmi cm_s 0 {vdd/2}
vbp1 cm_s burst_p sin(0 {amp/4} {fin} {10/fs})
vbp2 burst_p in_p sin(0 {-amp/4} {fin} {30/fs})
vbn1 cm_s burst_n sin(0 {-amp/4} {fin} {10/fs})
vbn2 burst_n in_n sin(0 {amp/4} {fin} {30/fs})
rinp in_p inp 1k
rinn in_n inn 1k

xdut vdd 0 pd hf clk inp inn outp outn smp sigzbp
xadc vdd 0 smp outp outn adcp adcn adc_load

.control
set num_threads=1
save v(xdut.p1) v(xdut.p2) v(xdut.v1p) v(xdut.v1n) v(xdut.xnet.b5p) v(xdut.xnet.b5n) v(xdut.xnet.t5p) v(xdut.xnet.t5n) v(xdut.xnet.b6p) v(xdut.xnet.b6n) v(xdut.xnet.t6p) v(xdut.xnet.t6n) v(outp) v(outn) v(xdut.xnet.b46p) v(xdut.xnet.b46n) v(xdut.s1p) v(xdut.s1n)
tran $&tstep $&tstop 0 $&tmax

let out = v(outp) - v(outn)
let branch = v(xdut.xnet.b46p) - v(xdut.xnet.b46n) - v(xdut.s1p) + v(xdut.s1n)

* length of a normal phase 1, the period before
meas tran p1_rise when v(xdut.p1)=0.9 rise=1 td=$&before
meas tran p1_fall when v(xdut.p1)=0.9 fall=1 td=$&before
meas tran held_rise when v(xdut.p1)=0.9 rise=1 td=$&rise
let open = held_rise + p1_fall - p1_rise

* values at the start, where a normal phase ends, and after 4 us
meas tran out_start find out at=$&held_rise
meas tran out_open find out at=$&open
meas tran out_final find out at=$&final
meas tran branch_open find branch at=$&open
meas tran branch_final find branch at=$&final

let phase_ns = (p1_fall - p1_rise) * 1e9
let step_mv = (out_final - out_start) * 1e3
let ota2_pct = 100 * abs((out_open - out_final) / (out_final - out_start))
let branch_pct = 100 * abs((branch_open - branch_final) / (out_final - out_start))
let switches_pct = branch_pct - ota2_pct

* phase 2: V1 and the k5 branch, which samples it
let v1 = v(xdut.v1p) - v(xdut.v1n)
let branch5 = v(xdut.xnet.b5p) - v(xdut.xnet.t5p) - v(xdut.xnet.b5n) + v(xdut.xnet.t5n)
meas tran p2_rise when v(xdut.p2)=0.9 rise=1 td=$&before2
meas tran p2_fall when v(xdut.p2)=0.9 fall=1 td=$&before2
meas tran held2_rise when v(xdut.p2)=0.9 rise=1 td=$&rise2
let open2 = held2_rise + p2_fall - p2_rise
meas tran v1_open find v1 at=$&open2
meas tran v1_final find v1 at=$&final2
meas tran branch5_open find branch5 at=$&open2
meas tran branch5_final find branch5 at=$&final2
let branch6 = v(xdut.xnet.b6p) - v(xdut.xnet.t6p) - v(xdut.xnet.b6n) + v(xdut.xnet.t6n)
meas tran out2_open find out at=$&open2
meas tran out2_final find out at=$&final2
meas tran branch6_open find branch6 at=$&open2
meas tran branch6_final find branch6 at=$&final2
let out2_pct = 100 * abs((out2_open - out2_final) / out2_final)
let branch6_pct = 100 * abs((branch6_open - branch6_final) / out2_final)
let v1_mv = v1_final * 1e3
let ota1_pct = 100 * abs((v1_open - v1_final) / v1_final)
let branch5_pct = 100 * abs((branch5_open - branch5_final) / v1_final)
echo phase_ns = $&phase_ns
echo step_mv = $&step_mv
echo ota2_pct = $&ota2_pct
echo branch_pct = $&branch_pct
echo switches_pct = $&switches_pct
echo v1_mv = $&v1_mv
echo ota1_pct = $&ota1_pct
echo branch5_pct = $&branch5_pct
echo out2_pct = $&out2_pct
echo branch6_pct = $&branch6_pct
.endc
.end
