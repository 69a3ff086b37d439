* rail_pass: pfet pass device and decoupling of one local rail, gate from tune_loop's vg.
*
* Pins: vdd vg vl vss
*   vdd  outer 1.8 V rail; vg  pass gate (tune_loop); vl  the local rail it feeds; vss  ground
*
* One per integrator rail and one for the tuning loop's replica rail: all pass devices share vg,
* so a rail whose load is a copy of the replica's (one gm_unit and one cm_replica) sits at the
* replica's locked rail. The pass device is a current source (saturated) at most corners and a
* switch (triode) at the slowest: at ss/0 C/1.71 V the rail must reach 1.64 V, a dropout of 70 mV
* at about 0.17 mA with vg near ground, which sets W = 40 um (8 gates of 5 um) at L = 0.35 um (the lvt minimum).
* Written per gate (w=5 m=8 mult=8), as in gm_unit: corner shifts and mismatch scale with the
* instance width, so the per-gate form is the device the layout draws.
* Decoupling Cl (MIM 30x30 um, about 1.8 pF) holds the rail against the cells' signal currents
* and is the rail's pole in the tuning loop.
.subckt rail_pass vdd vg vl vss
XP  vl vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 m=8 mult=8
XCl vl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends rail_pass
