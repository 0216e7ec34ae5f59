********************************************************************************
* ota_loops.inc   OTA integrator configurations for loop benches
********************************************************************************

* Configurations 1 to 4 are OTA1 in phase 1 and 2, then OTA2 in phase 1 and 2.
* Configuration 5 repeats the first with the outputs held at vcm +-0.2 V for
* the DC gain at swing.

* ==============================================================================
* supply and controls
* ==============================================================================

vsup vdd 0 {vdd}
vpd  pd  0 0
vhi  hi  0 {vdd}

* start the operating point near its solution
.nodeset v(o1p)={vdd/2} v(o1n)={vdd/2} v(s1p)={vdd/2} v(s1n)={vdd/2} v(g1p)={vdd/2} v(g1n)={vdd/2}
.nodeset v(o2p)={vdd/2} v(o2n)={vdd/2} v(s2p)={vdd/2} v(s2n)={vdd/2} v(g2p)={vdd/2} v(g2n)={vdd/2}
.nodeset v(o3p)={vdd/2} v(o3n)={vdd/2} v(s3p)={vdd/2} v(s3n)={vdd/2} v(g3p)={vdd/2} v(g3n)={vdd/2}
.nodeset v(o4p)={vdd/2} v(o4n)={vdd/2} v(s4p)={vdd/2} v(s4n)={vdd/2} v(g4p)={vdd/2} v(g4n)={vdd/2}
.nodeset v(o5p)={vdd/2} v(o5n)={vdd/2} v(s5p)={vdd/2} v(s5n)={vdd/2} v(g5p)={vdd/2} v(g5n)={vdd/2}

* ------------------------------------------------------------------------------
* OTA1, phase 1
* ------------------------------------------------------------------------------

* reference, one for each configuration so the common-mode runs stay apart
vidd1 vdd  vdd1 0
xref1 vdd1 0 pd 0 ib1 ibs1 vcm1 sigzbp_ref
xibs1 ibs1 ibs1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

x1 vdd1 0 pd ib1 g1p g1n o1p o1n vcm1 hi 0 0 hi sigzbp_ota

* Tian probes at the gates, n side reversed for differential drive
vtp1 g1p s1p dc 0 ac 0
vtn1 s1n g1n dc 0 ac 0
itp1 0    g1p dc 0 ac 0
itn1 g1n 0    dc 0 ac 0

* integrator, summing nodes
cfp1  o1n s1p 10.67p
cfn1  o1p s1n 10.67p
cb1p1 s1p a1p 5.88p
rb1p1 a1p 0 1k
cb1n1 s1n a1n 5.88p
rb1n1 a1n 0 1k
cb2p1 s1p 0 8.09p
cb2n1 s1n 0 8.09p
cb3p1 s1p vcm1 1.65p
cb3n1 s1n vcm1 1.65p
cpp1  s1p 0 0.3p
cpn1  s1n 0 0.3p

* outputs
cwp1  o1p 0 0.2p
cwn1  o1n 0 0.2p

* DC closure of the summing nodes, open above a few hertz
lsp1 s1p o1n 1e6
lsn1 s1n o1p 1e6

* DC closure of the CMFB
* At rest the switched-capacitor loop holds ctrl - vocm at vcmb - vcm. A plain
* inductor from ctrl to vcmb would leave the output common mode floating.
bcm1 m1 0 v = v(x1.vcmb) + 0.5*(v(o1p) + v(o1n)) - v(vcm1)
lcm1 x1.ctrl m1 1e6

* common-mode loop, drive at the control node or at the outputs
icc1 0 x1.ctrl dc 0 ac 0
icp1 0 o1p dc 0 ac 0
icn1 0 o1n dc 0 ac 0

* ------------------------------------------------------------------------------
* OTA1, phase 2
* ------------------------------------------------------------------------------

* reference, one for each configuration so the common-mode runs stay apart
vidd2 vdd  vdd2 0
xref2 vdd2 0 pd 0 ib2 ibs2 vcm2 sigzbp_ref
xibs2 ibs2 ibs2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

