* Schematic of the LVS test netlists (tests/signoff/test_lvs.tcl): one device of each class a
* sign-off cell of this project holds, written as the project's schematics are (w is the total
* width with nf > 1 under ngbehavior=hsa; the native nfet as fingers of w 1 with m).
.subckt lvsc inp out mid vdd vss
XM1 out inp vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=2
XM2 out inp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=4
XM3 vdd out mid vss sky130_fd_pr__nfet_03v3_nvt w=1 l=1 m=2
XM4 mid inp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
XR1 mid vss vss sky130_fd_pr__res_xhigh_po_0p35 l=10
.ends
