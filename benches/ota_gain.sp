* ota_gain.sp   OTA differential DC gain with the outputs at vcm +-0.2 V
********************************************************************************

.include ../spice/sigzbp_ota.spice
.include ../spice/sigzbp_ref.spice

* ==============================================================================
* supply, reference and OTA in phase 1
* ==============================================================================

* hf_level=1 reads the gain at the 100 kHz carrier's raised bias.
.param hf_level=0

vsup vdd 0 {vdd}
vpd  pd  0 0
vhi  hi  0 {vdd}
vhf  hf  0 {hf_level*vdd}

xref vdd 0 pd hf ib ibs vcm sigzbp_ref
xibs ibs ibs 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

xota vdd 0 pd ib gp gn op on vcm hi 0 0 hi sigzbp_ota

* next stage on each output
cop op 0 1p
con on 0 1p

.nodeset v(op)={vdd/2} v(on)={vdd/2} v(gp)={vdd/2} v(gn)={vdd/2}

* ==============================================================================
* DC closures, open above a few hertz
* ==============================================================================

* Each input follows the opposite output 0.2 V up or down, so the outputs
* settle 0.4 V apart. The AC drive rides on these offsets.
lfp gp qp 1e6
lfn gn qn 1e6
vfp qp on dc 0.2  ac 0.5
vfn qn op dc -0.2 ac -0.5

* At rest the switched-capacitor loop holds ctrl - vocm at vcmb - vcm.
bcm m 0 v = v(xota.vcmb) + 0.5*(v(op) + v(on)) - v(vcm)
lcm xota.ctrl m 1e6

* ==============================================================================
* analyses
* ==============================================================================

.control
set num_threads=1
save op on gp gn vcm

op
let vod = v(op) - v(on)
let ocm = abs((v(op) + v(on))/2 - v(vcm))
echo "vod_v = $&vod"
let lost = (ocm gt 0.02) | (abs(vod - 0.4) gt 0.02)

* The gain is read between the gates and the outputs, so the feedback
* network does not enter it.
ac lin 1 0.1 0.1
let a = mag((v(op) - v(on))/(v(gp) - v(gn)))
let g = db(a)
if op1.lost
  echo "outputs not at vcm +-0.2 V, no gain figure"
else
  echo "gain_db = $&g"
end
.endc

.end
