* supply_split.sp   20 mV supply tone on one block of the extracted macro
****************************************************************************

* The split netlist is built from the macro's extraction by make leak.
.include ../build/split/sigzbp_split.spice
.include adc.inc
.include drive.inc

.param fin={fs/10} amp=0.02 ripple=0.02 polarity=1 periods=80
.csparam tstep={5m/fs} tstop={periods/fs} tmax={10m/fs}

* supplies
* block picks the toned supply: 1 ref, 2 clk, 3 net, 4 ota1, 5 ota2,
* 6 the macro's own wiring, 7 the ADC load, 0 all of them, as in the
* supply bench. Every other supply is clean.
.param block=0
.param tone=polarity*ripple
vsup_wiring vdd      0 sin({vdd} {(block == 0 || block == 6) ? tone : 0} {fin})
vsup_ref    vdd_ref  0 sin({vdd} {(block == 0 || block == 1) ? tone : 0} {fin})
vsup_clk    vdd_clk  0 sin({vdd} {(block == 0 || block == 2) ? tone : 0} {fin})
vsup_net    vdd_net  0 sin({vdd} {(block == 0 || block == 3) ? tone : 0} {fin})
vsup_ota1   vdd_ota1 0 sin({vdd} {(block == 0 || block == 4) ? tone : 0} {fin})
vsup_ota2   vdd_ota2 0 sin({vdd} {(block == 0 || block == 5) ? tone : 0} {fin})
vsup_adc    vdd_adc  0 sin({vdd} {(block == 0 || block == 7) ? tone : 0} {fin})

* 20 mVpp differential input tone
vinp in_p 0 sin({vdd/2} {amp/4} {fin})
vinn in_n 0 sin({vdd/2} {-amp/4} {fin})
rinp in_p inp 1k
rinn in_n inn 1k

* start state, none unless kick is set
.param kick=0 c1=10.67p
ikickp xdut.s1p 0 pulse(0 {kick*c1*fs} {6/fs} 1n 1n {0.5/fs} 1)
ikickn 0 xdut.s1n pulse(0 {kick*c1*fs} {6/fs} 1n 1n {0.5/fs} 1)

xdut vdd vdd_ref vdd_clk vdd_net vdd_ota1 vdd_ota2 0 pd hf clk inp inn outp outn smp sigzbp_split
xadc vdd_adc 0 smp outp outn adcp adcn adc_load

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