x2 vdd2 0 pd ib2 g2p g2n o2p o2n vcm2 0 hi hi 0 sigzbp_ota

* Tian probes at the gates, n side reversed for differential drive
vtp2 g2p s2p dc 0 ac 0
vtn2 s2n g2n dc 0 ac 0
itp2 0    g2p dc 0 ac 0
itn2 g2n 0    dc 0 ac 0

* integrator, summing nodes
cfp2  o2n s2p 10.67p
cfn2  o2p s2n 10.67p
cb1p2 s2p a2p 5.88p
rb1p2 a2p 0 1k
cb1n2 s2n a2n 5.88p
rb1n2 a2n 0 1k
cpp2  s2p 0 0.3p
cpn2  s2n 0 0.3p

* outputs
cl1p2 o2p vcm2 6.44p
cl1n2 o2n vcm2 6.44p
cwp2  o2p 0 0.2p
cwn2  o2n 0 0.2p

* DC closure of the summing nodes, open above a few hertz
lsp2 s2p o2n 1e6
lsn2 s2n o2p 1e6

* DC closure of the CMFB
* At rest the switched-capacitor loop holds ctrl - vocm at vcmb - vcm. A plain
* inductor from ctrl to vcmb would leave the output common mode floating.
bcm2 m2 0 v = v(x2.vcmb) + 0.5*(v(o2p) + v(o2n)) - v(vcm2)
lcm2 x2.ctrl m2 1e6

* common-mode loop, drive at the control node or at the outputs
icc2 0 x2.ctrl dc 0 ac 0
icp2 0 o2p dc 0 ac 0
icn2 0 o2n dc 0 ac 0

* ------------------------------------------------------------------------------
* OTA2, phase 1
* ------------------------------------------------------------------------------

* reference, one for each configuration so the common-mode runs stay apart
vidd3 vdd  vdd3 0
xref3 vdd3 0 pd 0 ib3 ibs3 vcm3 sigzbp_ref
xibs3 ibs3 ibs3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

x3 vdd3 0 pd ib3 g3p g3n o3p o3n vcm3 hi 0 0 hi sigzbp_ota

* Tian probes at the gates, n side reversed for differential drive
vtp3 g3p s3p dc 0 ac 0
vtn3 s3n g3n dc 0 ac 0
itp3 0    g3p dc 0 ac 0
itn3 g3n 0    dc 0 ac 0

* integrator, summing nodes
cfp3  o3n s3p 10.67p
cfn3  o3p s3n 10.67p
cb1p3 s3p 0 1.78p
cb1n3 s3n 0 1.78p
cb2p3 s3p vcm3 6.44p
cb2n3 s3n vcm3 6.44p
cpp3  s3p 0 0.3p
cpn3  s3n 0 0.3p

* outputs
cl1p3 o3p 0 8.09p
cl1n3 o3n 0 8.09p
cl2p3 o3p 0 1p
cl2n3 o3n 0 1p
cwp3  o3p 0 0.2p
cwn3  o3n 0 0.2p

* DC closure of the summing nodes, open above a few hertz
lsp3 s3p o3n 1e6
lsn3 s3n o3p 1e6

* DC closure of the CMFB
* At rest the switched-capacitor loop holds ctrl - vocm at vcmb - vcm. A plain
* inductor from ctrl to vcmb would leave the output common mode floating.
bcm3 m3 0 v = v(x3.vcmb) + 0.5*(v(o3p) + v(o3n)) - v(vcm3)
lcm3 x3.ctrl m3 1e6

* common-mode loop, drive at the control node or at the outputs
icc3 0 x3.ctrl dc 0 ac 0
icp3 0 o3p dc 0 ac 0
icn3 0 o3n dc 0 ac 0

* ------------------------------------------------------------------------------
* OTA2, phase 2
* ------------------------------------------------------------------------------

