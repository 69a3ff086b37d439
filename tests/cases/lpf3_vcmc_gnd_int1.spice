* PLANTED FAULT (tests/lpf3/test_lpf3.tcl): lpf3_elliptic with integrator 1's CM control net vcmc
* (the gates of its cells' CM devices, driven by its cm_fb) shorted to ground: the output CM check
* (cm_err over the ladder nodes) must fail.
* Written by tests/cases/lpf3_faults.tcl from the cells.
.subckt lpf3_elliptic inp inn outp outn vcm vdd vss
* bias: reference, tuning loop (its replica rail vlr on its own rail_pass), CM ground, tail bank
Xbt  vdd vss vcm vg vg vlr icm1 icm2 icm3 icm4 bias_top
Xpr  vdd vg vlr vss rail_pass
* ladder
Xgi  inp inn n1p n1n vcm vg icm1 vdd vss input_gm
Xi1  n1n n1p nln nlp n1p n1n vcm vg icm2 vdd vss integrator_vcmc_gnd nu=28 wt=3.98
XiL  n1p n1n outn outp nlp nln vcm vg icm3 vdd vss integrator nu=28 wt=2.23
Xi3  nlp nln outn outp outp outn vcm vg icm4 vdd vss integrator nu=29 wt=2.06
* C2: 2 x C2 single-ended, p to p and n to n (unit caps and a trim cap each)
XC2p  n1p outp sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=10
XC2n  n1n outn sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=10
XC2tp n1p outp sky130_fd_pr__cap_mim_m3_1 w=5.42 l=5.42
XC2tn n1n outn sky130_fd_pr__cap_mim_m3_1 w=5.42 l=5.42
.ends lpf3_elliptic
.subckt integrator_vcmc_gnd inap inan inbp inbn outp outn vcm vg icm vdd vss nu=6 wt=3.7
XP   vl vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.13 l=0.35 m=13 mult=13
XCl  vl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcm  vcm vcmcr vbs vl vdd icm vss cm_replica
Xfb  outp outn vcm vss icm vdd vss cm_fb
XA   inap inan outp outn vss vbs vl vdd vss gm_unit
XB   inbp inbn outp outn vss vbs vl vdd vss gm_unit
XCp  outp vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m={nu}
XCn  outn vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m={nu}
XCtp outp vss sky130_fd_pr__cap_mim_m3_1 w={wt} l={wt}
XCtn outn vss sky130_fd_pr__cap_mim_m3_1 w={wt} l={wt}
.ends integrator_vcmc_gnd
