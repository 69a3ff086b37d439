* node 1 (C1, and C2 to node 3): input_gm's outputs, integrator 1 (gt1: its input on the node,
* crossed, a termination; gb1: input from node L, held), integrator L's unit A input (ga1, its
* outputs held), C2 to node 3 (held). Capacitor parameters as in cells/sky130/lpf3_elliptic.spice
* (the parasitics do not depend on them).
Xgi vcm vcm xp xn vcm vg icm1 vdd 0 input_gm
Xi1 xn xp vcm vcm xp xn vcm vg icm2 vdd 0 @SUB1@ nu=@NU1@ wt=@WT1@
XiL xp xn vcm vcm h2p h2n vcm vg icm3 vdd 0 @SUBL@ nu=@NUL@ wt=@WTL@
XL4 icm4 icm4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.6 l=1 m=2 mult=2
XC2p xp h3p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=@NU2@
XC2n xn h3n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=@NU2@
XC2tp xp h3p sky130_fd_pr__cap_mim_m3_1 w=@WT2@ l=@WT2@
XC2tn xn h3n sky130_fd_pr__cap_mim_m3_1 w=@WT2@ l=@WT2@
