* tone.sp   passband gain and HD3 at 200 mVpp
****************************************************************************

.include ../spice/sigzbp.spice
.include adc.inc
.include drive.inc

.param fin=50k amp=0.2

* supply
vsup vdd 0 {vdd}

* 200 mVpp differential through 1 kOhm per side
vinp in_p 0 sin({vdd/2} {amp/4} {fin})
vinn in_n 0 sin({vdd/2} {-amp/4} {fin})
rinp in_p inp 1k
rinn in_n inn 1k

xdut vdd 0 pd clk inp inn outp outn smp sigzbp
.include wires.inc
xadc vdd 0 smp outp outn adcp adcn adc_load

.control
set wr_singlescale
set wr_vecnames
save v(smp) v(adcp) v(adcn) v(inp) v(inn)
tran 10n 300u 0 20n
let adcd = v(adcp) - v(adcn)
let ind = v(inp) - v(inn)
let smp = v(smp)
wrdata tone.dat smp adcd ind
.endc
.end
