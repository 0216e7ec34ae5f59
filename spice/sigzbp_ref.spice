********************************************************************************
* sigzbp_ref.spice   beta-multiplier current reference and vcm source
********************************************************************************

.subckt sigzbp_ref vdd vss pd hf ib1 ib2 vcm

* ------------------------------------------------------------------ core, nmos
* Both nfets are cascoded because drain-induced Vth shift in xmn2 otherwise
* moves the 70 mV across xr1 by several percent per volt of supply.
xmn1  d1    ngate vss   vss sky130_fd_pr__nfet_01v8     w=4    l=2  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ unit, moderate inversion at 5 uA
xmn2a d2    ngate nsrc  vss sky130_fd_pr__nfet_01v8     w=4    l=2  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ four units, K = 4
xmn2b d2    ngate nsrc  vss sky130_fd_pr__nfet_01v8     w=4    l=2  ad=1.16   as=1.16   pd=8.58   ps=8.58
xmn2c d2    ngate nsrc  vss sky130_fd_pr__nfet_01v8     w=4    l=2  ad=1.16   as=1.16   pd=8.58   ps=8.58
xmn2d d2    ngate nsrc  vss sky130_fd_pr__nfet_01v8     w=4    l=2  ad=1.16   as=1.16   pd=8.58   ps=8.58
xmnc1 ngate vnc   d1    vss sky130_fd_pr__nfet_01v8     w=4    l=1  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ wide-swing diode, holds d1 near d2
xmnc2 pbias vnc   d2    vss sky130_fd_pr__nfet_01v8     w=4    l=1  ad=1.16   as=1.16   pd=8.58   ps=8.58

* Use res_high_po here and in the vcm string, never res_xhigh_po, which misbehaves in ngspice.
xr1   nsrc  vss   vss   sky130_fd_pr__res_high_po_0p35  l=12.5                                             $ 13.4 kohm, sets 5 uA per branch

* ------------------------------------------------------------------ core, pmos
* Low-Vt pfets in every current path, because the standard pfet needs over
* 1.2 V of Vsg at ss_cold.
xmp3  pbias pbias vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=16   l=2  ad=4.64   as=4.64   pd=32.58  ps=32.58  $ unit, wide for vdsat near 0.16 V
xmp4  s4    pbias vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=16   l=2  ad=4.64   as=4.64   pd=32.58  ps=32.58
xmpc4 ngate vpc   s4    vdd sky130_fd_pr__pfet_01v8_lvt w=8    l=1  ad=2.32   as=2.32   pd=16.58  ps=16.58  $ cascode, same Vsd on xmp4 as on outputs

* ------------------------------------------------------------------ cascode bias
xmn5  vpc   ngate vss   vss sky130_fd_pr__nfet_01v8     w=1    l=2  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ 1.1 uA
xmpb  vpc   vpc   vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=6  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ weak diode, 0.25 V over vdsat on xmp4, xmo
xmp6  vnc   pbias vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=2    l=2  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ 0.85 uA
xmnb  vnc   vnc   vss   vss sky130_fd_pr__nfet_01v8     w=0.42 l=8  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ vnc 0.95 V, 80 mV over vdsat on xmn1, xmn2

* ------------------------------------------------------------------ outputs
* Both outputs are drawn identically so that supply ripple reaches them in common mode.
xmo1a nc1   pbias vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=16   l=2  ad=4.64   as=4.64   pd=32.58  ps=32.58  $ two units, 10 uA
xmo1b nc1   pbias vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=16   l=2  ad=4.64   as=4.64   pd=32.58  ps=32.58
xmc1  ib1   vpc   nc1   vdd sky130_fd_pr__pfet_01v8_lvt w=16   l=1  ad=4.64   as=4.64   pd=32.58  ps=32.58  $ cascode, saturated up to ib1 = 1.1 V at ss_cold

xmo2a nc2   pbias vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=16   l=2  ad=4.64   as=4.64   pd=32.58  ps=32.58
xmo2b nc2   pbias vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=16   l=2  ad=4.64   as=4.64   pd=32.58  ps=32.58
xmc2  ib2   vpc   nc2   vdd sky130_fd_pr__pfet_01v8_lvt w=16   l=1  ad=4.64   as=4.64   pd=32.58  ps=32.58

