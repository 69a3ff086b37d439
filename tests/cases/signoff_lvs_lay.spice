* The layout view of tests/cases/signoff_lvs_sch.spice as Magic's ext2spice lvs writes it: one line
* per finger (w of the finger, ad/as/pd/ps), a generated device cell as its own .subckt, internal
* node names. The test writes its faulty copies from this file by command.
.subckt sky130_fd_pr__pfet_01v8_lvt_AB12CD a_n29_n131# a_29_n157# a_129_n131# a_n187_n131# w_n223_n198#
X0 a_129_n131# a_29_n157# a_n29_n131# w_n223_n198# sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=2 l=0.5
X1 a_n29_n131# a_29_n157# a_n187_n131# w_n223_n198# sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=2 l=0.5
X2 a_129_n131# a_29_n157# a_n29_n131# w_n223_n198# sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=2 l=0.5
X3 a_n29_n131# a_29_n157# a_n187_n131# w_n223_n198# sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=2 l=0.5
.ends

.subckt lvsc inp out mid vdd vss
XXP1 out inp vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt_AB12CD
X0 out inp vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.145 ps=1.29 w=2 l=0.5
X1 vss inp out vss sky130_fd_pr__nfet_01v8_lvt ad=0.145 pd=1.29 as=0.29 ps=2.58 w=2 l=0.5
X2 vdd out mid vss sky130_fd_pr__nfet_03v3_nvt ad=0.29 pd=2.58 as=0.145 ps=1.29 w=1 l=1
X3 mid out vdd vss sky130_fd_pr__nfet_03v3_nvt ad=0.145 pd=1.29 as=0.29 ps=2.58 w=1 l=1
X4 mid inp vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X5 mid vss vss sky130_fd_pr__res_xhigh_po_0p35 l=10
.ends
