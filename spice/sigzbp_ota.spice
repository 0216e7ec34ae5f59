********************************************************************************
* sigzbp_ota.spice   folded-cascode OTA with switched-capacitor CMFB
********************************************************************************

.subckt sigzbp_ota vdd vss pd ib inp inn outp outn vcm p1 p1_b p2 p2_b

* ==============================================================================
* power-down control
* ==============================================================================

xpdb_p     pd_b  pd    vdd   vdd sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xpdb_n     pd_b  pd    vss   vss sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42

* bias pull-offs
xoff_ib    ib    pd    vss   vss sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xoff_vbp   vbp   pd_b  vdd   vdd sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xoff_vbpc  vbpc  pd_b  vdd   vdd sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xoff_vbnc  vbnc  pd    vss   vss sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42

* ==============================================================================
* bias
* ==============================================================================

* input diode
xbias_ib   ib    ib    vss   vss sky130_fd_pr__nfet_01v8     w=2     l=1    ad=0.58    as=0.58    pd=4.58   ps=4.58   $ 10 uA from the reference, sets all bias

* PMOS source bias, cascoded diode
xbias_np   vbp   ib    vss   vss sky130_fd_pr__nfet_01v8     w=1.3   l=2    ad=0.377   as=0.377   pd=3.18   ps=3.18   $ one tail unit, so the sources track the tail
xbias_pc   vbp   vbpc  vbpx  vdd sky130_fd_pr__pfet_01v8_lvt w=27.8  l=2    ad=8.062   as=8.062   pd=56.18  ps=56.18  $ cascode replica near the core density, diode sees the source vsd
xbias_pd   vbpx  vbp   vdd   vdd sky130_fd_pr__pfet_01v8     w=12    l=2    ad=3.48    as=3.48    pd=24.58  ps=24.58  $ standard vt as the sources, which carry 9.3 times its current

* PMOS cascode bias
xbias_npc  vbpc  ib    vss   vss sky130_fd_pr__nfet_01v8     w=0.42  l=1.5  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ mirror, 1.6 uA
xbias_pdc  vbpc  vbpc  vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=0.42  l=1.1  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ diode, sets the source vsd near 0.25 V at tt and 0.32 V at ff_hot

* NMOS cascode bias
xbias_pnc  vbnc  vbp   vdd   vdd sky130_fd_pr__pfet_01v8     w=3.76  l=2    ad=1.0904  as=1.0904  pd=8.1    ps=8.1    $ mirror, 1.5 uA
xbias_ndc  vbnc  vbnc  vss   vss sky130_fd_pr__nfet_01v8     w=0.42  l=6.5  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ dense diode, sink vds about 0.3 V

* CMFB nominal bias
* A quarter-scale replica of one output branch, input at vcm, gives the sink gate
* voltage that balances the branch. Units match the core so that the output
* common mode does not depend on mirror ratios.
xrep_tail  tailr ib    vss   vss sky130_fd_pr__nfet_01v8     w=1.3   l=2    ad=0.377   as=0.377   pd=3.18   ps=3.18
xrep_in    foldr vcm   tailr vss sky130_fd_pr__nfet_01v8_lvt w=40    l=2    ad=11.6    as=11.6    pd=80.58  ps=80.58
xrep_src   foldr vbp   vdd   vdd sky130_fd_pr__pfet_01v8     w=28    l=2    ad=8.12    as=8.12    pd=56.58  ps=56.58
xrep_cp    vcmb  vbpc  foldr vdd sky130_fd_pr__pfet_01v8_lvt w=60    l=2    ad=17.4    as=17.4    pd=120.58 ps=120.58
xrep_cn    vcmb  vbnc  sinkr vss sky130_fd_pr__nfet_01v8     w=6     l=2    ad=1.74    as=1.74    pd=12.58  ps=12.58
xrep_sink  sinkr vcmb  vss   vss sky130_fd_pr__nfet_01v8     w=8     l=6    ad=2.32    as=2.32    pd=16.58  ps=16.58  $ diode through its cascode, gives vcmb

* ==============================================================================
* core
* ==============================================================================

