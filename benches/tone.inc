****************************************************************************
* tone.inc   tone deck body, shared by the carrier modes
****************************************************************************

* Times count clock periods, so a mode's deck sets fs and its record's
* length after including this.
.include ../spice/sigzbp.spice
.include adc.inc
.include drive.inc

.param amp=0.2 fin={fs/10} periods=150
.csparam tstep={5m/fs} tstop={periods/fs} tmax={10m/fs} idd_from={(periods-40)/fs}

* supply
* The ADC load has its own supply so that vsup carries the channel alone.
vsup vdd 0 {vdd}
vadc vdd_adc 0 {vdd}

* 200 mVpp differential through 1 kOhm per side
vinp in_p 0 sin({vdd/2} {amp/4} {fin})
vinn in_n 0 sin({vdd/2} {-amp/4} {fin})
rinp in_p inp 1k
rinn in_n inn 1k

xdut vdd 0 pd hf clk inp inn outp outn smp sigzbp
xadc vdd_adc 0 smp outp outn adcp adcn adc_load

.control
set wr_singlescale
set wr_vecnames
save v(smp) v(adcp) v(adcn) v(inp) v(inn) i(vsup)
tran $&tstep $&tstop 0 $&tmax
meas tran irun avg i(vsup) from=$&idd_from to=$&tstop
let idd = -irun * 1e6
echo idd_ua = $&idd
let adcd = v(adcp) - v(adcn)
let ind = v(inp) - v(inn)
let smp = v(smp)
wrdata tone.dat smp adcd ind
.endc
