****************************************************************************
* supply.inc   supply rejection deck body, shared by the carrier modes
****************************************************************************

* Times count clock periods, so a mode's deck sets fs after including this.
.include ../spice/sigzbp.spice
.include adc.inc
.include drive.inc

.param fin={fs/10} amp=0.02 ripple=0.02 polarity=1 periods=80
.csparam tstep={5m/fs} tstop={periods/fs} tmax={10m/fs}

* supply with its tone
* The second run flips the tone on vdd. The ADC load sits on the same supply.
vsup vdd 0 sin({vdd} {polarity*ripple} {fin})

* 20 mVpp differential input tone
vinp in_p 0 sin({vdd/2} {amp/4} {fin})
vinn in_n 0 sin({vdd/2} {-amp/4} {fin})
rinp in_p inp 1k
rinn in_n inn 1k

* start state
* Outside sign-off, kick gives V1 a start state of that many volts a period
* after the reset, by a bench charge of C1 kick/2 on each summing node.
.param kick=0 c1=10.67p
ikickp xdut.s1p 0 pulse(0 {kick*c1*fs} {6/fs} 1n 1n {0.5/fs} 1)
ikickn 0 xdut.s1n pulse(0 {kick*c1*fs} {6/fs} 1n 1n {0.5/fs} 1)

xdut vdd 0 pd hf clk inp inn outp outn smp sigzbp
xadc vdd 0 smp outp outn adcp adcn adc_load

.control
set wr_singlescale
set wr_vecnames
save v(smp) v(adcp) v(adcn) v(inp) v(inn)
tran $&tstep $&tstop 0 $&tmax
let adcd = v(adcp) - v(adcn)
let ind = v(inp) - v(inn)
let smp = v(smp)
wrdata supply_plus.dat smp adcd ind
alterparam polarity = -1
reset
tran $&tstep $&tstop 0 $&tmax
let adcd = v(adcp) - v(adcn)
let ind = v(inp) - v(inn)
let smp = v(smp)
wrdata supply_minus.dat smp adcd ind
.endc
