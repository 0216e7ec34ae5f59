****************************************************************************
* sigzbp.spice   channel macro: reference, clocks, network and both OTAs
****************************************************************************

* The leaves sit directly in the macro, as drawn, so that the summing nodes,
* the bias and the phases are nets of this cell. The biquad's own netlist
* connects them alike.
.include sigzbp_ref.spice
.include sigzbp_clkgen.spice
.include sigzbp_scnet.spice
.include sigzbp_ota.spice

.subckt sigzbp vdd vss pd hf clk inp inn outp outn smp
xref  vdd vss pd hf ib1 ib2 vcm sigzbp_ref
xclk  vdd vss pd clk p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b smp sigzbp_clkgen
xnet  vdd vss pd vcm inp inn s1p s1n v1p v1n s2p s2n outp outn p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b sigzbp_scnet

* integrator 1, V1 = v1p - v1n
xota1 vdd vss pd ib1 s1n s1p v1p v1n vcm p1 p1_b p2 p2_b sigzbp_ota

* integrator 2, Vout = outp - outn
xota2 vdd vss pd ib2 s2n s2p outp outn vcm p1 p1_b p2 p2_b sigzbp_ota
.ends sigzbp
