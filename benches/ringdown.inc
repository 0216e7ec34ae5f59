****************************************************************************
* ringdown.inc   ring-down deck body, shared by the carrier modes
****************************************************************************

* Times count clock periods, so a mode's deck sets fs after including this.
.include ../spice/sigzbp.spice
.include adc.inc
.include drive.inc

.param amp=0.2 fin={fs/10}
.csparam tstep={5m/fs} tstop={60/fs} tmax={10m/fs}

* supply
vsup vdd 0 {vdd}

* two carrier cycles from period 10, then the input held still
* The second source starts two whole cycles later in antiphase and cancels the first.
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
set wr_singlescale
set wr_vecnames
save v(smp) v(adcp) v(adcn)
tran $&tstep $&tstop 0 $&tmax
let adcd = v(adcp) - v(adcn)
let smp = v(smp)
wrdata ringdown.dat smp adcd
.endc
