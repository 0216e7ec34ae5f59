* ringdown.sp   centre frequency and Q from a ring-down
****************************************************************************

.include ../spice/sigzbp.spice
.include adc.inc
.include drive.inc

.param fin=50k amp=0.2

* supply
vsup vdd 0 {vdd}

* 40 us burst from 20 us, then the input held still
* The second source starts two whole cycles later in antiphase and cancels the first.
vcmi cm_s 0 {vdd/2}
vbp1 cm_s burst_p sin(0 {amp/4} {fin} 20u)
vbp2 burst_p in_p sin(0 {-amp/4} {fin} 60u)
vbn1 cm_s burst_n sin(0 {-amp/4} {fin} 20u)
vbn2 burst_n in_n sin(0 {amp/4} {fin} 60u)
rinp in_p inp 1k
rinn in_n inn 1k

xdut vdd 0 pd clk inp inn outp outn smp sigzbp
.include wires.inc
xadc vdd 0 smp outp outn adcp adcn adc_load

.control
set wr_singlescale
set wr_vecnames
save v(smp) v(adcp) v(adcn)
tran 10n 120u 0 20n
let adcd = v(adcp) - v(adcn)
let smp = v(smp)
wrdata ringdown.dat smp adcd
.endc
.end