* tail
xtail_1    tail  ib    vss   vss sky130_fd_pr__nfet_01v8     w=1.3   l=2    ad=0.377   as=0.377   pd=3.18   ps=3.18   $ 3.7 uA a unit, 30 uA in all
xtail_2    tail  ib    vss   vss sky130_fd_pr__nfet_01v8     w=1.3   l=2    ad=0.377   as=0.377   pd=3.18   ps=3.18
xtail_3    tail  ib    vss   vss sky130_fd_pr__nfet_01v8     w=1.3   l=2    ad=0.377   as=0.377   pd=3.18   ps=3.18
xtail_4    tail  ib    vss   vss sky130_fd_pr__nfet_01v8     w=1.3   l=2    ad=0.377   as=0.377   pd=3.18   ps=3.18
xtail_5    tail  ib    vss   vss sky130_fd_pr__nfet_01v8     w=1.3   l=2    ad=0.377   as=0.377   pd=3.18   ps=3.18
xtail_6    tail  ib    vss   vss sky130_fd_pr__nfet_01v8     w=1.3   l=2    ad=0.377   as=0.377   pd=3.18   ps=3.18
xtail_7    tail  ib    vss   vss sky130_fd_pr__nfet_01v8     w=1.3   l=2    ad=0.377   as=0.377   pd=3.18   ps=3.18
xtail_8    tail  ib    vss   vss sky130_fd_pr__nfet_01v8     w=1.3   l=2    ad=0.377   as=0.377   pd=3.18   ps=3.18

* input pair, four segments a side for a common centroid
xin_p1     foldn inp   tail  vss sky130_fd_pr__nfet_01v8_lvt w=40    l=2    ad=11.6    as=11.6    pd=80.58  ps=80.58  $ moderate inversion, gm 344 uS a side at tt
xin_p2     foldn inp   tail  vss sky130_fd_pr__nfet_01v8_lvt w=40    l=2    ad=11.6    as=11.6    pd=80.58  ps=80.58
xin_p3     foldn inp   tail  vss sky130_fd_pr__nfet_01v8_lvt w=40    l=2    ad=11.6    as=11.6    pd=80.58  ps=80.58
xin_p4     foldn inp   tail  vss sky130_fd_pr__nfet_01v8_lvt w=40    l=2    ad=11.6    as=11.6    pd=80.58  ps=80.58
xin_n1     foldp inn   tail  vss sky130_fd_pr__nfet_01v8_lvt w=40    l=2    ad=11.6    as=11.6    pd=80.58  ps=80.58
xin_n2     foldp inn   tail  vss sky130_fd_pr__nfet_01v8_lvt w=40    l=2    ad=11.6    as=11.6    pd=80.58  ps=80.58
xin_n3     foldp inn   tail  vss sky130_fd_pr__nfet_01v8_lvt w=40    l=2    ad=11.6    as=11.6    pd=80.58  ps=80.58
xin_n4     foldp inn   tail  vss sky130_fd_pr__nfet_01v8_lvt w=40    l=2    ad=11.6    as=11.6    pd=80.58  ps=80.58

* PMOS sources
* Standard vt: near saturation the low-vt pfet has about four times the output
* conductance, which costs the gain at 1.62 V and 85 C.
xsrc_p1    foldp vbp   vdd   vdd sky130_fd_pr__pfet_01v8     w=28    l=2    ad=8.12    as=8.12    pd=56.58  ps=56.58  $ 35 uA a side, 1.17 times the tail so the fold node holds under full steering
xsrc_p2    foldp vbp   vdd   vdd sky130_fd_pr__pfet_01v8     w=28    l=2    ad=8.12    as=8.12    pd=56.58  ps=56.58
xsrc_p3    foldp vbp   vdd   vdd sky130_fd_pr__pfet_01v8     w=28    l=2    ad=8.12    as=8.12    pd=56.58  ps=56.58
xsrc_p4    foldp vbp   vdd   vdd sky130_fd_pr__pfet_01v8     w=28    l=2    ad=8.12    as=8.12    pd=56.58  ps=56.58
xsrc_n1    foldn vbp   vdd   vdd sky130_fd_pr__pfet_01v8     w=28    l=2    ad=8.12    as=8.12    pd=56.58  ps=56.58
xsrc_n2    foldn vbp   vdd   vdd sky130_fd_pr__pfet_01v8     w=28    l=2    ad=8.12    as=8.12    pd=56.58  ps=56.58
xsrc_n3    foldn vbp   vdd   vdd sky130_fd_pr__pfet_01v8     w=28    l=2    ad=8.12    as=8.12    pd=56.58  ps=56.58
xsrc_n4    foldn vbp   vdd   vdd sky130_fd_pr__pfet_01v8     w=28    l=2    ad=8.12    as=8.12    pd=56.58  ps=56.58

* PMOS cascodes
xcp_p1     outp  vbpc  foldp vdd sky130_fd_pr__pfet_01v8_lvt w=120   l=2    ad=34.8    as=34.8    pd=240.58 ps=240.58 $ wide and l=2 for swing and output resistance
xcp_p2     outp  vbpc  foldp vdd sky130_fd_pr__pfet_01v8_lvt w=120   l=2    ad=34.8    as=34.8    pd=240.58 ps=240.58
xcp_n1     outn  vbpc  foldn vdd sky130_fd_pr__pfet_01v8_lvt w=120   l=2    ad=34.8    as=34.8    pd=240.58 ps=240.58
xcp_n2     outn  vbpc  foldn vdd sky130_fd_pr__pfet_01v8_lvt w=120   l=2    ad=34.8    as=34.8    pd=240.58 ps=240.58

