****************************************************************************
* sigzbp.spice   channel top: reference, clocks and biquad
****************************************************************************

.include sigzbp_biquad.spice

.subckt sigzbp vdd vss pd hf clk inp inn outp outn smp
xref vdd vss pd hf ib1 ib2 vcm sigzbp_ref
xclk vdd vss pd clk p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b smp sigzbp_clkgen
xbq vdd vss pd ib1 ib2 vcm inp inn outp outn p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b sigzbp_biquad

.ends sigzbp
