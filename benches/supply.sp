* supply.sp   rejection of a 20 mV, 50 kHz supply tone
****************************************************************************

.include ../spice/sigzbp.spice
.include adc.inc
.include drive.inc

.param fin=50k amp=0.02 ripple=0.02 polarity=1

* supply with its tone
* The second run flips the tone on vdd. The ADC load sits on the same supply.
vsup vdd 0 sin({vdd} {polarity*ripple} {fin})

* 20 mVpp differential input tone
vinp in_p 0 sin({vdd/2} {amp/4} {fin})
vinn in_n 0 sin({vdd/2} {-amp/4} {fin})
rinp in_p inp 1k
rinn in_n inn 1k

* start state
* Outside sign-off, kick gives V1 a start state of that many volts 2 us after
* the reset, by a bench charge of C1 kick/2 on each summing node.
.param kick=0 c1=10.67p
ikickp xdut.xbq.s1p 0 pulse(0 {kick*c1/2/1u} 12u 1n 1n 1u 1)
ikickn 0 xdut.xbq.s1n pulse(0 {kick*c1/2/1u} 12u 1n 1n 1u 1)

xdut vdd 0 pd hf clk inp inn outp outn smp sigzbp
.include wires.inc
xadc vdd 0 smp outp outn adcp adcn adc_load

.control
set wr_singlescale
set wr_vecnames
save v(smp) v(adcp) v(adcn) v(inp) v(inn)
tran 10n 160u 0 20n
let adcd = v(adcp) - v(adcn)
let ind = v(inp) - v(inn)
let smp = v(smp)
wrdata supply_plus.dat smp adcd ind
alterparam polarity = -1
reset
tran 10n 160u 0 20n
let adcd = v(adcp) - v(adcn)
let ind = v(inp) - v(inn)
let smp = v(smp)
wrdata supply_minus.dat smp adcd ind
.endc
.end
