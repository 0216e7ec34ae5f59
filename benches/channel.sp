* channel.sp   carrier gain from the electrodes to the ADC
****************************************************************************

.include ../spice/sigzbp.spice
.include adc.inc
.include drive.inc

* supply
vsup vdd 0 {vdd}

* tissue and excitation
* 100 uApp at 50 kHz through 1 kOhm of tissue gives 99 mVpp between the
* sensing sites. A reference electrode holds the body at mid-supply.
iexc tissue_p tissue_n sin(0 50u 50k)
rtissue tissue_p tissue_n 1k
rbody_p tissue_p body 50k
rbody_n tissue_n body 50k
vbody body_s 0 {vdd/2}
rref body_s body 10k

* sensing electrodes, double layer and spreading resistance
* The 50 mV half-cell mismatch sits in the positive electrode.
vhalf tissue_p half_p 50m
rspread_p half_p el_p 200
rct_p el_p sense_p 2meg
cdl_p el_p sense_p 20n
rspread_n tissue_n el_n 200
rct_n el_n sense_n 2meg
cdl_n el_n sense_n 20n

* leads
rinp sense_p inp 1k
rinn sense_n inn 1k

xdut vdd 0 pd hf clk inp inn outp outn smp sigzbp
xadc vdd 0 smp outp outn adcp adcn adc_load

.control
set wr_singlescale
set wr_vecnames
save v(smp) v(adcp) v(adcn) v(tissue_p) v(tissue_n)
tran 10n 160u 0 20n
let adcd = v(adcp) - v(adcn)
let carrier = v(tissue_p) - v(tissue_n)
let smp = v(smp)
wrdata channel.dat smp adcd carrier
.endc
.end
