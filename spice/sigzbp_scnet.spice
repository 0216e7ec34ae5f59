****************************************************************************
* sigzbp_scnet.spice   switched-capacitor network of the biquad
****************************************************************************

.include sigzbp_caps.spice

*---------------------------------------------------------------------------
* transmission gates
*---------------------------------------------------------------------------

* Both devices are low threshold. At ss_cold a standard pfet beside an lvt
* nfet leaves 31 to 40 kOhm at vcm, where body effect starves the nfet, and
* the branches then lose charge. Lengths are the shortest with a model, and
* widths are set for settling only, so the injected charge stays small.

.subckt sigzbp_tg_large a b on on_b vdd vss
xn a on b vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 8.1 pF branch, ron 2.7 kOhm at vcm, ss_cold
xp a on_b b vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt, shortest with a model
.ends sigzbp_tg_large

.subckt sigzbp_tg_small a b on on_b vdd vss
xn a on b vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 1.6 pF branch and resets
xp a on_b b vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends sigzbp_tg_small

*---------------------------------------------------------------------------
* network
*---------------------------------------------------------------------------

* Top plates sit on the summing nodes s1p, s1n, s2p, s2n or on a gate that
* leads to one. Bottom plates sit on driven nodes.

.subckt sigzbp_scnet vdd vss pd vcm inp inn s1p s1n v1p v1n s2p s2n outp outn p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b

* power-down inverters, one beside each half's summing-side gates
xpdnp pd_b pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdpp pd_b pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpdnn pd_b pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdpn pd_b pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* integrating capacitors
xc1p s1p v1p sigzbp_cap_c1
xc1n s1n v1n sigzbp_cap_c1
xc2p s2p outp sigzbp_cap_c2
xc2n s2n outn sigzbp_cap_c2

* k2 into integrator 1, unswitched
xk2p s1p inp sigzbp_cap_k2
xk2n s1n inn sigzbp_cap_k2

* k3 into integrator 2, unswitched
xk3p s2p inp sigzbp_cap_k3
xk3n s2n inn sigzbp_cap_k3

* k4 + k6 from the output into integrator 1, delay-free inverting
xk46p t46p b46p sigzbp_cap_k46
xs46p1 b46p outp p1d p1d_b vdd vss sigzbp_tg_large
xs46p2 b46p vcm p2d p2d_b vdd vss sigzbp_tg_large
xs46p3 t46p s1p p1 p1_b vdd vss sigzbp_tg_large
xs46p4 t46p vcm p2 p2_b vdd vss sigzbp_tg_large
xk46n t46n b46n sigzbp_cap_k46
xs46n1 b46n outn p1d p1d_b vdd vss sigzbp_tg_large
xs46n2 b46n vcm p2d p2d_b vdd vss sigzbp_tg_large
xs46n3 t46n s1n p1 p1_b vdd vss sigzbp_tg_large
xs46n4 t46n vcm p2 p2_b vdd vss sigzbp_tg_large

* k6 from the output into integrator 1, delayed non-inverting
* It samples in phase 2 and gives its charge in phase 1, a full period after
* the k4 + k6 branch saw the same output, so the pair damps by k6 (1 - 1/z).
xk6p t6p b6p sigzbp_cap_k6
xs6p1 b6p outp p2d p2d_b vdd vss sigzbp_tg_small
xs6p2 b6p vcm p1d p1d_b vdd vss sigzbp_tg_small
xs6p3 t6p vcm p2 p2_b vdd vss sigzbp_tg_small
xs6p4 t6p s1p p1 p1_b vdd vss sigzbp_tg_small
xk6n t6n b6n sigzbp_cap_k6
xs6n1 b6n outn p2d p2d_b vdd vss sigzbp_tg_small
xs6n2 b6n vcm p1d p1d_b vdd vss sigzbp_tg_small
xs6n3 t6n vcm p2 p2_b vdd vss sigzbp_tg_small
xs6n4 t6n s1n p1 p1_b vdd vss sigzbp_tg_small

* k5 from V1 into integrator 2, delayed non-inverting
xk5p t5p b5p sigzbp_cap_k5
xs5p1 b5p v1p p2d p2d_b vdd vss sigzbp_tg_large
xs5p2 b5p vcm p1d p1d_b vdd vss sigzbp_tg_large
xs5p3 t5p vcm p2 p2_b vdd vss sigzbp_tg_large
xs5p4 t5p s2p p1 p1_b vdd vss sigzbp_tg_large
xk5n t5n b5n sigzbp_cap_k5
xs5n1 b5n v1n p2d p2d_b vdd vss sigzbp_tg_large
xs5n2 b5n vcm p1d p1d_b vdd vss sigzbp_tg_large
xs5n3 t5n vcm p2 p2_b vdd vss sigzbp_tg_large
xs5n4 t5n s2n p1 p1_b vdd vss sigzbp_tg_large

* reset while pd is high
* Both plates of every integrating capacitor go to vcm, so the filter leaves
* power-down with no differential state to ring out.
xr1 s1p vcm pd pd_b vdd vss sigzbp_tg_small
xr2 v1p vcm pd pd_b vdd vss sigzbp_tg_small
xr3 s1n vcm pd pd_b vdd vss sigzbp_tg_small
xr4 v1n vcm pd pd_b vdd vss sigzbp_tg_small
xr5 s2p vcm pd pd_b vdd vss sigzbp_tg_small
xr6 outp vcm pd pd_b vdd vss sigzbp_tg_small
xr7 s2n vcm pd pd_b vdd vss sigzbp_tg_small
xr8 outn vcm pd pd_b vdd vss sigzbp_tg_small
.ends sigzbp_scnet
