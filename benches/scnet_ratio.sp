* scnet_ratio.sp   charge ratios of the switched-capacitor network, branch by branch
********************************************************************************

* The network alone, its summing nodes held at vcm by bench sources. Each
* source's current is integrated on a 1 pF bench capacitor, so 1 V there is
* 1 pC into the summing node. The driven nodes step by dv, the p side up and
* the n side down, at times chosen so that each phase window below holds the
* charge of one branch:
*
*   window          s1p, s1n                   s2p, s2n
*   p1, period 1    k46 (out stepped in p1)    C2 (out)
*   p2, period 1    k2 (in)                    k3 (in)
*   p1, period 2    k6 (out sampled in p2)     -
*   p2, period 2    C1 (v1)                    -
*   p1, period 3    -                          k5 (v1 sampled in p2)
*
* The output falls back to vcm in the middle of p1 of period 2, while k46 is
* still connected, so k46 gives back in that window what it took and only
* k6 is left. Period 0 lets the floating plates settle. scnet_ratio_post.py
* reads the integrators at the window edges, 10 ns before each phase rises,
* from a run with steps and one without, whose difference cancels the clock
* feedthrough and the charge injection that does not follow the signal.

.param vcm=0.8 dv=0.1

* ==============================================================================
* supplies, phases and driven nodes
* ==============================================================================

vsup vdd 0 {vdd}
vpd  pd  0 0
vvcm vcm 0 {vcm}

* Period 2 us, p1 rises at 0.1 us. 5 ns edges, the delayed phases 5 ns later,
* 20 ns between one phase's delayed copy falling and the next phase rising.
.param per=2u edge=5n late=5n width=965n t1=0.1u t2={t1 + per/2}
vp1   p1_s   0 pulse(0 {vdd} {t1}        {edge} {edge} {width} {per})
vp1b  p1_bs  0 pulse({vdd} 0 {t1}        {edge} {edge} {width} {per})
vp1d  p1d_s  0 pulse(0 {vdd} {t1 + late} {edge} {edge} {width} {per})
vp1db p1d_bs 0 pulse({vdd} 0 {t1 + late} {edge} {edge} {width} {per})
vp2   p2_s   0 pulse(0 {vdd} {t2}        {edge} {edge} {width} {per})
vp2b  p2_bs  0 pulse({vdd} 0 {t2}        {edge} {edge} {width} {per})
vp2d  p2d_s  0 pulse(0 {vdd} {t2 + late} {edge} {edge} {width} {per})
vp2db p2d_bs 0 pulse({vdd} 0 {t2 + late} {edge} {edge} {width} {per})
rp1   p1_s   p1   1k
rp1b  p1_bs  p1_b 1k
rp1d  p1d_s  p1d  1k
rp1db p1d_bs p1d_b 1k
rp2   p2_s   p2   1k
rp2b  p2_bs  p2_b 1k
rp2d  p2d_s  p2d  1k
rp2db p2d_bs p2d_b 1k

* steps in the middle of a phase: out up in p1 of period 1 and back in p1 of
* period 2, in up in p2 of period 1, v1 up in p2 of period 2
.param tout={t1 + per + 0.5u} tback={tout + per} tin={t2 + per + 0.5u} tv1={t2 + 2*per + 0.5u}
voutp outp 0 pwl(0 {vcm} {tout} {vcm} {tout + edge} {vcm + dv} {tback} {vcm + dv} {tback + edge} {vcm})
voutn outn 0 pwl(0 {vcm} {tout} {vcm} {tout + edge} {vcm - dv} {tback} {vcm - dv} {tback + edge} {vcm})
vinp  inp  0 pwl(0 {vcm} {tin} {vcm} {tin + edge} {vcm + dv})
vinn  inn  0 pwl(0 {vcm} {tin} {vcm} {tin + edge} {vcm - dv})
vv1p  v1p  0 pwl(0 {vcm} {tv1} {vcm} {tv1 + edge} {vcm + dv})
vv1n  v1n  0 pwl(0 {vcm} {tv1} {vcm} {tv1 + edge} {vcm - dv})

* ==============================================================================
* network, summing nodes held at vcm
* ==============================================================================

xdut vdd 0 pd vcm inp inn s1p s1n v1p v1n s2p s2n outp outn p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b sigzbp_scnet

vs1p s1p vcm 0
vs1n s1n vcm 0
vs2p s2p vcm 0
vs2n s2n vcm 0

* charge integrators; the resistors only give node q a DC path (1 s)
fq1p 0 q1p vs1p 1
fq1n 0 q1n vs1n 1
fq2p 0 q2p vs2p 1
fq2n 0 q2n vs2n 1
cq1p q1p 0 1p
cq1n q1n 0 1p
cq2p q2p 0 1p
cq2n q2n 0 1p
rq1p q1p 0 1T
rq1n q1n 0 1T
rq2p q2p 0 1T
rq2n q2n 0 1T

* ==============================================================================
* analyses
* ==============================================================================

.control
set wr_singlescale
set wr_vecnames
save v(q1p) v(q1n) v(q2p) v(q2n)
tran 1n 7.2u 0 5n
let q1p = v(q1p)
let q1n = v(q1n)
let q2p = v(q2p)
let q2n = v(q2n)
wrdata scnet_ratio_step.dat q1p q1n q2p q2n
alterparam dv = 0
reset
tran 1n 7.2u 0 5n
let q1p = v(q1p)
let q1n = v(q1n)
let q2p = v(q2p)
let q2n = v(q2n)
wrdata scnet_ratio_base.dat q1p q1n q2p q2n
.endc

.end
