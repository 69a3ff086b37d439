* node L (CL): integrator L's outputs (ga1, ga3 with their inputs on nodes 1 and 3, held),
* integrator 1's unit B input (gb1, outputs held), integrator 3's unit A input (gb3, outputs held).
XiL vcm vcm vcm vcm xp xn vcm vg icm3 vdd 0 @SUBL@ nu=@NUL@ wt=@WTL@
Xi1 vcm vcm xn xp h1p h1n vcm vg icm2 vdd 0 @SUB1@ nu=@NU1@ wt=@WT1@
Xi3 xp xn vcm vcm h3p h3n vcm vg icm4 vdd 0 @SUB3@ nu=@NU3@ wt=@WT3@
XL1 icm1 icm1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.6 l=1 m=2 mult=2
