* node 3 (C3, and C2 to node 1): integrator 3 (gb3: input from node L, held; gt3: its input on the
* node, crossed, a termination), integrator L's unit B input (ga3, outputs held), C2 to node 1
* (held).
Xi3 vcm vcm xn xp xp xn vcm vg icm4 vdd 0 @SUB3@ nu=@NU3@ wt=@WT3@
XiL vcm vcm xn xp h2p h2n vcm vg icm3 vdd 0 @SUBL@ nu=@NUL@ wt=@WTL@
XL1 icm1 icm1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.6 l=1 m=2 mult=2
XL2 icm2 icm2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.6 l=1 m=2 mult=2
XC2p xp h1p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=@NU2@
XC2n xn h1n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=@NU2@
XC2tp xp h1p sky130_fd_pr__cap_mim_m3_1 w=@WT2@ l=@WT2@
XC2tn xn h1n sky130_fd_pr__cap_mim_m3_1 w=@WT2@ l=@WT2@
