* PLANTED FAULT (tests/lpf3/test_lpf3.tcl): lpf3_elliptic with the input NMOS M2/M6 at half width
* (8 um, 8 fingers) in both gm_units of integrator L only (the gyrator's inductor node), run at the
* three CI corners. The in-situ gm row must fail (at ss_0_1v71, where the pass device is a switch
* and the rail cannot make up the weak cells' current). The issue also asks the ripple row to fail;
* it does not (0.17..0.29 dB): listed open in tests/known_open.tsv (#5).
* Written by tests/cases/lpf3_faults.tcl from the cells.
.subckt lpf3_elliptic inp inn outp outn vcm vdd vss
* bias: reference, tuning loop (its replica rail vlr on its own rail_pass), CM ground, tail bank
Xbt  vdd vss vcm vg vg vlr icm1 icm2 icm3 icm4 bias_top
Xpr  vdd vg vlr vss rail_pass
* ladder
Xgi  inp inn n1p n1n vcm vg icm1 vdd vss input_gm
Xi1  n1n n1p nln nlp n1p n1n vcm vg icm2 vdd vss integrator nu=28 wt=3.98
XiL  n1p n1n outn outp nlp nln vcm vg icm3 vdd vss integrator_half_nmos nu=28 wt=2.23
Xi3  nlp nln outn outp outp outn vcm vg icm4 vdd vss integrator nu=29 wt=2.06
* C2: 2 x C2 single-ended, p to p and n to n (unit caps and a trim cap each)
XC2p  n1p outp sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=10
XC2n  n1n outn sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=10
XC2tp n1p outp sky130_fd_pr__cap_mim_m3_1 w=5.42 l=5.42
XC2tn n1n outn sky130_fd_pr__cap_mim_m3_1 w=5.42 l=5.42
.ends lpf3_elliptic
.subckt integrator_half_nmos inap inan inbp inbn outp outn vcm vg icm vdd vss nu=6 wt=3.7
XP   vl vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.13 l=0.35 m=13 mult=13
XCl  vl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcm  vcm vcmcr vbs vl vdd icm vss cm_replica
Xfb  outp outn vcm vcmc icm vdd vss cm_fb
XA   inap inan outp outn vcmc vbs vl vdd vss gm_unit_half_nmos
XB   inbp inbn outp outn vcmc vbs vl vdd vss gm_unit_half_nmos
XCp  outp vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m={nu}
XCn  outn vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m={nu}
XCtp outp vss sky130_fd_pr__cap_mim_m3_1 w={wt} l={wt}
XCtn outn vss sky130_fd_pr__cap_mim_m3_1 w={wt} l={wt}
.ends integrator_half_nmos
.subckt gm_unit_half_nmos inp inn outp outn vcmc vbs vl vdd gnd
* left half (current I1)
XM1 v1 v1 vl vl sky130_fd_pr__pfet_01v8_lvt w=8.4 l=0.35 m=16 mult=16
XM2 v1 inp v2 gnd sky130_fd_pr__nfet_03v3_nvt w=1 l=0.6 m=8 mult=8
XM3 v2 inn v1 v1 sky130_fd_pr__pfet_01v8_lvt w=8.4 l=0.35 m=16 mult=16
XM4 v2 v2 gnd gnd sky130_fd_pr__nfet_01v8_lvt w=0.875 l=0.35 m=8 mult=8
* right half (current I2), mirrored about the symmetry line
XM5 v3 v3 vl vl sky130_fd_pr__pfet_01v8_lvt w=8.4 l=0.35 m=16 mult=16
XM6 v3 inn v4 gnd sky130_fd_pr__nfet_03v3_nvt w=1 l=0.6 m=8 mult=8
XM7 v4 inp v3 v3 sky130_fd_pr__pfet_01v8_lvt w=8.4 l=0.35 m=16 mult=16
XM8 v4 v4 gnd gnd sky130_fd_pr__nfet_01v8_lvt w=0.875 l=0.35 m=8 mult=8
* output stage: outp = I(MPp) + I(MSp) - 2.75 I2 - I(M11) - pair, outn likewise with I1
XM8o outp v4 gnd gnd sky130_fd_pr__nfet_01v8_lvt w=0.875 l=0.35 m=22 mult=22
XM11 outp vcmc gnd gnd sky130_fd_pr__nfet_01v8_lvt w=1.75 l=0.35 m=2 mult=2
XMPp outp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1.5 m=11 mult=11
XMSp outp vbs vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1.5 m=2 mult=2
XM4o outn v2 gnd gnd sky130_fd_pr__nfet_01v8_lvt w=0.875 l=0.35 m=22 mult=22
XM12 outn vcmc gnd gnd sky130_fd_pr__nfet_01v8_lvt w=1.75 l=0.35 m=2 mult=2
XMPn outn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1.5 m=11 mult=11
XMSn outn vbs vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1.5 m=2 mult=2
* source bias: half of each branch current into the diode MPd
XM4c vbp v2 gnd gnd sky130_fd_pr__nfet_01v8_lvt w=0.875 l=0.35 m=4 mult=4
XM8c vbp v4 gnd gnd sky130_fd_pr__nfet_01v8_lvt w=0.875 l=0.35 m=4 mult=4
XMPd vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1.5 m=4 mult=4
* output common-mode conductance (Nauta's diode/cross pairs): +g and -g differentially, 2g in CM
XCdp outp outp gnd gnd sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 nf=1
XCxp outp outn gnd gnd sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 nf=1
XCdn outn outn gnd gnd sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 nf=1
XCxn outn outp gnd gnd sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 nf=1
.ends gm_unit_half_nmos
