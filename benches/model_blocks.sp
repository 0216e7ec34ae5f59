* model_blocks.sp   OTA and capacitor values for the channel model
********************************************************************************

* benches/model.py puts the corner's models and the cells ahead of this deck.

.include ../spice/sigzbp_caps.spice

* ==============================================================================
* OTA in phase 1, biased by the reference
* ==============================================================================

vsup vdd 0 {vdd}
vpd  pd  0 0
vhi  hi  0 {vdd}

xref vdd 0 pd ib ibs vcm sigzbp_ref

xota vdd 0 pd ib gp gn op on vcm hi 0 0 hi sigzbp_ota

* known loads, so that two of them give the transconductance and the OTA's own
* output capacitance
cop op 0 10p
con on 0 10p

.nodeset v(op)={vdd/2} v(on)={vdd/2} v(gp)={vdd/2} v(gn)={vdd/2}

* ==============================================================================
* DC closures, open above a few hertz
* ==============================================================================

* Each input follows the opposite output, offset so that the outputs settle
* 2 x offset apart.
lfp gp qp 1e6
lfn gn qn 1e6
vfp qp on dc 0 ac 0.5
vfn qn op dc 0 ac -0.5

* At rest the switched-capacitor loop holds ctrl - vocm at vcmb - vcm.
bcm m 0 v = v(xota.vcmb) + 0.5*(v(op) + v(on)) - v(vcm)
lcm xota.ctrl m 1e6

* Differential drive above a few hertz, through capacitors that load the
* outputs by nothing at 0.1 Hz. The current into the gates is sensed.
vdp dp 0 dc 0 ac 0.5
vdn dn 0 dc 0 ac -0.5
cdp dp ap 100p
cdn dn an 100p
vip ap gp 0
vin an gn 0

* ==============================================================================
* second OTA, input pair fully steered, outputs held at vcm
* ==============================================================================

* Half the difference of the output currents is the current that each side
* can give when the pair saturates, which sets the slew rate.
xslew vdd 0 pd ibs hp hn sp sn vcm hi 0 0 hi sigzbp_ota
ecm cm 0 vcm 0 1
vhp hp cm dc 0.25
vhn hn cm dc -0.25
vsp sp cm 0
vsn sn cm 0
bcs ms 0 v = v(xslew.vcmb)
lcs xslew.ctrl ms 1e6

* ==============================================================================
* capacitors, one of each branch, top plate driven
* ==============================================================================

vcap tc 0 dc 0 ac 1
vc1  tc t1 0
vc2  tc t2 0
vk2  tc t3 0
vk3  tc t4 0
vk46 tc t5 0
vk6  tc t6 0
vk5  tc t7 0
xc1  t1 0 sigzbp_cap_c1
xc2  t2 0 sigzbp_cap_c2
xk2  t3 0 sigzbp_cap_k2
xk3  t4 0 sigzbp_cap_k3
xk46 t5 0 sigzbp_cap_k46
xk6  t6 0 sigzbp_cap_k6
xk5  t7 0 sigzbp_cap_k5

* ==============================================================================
* analyses
* ==============================================================================

.control
set num_threads=1
save op on gp gn vcm vip#branch vsp#branch vsn#branch vc1#branch vc2#branch vk2#branch vk3#branch vk46#branch vk6#branch vk5#branch
let w = 2*pi*100k

* outputs at vcm
op
let ocm = (v(op) + v(on))/2 - v(vcm)
let vod = v(op) - v(on)
echo "rest_ocm_v = $&ocm"
echo "rest_vod_v = $&vod"
let islew = abs(i(vsp) - i(vsn))/2
echo "slew_a = $&islew"
ac lin 1 0.1 0.1
let g = db(mag((v(op) - v(on))/(v(gp) - v(gn))))
echo "gain_db = $&g"

ac lin 1 100k 100k
let a = mag((v(op) - v(on))/(v(gp) - v(gn)))
echo "gain_10p = $&a"
let cin = imag(i(vip)/v(gp))/w
echo "input_f = $&cin"
foreach name c1 c2 k2 k3 k46 k6 k5
  let c = imag(i(v$name))/w
  echo "cap_$name = $&c"
end

alter cop 20p
alter con 20p
ac lin 1 100k 100k
let a = mag((v(op) - v(on))/(v(gp) - v(gn)))
echo "gain_20p = $&a"
alter cop 10p
alter con 10p

* outputs at vcm +-0.2 V
alter vfp dc = 0.2
alter vfn dc = -0.2
op
let ocm = (v(op) + v(on))/2 - v(vcm)
let vod = v(op) - v(on)
echo "swing_ocm_v = $&ocm"
echo "swing_vod_v = $&vod"
ac lin 1 0.1 0.1
let g = db(mag((v(op) - v(on))/(v(gp) - v(gn))))
echo "gain_swing_db = $&g"

.endc

.end
