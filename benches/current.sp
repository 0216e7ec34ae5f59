* current.sp   supply current running and in power-down, 50 kHz carrier
****************************************************************************

.include ../spice/sigzbp.spice
.include adc.inc
.include drive.inc
.param pd_again={40/fs}
.csparam tstep={5m/fs} tstop={60/fs} tmax={10m/fs}
.csparam run_from={25/fs} run_to={40/fs} down_from={50/fs}

* supply, and power-down again after 40 periods
* The ADC load has its own supply so that vsup carries the channel alone.
vsup vdd 0 {vdd}
vadc vdd_adc 0 {vdd}

vcmi cm_s 0 {vdd/2}
rinp cm_s inp 1k
rinn cm_s inn 1k

xdut vdd 0 pd hf clk inp inn outp outn smp sigzbp
xadc vdd_adc 0 smp outp outn adcp adcn adc_load

.control
save i(vsup)
tran $&tstep $&tstop 0 $&tmax
meas tran irun avg i(vsup) from=$&run_from to=$&run_to
meas tran idown avg i(vsup) from=$&down_from to=$&tstop
let idd = -irun * 1e6
let ipd = -idown * 1e9
echo idd_ua = $&idd
echo ipd_na = $&ipd
.endc
.end