* NMOS cascodes
xcn_p1     outp  vbnc  sinkp vss sky130_fd_pr__nfet_01v8     w=12    l=2    ad=3.48    as=3.48    pd=24.58  ps=24.58  $ l=2 for output resistance
xcn_p2     outp  vbnc  sinkp vss sky130_fd_pr__nfet_01v8     w=12    l=2    ad=3.48    as=3.48    pd=24.58  ps=24.58
xcn_n1     outn  vbnc  sinkn vss sky130_fd_pr__nfet_01v8     w=12    l=2    ad=3.48    as=3.48    pd=24.58  ps=24.58
xcn_n2     outn  vbnc  sinkn vss sky130_fd_pr__nfet_01v8     w=12    l=2    ad=3.48    as=3.48    pd=24.58  ps=24.58

* NMOS sinks, gates driven by the CMFB
xsink_p1   sinkp ctrl  vss   vss sky130_fd_pr__nfet_01v8     w=8     l=6    ad=2.32    as=2.32    pd=16.58  ps=16.58  $ 21 uA a side, long for low gm; w=8 keeps vdsat near 0.22 V at ff_hot for the output swing
xsink_p2   sinkp ctrl  vss   vss sky130_fd_pr__nfet_01v8     w=8     l=6    ad=2.32    as=2.32    pd=16.58  ps=16.58
xsink_p3   sinkp ctrl  vss   vss sky130_fd_pr__nfet_01v8     w=8     l=6    ad=2.32    as=2.32    pd=16.58  ps=16.58
xsink_p4   sinkp ctrl  vss   vss sky130_fd_pr__nfet_01v8     w=8     l=6    ad=2.32    as=2.32    pd=16.58  ps=16.58
xsink_n1   sinkn ctrl  vss   vss sky130_fd_pr__nfet_01v8     w=8     l=6    ad=2.32    as=2.32    pd=16.58  ps=16.58
xsink_n2   sinkn ctrl  vss   vss sky130_fd_pr__nfet_01v8     w=8     l=6    ad=2.32    as=2.32    pd=16.58  ps=16.58
xsink_n3   sinkn ctrl  vss   vss sky130_fd_pr__nfet_01v8     w=8     l=6    ad=2.32    as=2.32    pd=16.58  ps=16.58
xsink_n4   sinkn ctrl  vss   vss sky130_fd_pr__nfet_01v8     w=8     l=6    ad=2.32    as=2.32    pd=16.58  ps=16.58

* ==============================================================================
* switched-capacitor CMFB
* ==============================================================================

* sense caps
xcc_p      outp  ctrl  sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.25 pF
xcc_n      outn  ctrl  sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* refresh caps
xcs_p      csa_p csb_p sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 0.1 pF
xcs_n      csa_n csb_n sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* phase 1, refresh caps sample vcm against the nominal bias
* Minimum transmission gates keep charge injection small, the low vt nfet
* conducts at every plate voltage down to 1.62 V.
xs1a_pn    csa_p p1    vcm   vss sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xs1a_pp    csa_p p1_b  vcm   vdd sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xs1b_pn    csb_p p1    vcmb  vss sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xs1b_pp    csb_p p1_b  vcmb  vdd sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xs1a_nn    csa_n p1    vcm   vss sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xs1a_np    csa_n p1_b  vcm   vdd sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xs1b_nn    csb_n p1    vcmb  vss sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xs1b_np    csb_n p1_b  vcmb  vdd sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42

* phase 2, refresh caps across the sense caps
xs2a_pn    csa_p p2    outp  vss sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xs2a_pp    csa_p p2_b  outp  vdd sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xs2b_pn    csb_p p2    ctrl  vss sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xs2b_pp    csb_p p2_b  ctrl  vdd sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xs2a_nn    csa_n p2    outn  vss sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xs2a_np    csa_n p2_b  outn  vdd sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xs2b_nn    csb_n p2    ctrl  vss sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xs2b_np    csb_n p2_b  ctrl  vdd sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42

* power-down hold
* Both plates of the sense caps sit at vcm, the nearest known state to the
* nominal charge while the replica is off.
xhold_cn   ctrl  pd    vcm   vss sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xhold_cp   ctrl  pd_b  vcm   vdd sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xhold_pn   outp  pd    vcm   vss sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xhold_pp   outp  pd_b  vcm   vdd sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xhold_nn   outn  pd    vcm   vss sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xhold_np   outn  pd_b  vcm   vdd sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42

.ends sigzbp_ota
