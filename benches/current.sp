* current.sp   supply current running and in power-down
****************************************************************************

.include ../spice/sigzbp.spice
.include adc.inc
.include drive.inc
.param pd_again=80u

* supply, and power-down again at 80 us
* The ADC load has its own supply so that vsup carries the channel alone.
vsup vdd 0 {vdd}
vadc vdd_adc 0 {vdd}

vcmi cm_s 0 {vdd/2}
rinp cm_s inp 1k
rinn cm_s inn 1k

xdut vdd 0 pd clk inp inn outp outn smp sigzbp
.include wires.inc
xadc vdd_adc 0 smp outp outn adcp adcn adc_load

.control
save i(vsup)
tran 10n 120u 0 20n
meas tran irun avg i(vsup) from=50u to=80u
meas tran idown avg i(vsup) from=100u to=120u
let idd = -irun * 1e6
let ipd = -idown * 1e9
echo idd_ua = $&idd
echo ipd_na = $&ipd
.endc
.end
