****************************************************************************
* sigzbp_biquad.spice   high-Q switched-capacitor biquad, fully differential
****************************************************************************

.include sigzbp_scnet.spice

.subckt sigzbp_biquad vdd vss pd ib1 ib2 vcm inp inn outp outn p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b
xnet vdd vss pd vcm inp inn s1p s1n v1p v1n s2p s2n outp outn p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b sigzbp_scnet

* integrator 1, V1 = v1p - v1n
xota1 vdd vss pd ib1 s1n s1p v1p v1n vcm p1 p1_b p2 p2_b sigzbp_ota

* integrator 2, Vout = outp - outn
xota2 vdd vss pd ib2 s2n s2p outp outn vcm p1 p1_b p2 p2_b sigzbp_ota
.ends sigzbp_biquad
