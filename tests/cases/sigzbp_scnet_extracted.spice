* sigzbp_scnet, extracted by Magic
* Hand-written case for tests/test_extracted.py. Devices are a sample only.
.subckt sigzbp_scnet vdd vss pd vcm inp inn s1p s1n v1p v1n s2p s2n outp outn p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b
X0 s1p v1p sky130_fd_pr__cap_mim_m3_1 l=7 w=7
X1 t46p p1 s1p vss sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58
+ w=4 l=0.15
X2 b5p p2d v1p vss sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
Cw0 s1p vss 4e-14
Cw1 s1p v1p 7e-15
Cw2 inp s1p 5e-15
Cw3 s1p t46p 3e-15
Cw4 t6p s1p 2e-15
Cw5 s1p p1 1.5e-15
Cw6 p2 s1p 5e-16
Cw7 s1p vcm 4e-15
Cw8 s1p s2p 2.5e-16
Cw9 vss s1p 1e-15
Cw10 s1n vss 4.1e-14
Cw11 s1n v1n 7e-15
Cw12 s1n inn 5e-15
Cw13 t46n s1n 3e-15
Cw14 s1n t6n 2e-15
Cw15 p1 s1n 5e-16
Cw16 s1n p2 1.5e-15
Cw17 s1n vcm 4e-15
Cw18 s2p vss 8.5e-14
Cw19 s2p outp 6e-15
Cw20 inp s2p 4e-15
Cw21 s2p t5p 3e-15
Cw22 s2p t46p 2e-15
Cw23 s2p p1d 1e-15
Cw24 p1d_b s2p 2.5e-15
Cw25 s2n vss 8e-14
Cw26 outn s2n 6e-15
Cw27 s2n inn 4e-15
Cw28 s2n t5n 3e-15
Cw29 s2n p1d 2.2e-15
Cw30 s2n p1d_b 9e-16
Cw31 v1p vss 1.5e-13
Cw32 b5p v1p 9e-15
Cw33 v1p vcm 1e-14
Cw34 v1p outp 5e-16
Cw35 v1n vss 1.5e-13
Cw36 v1n b5n 9e-15
Cw37 vcm v1n 1e-14
Cw38 outp vss 1.4e-13
Cw39 outp b46p 1.2e-14
Cw40 b6p outp 3e-15
Cw41 outp outn 2e-15
Cw42 outn vss 1.41e-13
Cw43 b46n outn 1.2e-14
Cw44 outn b6n 3e-15
Cw45 p1 vss 6e-15
.ends sigzbp_scnet
