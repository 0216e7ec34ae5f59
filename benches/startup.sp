* startup.sp   reference start-up from a supply ramp, then hf raised
********************************************************************************

.include ../spice/sigzbp_ref.spice

* ------------------------------------------------------------------ supply
* Ramp from 0 V over 1 ms with pd held low, so the reference must start
* from the ramp alone.
vsupply vsrc  0     pwl(0 0 1m {vdd})
rsupply vsrc  vdd   1
vground vss   0     0

* ------------------------------------------------------------------ power-down
vpdsrc  pdsrc 0     pwl(0 0 1.5m 0 1.500005m {vdd} 1.6m {vdd} 1.600005m 0)
rpd     pdsrc pd    1k

* ------------------------------------------------------------------ hf
* Raised once the reference has restarted, so the hf units add their share
* to both outputs.
vhfsrc  hfsrc 0     pwl(0 0 1.85m 0 1.850005m {vdd})
rhf     hfsrc hf    1k

xdut vdd vss pd hf ib1 ib2 vcm sigzbp_ref

* ------------------------------------------------------------------ OTA input diodes
vmeas1  ib1   load1 0
xload1  load1 load1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vmeas2  ib2   load2 0
xload2  load2 load2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.tran 0.5u 2m

.control
set num_threads=1
run

* after the ramp
meas tran ramp_ib1    find i(vmeas1)  at=1.4m
meas tran ramp_ib2    find i(vmeas2)  at=1.4m
meas tran ramp_supply find i(vsupply) at=1.4m
meas tran ramp_vcm    find v(vcm)     at=1.4m

* power-down
meas tran down_supply find i(vsupply) at=1.58m
meas tran down_ib1    find i(vmeas1)  at=1.58m

* 200 us after pd falls
meas tran again_ib1   find i(vmeas1)  at=1.8m
meas tran again_ib2   find i(vmeas2)  at=1.8m

* 150 us after hf rises
meas tran hf_ib1      find i(vmeas1)  at=2m
meas tran hf_ib2      find i(vmeas2)  at=2m

let iref_ua = ramp_ib1*1e6
print iref_ua
let iref_ua = again_ib1*1e6
print iref_ua
let iref2_ua = ramp_ib2*1e6
print iref2_ua
let iref2_ua = again_ib2*1e6
print iref2_ua
let iref_hf_ua = hf_ib1*1e6
print iref_hf_ua
let iref_hf_ua = hf_ib2*1e6
print iref_hf_ua
let hf_ratio = hf_ib1/again_ib1
print hf_ratio
let vcm_v = ramp_vcm
print vcm_v
let idd_ua = -ramp_supply*1e6
print idd_ua
let ipd_ua = -down_supply*1e6
print ipd_ua
let ib_pd_na = down_ib1*1e9
print ib_pd_na
.endc

.end