* ------------------------------------------------------------------ hf top-up
* With hf high each output gets a further 30/2 unit, driven from pup rather
* than pbias, so the raise is m (F - k Iref) with F = Vgs/R from its own
* generator. The beta multiplier gives most current where the resistors are
* low and the silicon hot and fast, where the OTAs need no raise, so the
* top-up fades there (0.4 uA a side at ff_hot) and reaches 4.4 uA a side at
* ss_cold. The generator runs only with hf high and takes about 7 uA.
* Those figures are the drawn block's. This schematic gives about twice the
* top-up, because the layout splits the share, the diode and the hf units
* into fingers of other widths, whose binned models carry other currents per
* width, so the benches take the reference from its extracted layout.
xmo1h nh1   pup   vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=30   l=2  ad=8.7    as=8.7    pd=60.58  ps=60.58
xsh1  ib1   hf_b  nh1   vdd sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
xmo2h nh2   pup   vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=30   l=2  ad=8.7    as=8.7    pd=60.58  ps=60.58
xsh2  ib2   hf_b  nh2   vdd sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
xhip  hf_b  hf    vdd   vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhin  hf_b  hf    vss   vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* F: the follower xmg2 holds the Vgs of xmg1 across xrg1 to xrg4
xmgi  gs    pbias vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=4    l=2  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 1.3 uA at tt
xmgs  ga    hf_b  gs    vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmg1  ga    gb    vss   vss sky130_fd_pr__nfet_01v8     w=4    l=2  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ weak inversion, Vgs 0.58 to 0.64 V
xmg2  pup   ga    gb    vss sky130_fd_pr__nfet_01v8     w=4    l=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
xmgc  vss   ga    vss   vss sky130_fd_pr__nfet_01v8     w=4    l=8  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 0.27 pF, dominant pole of the loop
xmgo  ga    hf_b  vss   vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off with hf low
xmgd  ga    pd    vss   vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ and in power-down
xrg1  gb    gr1   vss   sky130_fd_pr__res_high_po_0p35  l=25                                               $ 156 kohm in all
xrg2  gr1   gr2   vss   sky130_fd_pr__res_high_po_0p35  l=30
xrg3  gr2   gr3   vss   sky130_fd_pr__res_high_po_0p35  l=36
xrg4  gr3   vss   vss   sky130_fd_pr__res_high_po_0p35  l=45

* share of the reference: xmgk supplies k Iref of F into pup and the diode xmgu
* the rest, which is never less than nothing
xmgk  pup   pbias vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=10   l=2  ad=2.9    as=2.9    pd=20.58  ps=20.58  $ 0.31 of the reference
xmgu  pup   pup   vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=7    l=2  ad=2.03   as=2.03   pd=14.58  ps=14.58  $ m = 30/7
xmgp  pup   hf    vdd   vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------ start-up
* The weak pull-up holds x high while ngate is low, so xms and xms2 drag pbias
* and vpc down from the supply ramp itself. Once ngate rises, xmx pulls x to
* about 6 mV and leaves 0.1 to 0.2 uA flowing in the pull-up.
xmu1  su1   pd    vdd   vdd sky130_fd_pr__pfet_01v8     w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ weak pull-up, off in power-down
xmu2  su2   pd    su1   vdd sky130_fd_pr__pfet_01v8     w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmu3  su3   pd    su2   vdd sky130_fd_pr__pfet_01v8     w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmu4  x     pd    su3   vdd sky130_fd_pr__pfet_01v8     w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmx   x     ngate vss   vss sky130_fd_pr__nfet_01v8     w=1    l=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ detector, far stronger than the pull-up
xms   pbias x     vss   vss sky130_fd_pr__nfet_01v8     w=1    l=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ kick
xms2  vpc   x     vss   vss sky130_fd_pr__nfet_01v8     w=1    l=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ kick, else the cascodes can stall start-up

* ------------------------------------------------------------------ power-down
xmip  pdb   pd    vdd   vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmin  pdb   pd    vss   vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpp  pbias pdb   vdd   vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpc  vpc   pdb   vdd   vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnn  ngate pd    vss   vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmxd  x     pd    vss   vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------ decoupling
xcpb  pbias vdd   sky130_fd_pr__cap_mim_m3_1 w=10 l=10                                                       $ 0.2 pF, pbias follows vdd ripple

* ------------------------------------------------------------------ vcm source
* vcm is taken from the reference current, not from vdd. The low-Vt diode
* follows the threshold of the OTA input pair, and xrv adds 1.2 times the PTAT
* drop across xr1, which raises vcm from 0.78 V at ss_cold to 0.87 V at ff_hot,
* where the OTA's output sinks need more room.
xmv1a nv    pbias vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=16   l=2  ad=4.64   as=4.64   pd=32.58  ps=32.58  $ two units, 10 uA, drawn as the outputs
xmv1b nv    pbias vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=16   l=2  ad=4.64   as=4.64   pd=32.58  ps=32.58
xmcv  vcm   vpc   nv    vdd sky130_fd_pr__pfet_01v8_lvt w=16   l=1  ad=4.64   as=4.64   pd=32.58  ps=32.58  $ cascode, keeps supply ripple out of the current
xrv   vcm   dv    vss   sky130_fd_pr__res_high_po_0p35  l=15                                               $ 1.2 times xr1, PTAT part of vcm
xmdv  dv    dv    vss   vss sky130_fd_pr__nfet_01v8_lvt w=4    l=2  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ near its zero-TC current at 10 uA

* The pull-down holds vcm at vss in power-down, because the diode alone would
* leave it floating near one threshold. The reset switches then tie every
* capacitor plate to vss.
xmvd  vcm   pd    vss   vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, speed does not matter

xcv1  vcm   vss   sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                                       $ 3.6 pF in all, absorbs switch charge kicks
xcv2  vcm   vss   sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends sigzbp_ref