* reference, one for each configuration so the common-mode runs stay apart
vidd4 vdd  vdd4 0
xref4 vdd4 0 pd 0 ib4 ibs4 vcm4 sigzbp_ref
xibs4 ibs4 ibs4 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

x4 vdd4 0 pd ib4 g4p g4n o4p o4n vcm4 0 hi hi 0 sigzbp_ota

* Tian probes at the gates, n side reversed for differential drive
vtp4 g4p s4p dc 0 ac 0
vtn4 s4n g4n dc 0 ac 0
itp4 0    g4p dc 0 ac 0
itn4 g4n 0    dc 0 ac 0

* integrator, summing nodes
cfp4  o4n s4p 10.67p
cfn4  o4p s4n 10.67p
cb1p4 s4p 0 1.78p
cb1n4 s4n 0 1.78p
cpp4  s4p 0 0.3p
cpn4  s4n 0 0.3p

* outputs
cl1p4 o4p vcm4 1.65p
cl1n4 o4n vcm4 1.65p
cwp4  o4p 0 0.2p
cwn4  o4n 0 0.2p

* DC closure of the summing nodes, open above a few hertz
lsp4 s4p o4n 1e6
lsn4 s4n o4p 1e6

* DC closure of the CMFB
* At rest the switched-capacitor loop holds ctrl - vocm at vcmb - vcm. A plain
* inductor from ctrl to vcmb would leave the output common mode floating.
bcm4 m4 0 v = v(x4.vcmb) + 0.5*(v(o4p) + v(o4n)) - v(vcm4)
lcm4 x4.ctrl m4 1e6

* common-mode loop, drive at the control node or at the outputs
icc4 0 x4.ctrl dc 0 ac 0
icp4 0 o4p dc 0 ac 0
icn4 0 o4n dc 0 ac 0

* ------------------------------------------------------------------------------
* OTA1, phase 1, outputs at vcm +-0.2 V
* ------------------------------------------------------------------------------

* reference, one for each configuration so the common-mode runs stay apart
vidd5 vdd  vdd5 0
xref5 vdd5 0 pd 0 ib5 ibs5 vcm5 sigzbp_ref
xibs5 ibs5 ibs5 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

x5 vdd5 0 pd ib5 g5p g5n o5p o5n vcm5 hi 0 0 hi sigzbp_ota

* Tian probes at the gates, n side reversed for differential drive
vtp5 g5p s5p dc 0 ac 0
vtn5 s5n g5n dc 0 ac 0
itp5 0    g5p dc 0 ac 0
itn5 g5n 0    dc 0 ac 0

* integrator, summing nodes
cfp5  o5n s5p 10.67p
cfn5  o5p s5n 10.67p
cb1p5 s5p a5p 5.88p
rb1p5 a5p 0 1k
cb1n5 s5n a5n 5.88p
rb1n5 a5n 0 1k
cb2p5 s5p 0 8.09p
cb2n5 s5n 0 8.09p
cb3p5 s5p vcm5 1.65p
cb3n5 s5n vcm5 1.65p
cpp5  s5p 0 0.3p
cpn5  s5n 0 0.3p

* outputs
cwp5  o5p 0 0.2p
cwn5  o5n 0 0.2p

* DC closure of the summing nodes, open above a few hertz
lsp5 s5p q5p 1e6
lsn5 s5n q5n 1e6
vsp5 q5p o5n dc 0.2
vsn5 q5n o5p dc -0.2

* DC closure of the CMFB
* At rest the switched-capacitor loop holds ctrl - vocm at vcmb - vcm. A plain
* inductor from ctrl to vcmb would leave the output common mode floating.
bcm5 m5 0 v = v(x5.vcmb) + 0.5*(v(o5p) + v(o5n)) - v(vcm5)
lcm5 x5.ctrl m5 1e6

* common-mode loop, drive at the control node or at the outputs
icc5 0 x5.ctrl dc 0 ac 0
icp5 0 o5p dc 0 ac 0
icn5 0 o5n dc 0 ac 0
