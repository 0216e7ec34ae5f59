* model_blocks.sp   OTA and capacitor values for the channel model
********************************************************************************

* benches/model.py puts the corner's models and the cells ahead of this deck.


* ==============================================================================
* OTA in phase 1, biased by the reference
* ==============================================================================

vsup vdd 0 {vdd}
vpd  pd  0 0
vhi  hi  0 {vdd}

xref vdd 0 pd 0 ib ibs vcm sigzbp_ref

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
* capacitors of the drawn network, phases held
* ==============================================================================

* Summing nodes are held at vcm and their currents sensed while one driven
* node at a time carries the AC drive. With p1 and p1d on, k2 and k3 take inp,
* C1 takes v1p, k46 and C2 take outp. With p1 and p2d on, k6 takes outp and
* k5 takes v1p.
vnq  nq  0 {vdd*0.45}
vnhi nhi 0 {vdd}
vnlo nlo 0 0

vain ain  nq dc 0 ac 0
vav1 av1  nq dc 0 ac 0
vaot aout nq dc 0 ac 0
vas1 as1  nq 0
vas2 as2  nq 0
xneta vdd 0 0 nq ain nq as1 nq av1 nq as2 nq aout nq nhi nlo nhi nlo nlo nhi nlo nhi sigzbp_scnet

vbv1 bv1  nq dc 0 ac 0
vbot bout nq dc 0 ac 0
vbs1 bs1  nq 0
vbs2 bs2  nq 0
xnetb vdd 0 0 nq nq nq bs1 nq bv1 nq bs2 nq bout nq nhi nlo nlo nhi nlo nhi nhi nlo sigzbp_scnet

* ==============================================================================
* analyses
* ==============================================================================

.control
set num_threads=1
save op on gp gn vcm vip#branch vsp#branch vsn#branch vas1#branch vas2#branch vbs1#branch vbs2#branch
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

* network branches, one drive at a time
alter vain acmag = 1
ac lin 1 100k 100k
let c = abs(imag(i(vas1)))/w
echo "cap_k2 = $&c"
let c = abs(imag(i(vas2)))/w
echo "cap_k3 = $&c"
alter vain acmag = 0
alter vav1 acmag = 1
alter vbv1 acmag = 1
ac lin 1 100k 100k
let c = abs(imag(i(vas1)))/w
echo "cap_c1 = $&c"
let c = abs(imag(i(vbs2)))/w
echo "cap_k5 = $&c"
alter vav1 acmag = 0
alter vbv1 acmag = 0
alter vaot acmag = 1
alter vbot acmag = 1
ac lin 1 100k 100k
let c = abs(imag(i(vas1)))/w
echo "cap_k46 = $&c"
let c = abs(imag(i(vas2)))/w
echo "cap_c2 = $&c"
let c = abs(imag(i(vbs1)))/w
echo "cap_k6 = $&c"
.endc

.end
