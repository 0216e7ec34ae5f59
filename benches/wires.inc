****************************************************************************
* wires.inc   estimated wire loads between the channel's leaf cells
****************************************************************************

* Every channel deck includes this after its xdut line. The leaves carry their
* own extracted wiring, so these are only the wires that the macro will draw
* between them. Port nets of xdut are reached by their bench names.

* phase lines, clock generator to the array's axis
cw_p1    xdut.p1          0  60f
cw_p1_b  xdut.p1_b        0  60f
cw_p1d   xdut.p1d         0  60f
cw_p1d_b xdut.p1d_b       0  60f
cw_p2    xdut.p2          0  60f
cw_p2_b  xdut.p2_b        0  60f
cw_p2d   xdut.p2d         0  60f
cw_p2d_b xdut.p2d_b       0  60f

* bias and vcm, reference to the OTAs and the array
cw_ib1   xdut.ib1         0  20f
cw_ib2   xdut.ib2         0  20f
cw_vcm   xdut.vcm         0  50f

* summing nodes, array edge to the OTA inputs
cw_s1p   xdut.xbq.s1p     0  10f
cw_s1n   xdut.xbq.s1n     0  10f
cw_s2p   xdut.xbq.s2p     0  10f
cw_s2n   xdut.xbq.s2n     0  10f

* OTA outputs to the array, and the outputs on to their pins
cw_v1p   xdut.xbq.v1p     0  20f
cw_v1n   xdut.xbq.v1n     0  20f
cw_outp  outp             0  30f
cw_outn  outn             0  30f

* inputs, pins to the array
cw_inp   inp              0  20f
cw_inn   inn              0  20f
