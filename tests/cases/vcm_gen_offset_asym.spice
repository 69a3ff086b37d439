* PLANTED FAULT (tests/tune/test_vcm_gen.tcl): copy of cells/sky130/vcm_gen.spice with one of the two
* units of the lower offset resistor missing (XRl2 removed): the finder's offsets become +0.1/-0.2 V,
* its midpoint is no longer the current minimum, and the 10 mV check against the ideal finder must fail.
*
* vcm_gen: the common-mode ground, from devices: the input common mode at which the gm_unit branch
* current is stationary (dI0/dVcm = 0; see spec/conditions.tsv cm_ground), buffered onto the pin
* vcm for the filter's cells, the tuning loop and a driver of the filter.
*
* Pins: vdd vss vl vg vcm ibh ibl iamp
*   vdd   outer 1.8 V rail (amplifiers)
*   vss   ground
*   vl    a locked local rail (the replica rail of tune_loop): the finder branches must see the
*         rail the cells see
*   vg    the pass gate of the rails (tune_loop): XPf, a pass device of the finder's own size,
*         feeds the finder's current into vl, so that the replica rail keeps the load-to-pass ratio
*         of a served rail (without it the finder, 9 % of the replica rail's load, held that rail
*         20 mV below the served rails and their gm 9 % high)
*   vcm   CM ground (output)
*   ibh   offset current, sourced into the pin (9.8 uA: an ip output of ibias_ref)
*   ibl   offset current, sunk out of the pin (9.8 uA: an in output of ibias_ref)
*   iamp  amplifier bias, sunk out of the pin (9.8 uA: an in output of ibias_ref)
*
* Finder: two quarter-size replica half branches of gm_unit (PMOS diode, native and PMOS inputs in
* parallel, NMOS diode), A with its inputs at vhi = vbal + d and B at vlo = vbal - d. The offset d
* is the offset current times Rd (2 res_xhigh_po_0p69 units of l = 6.5 um in parallel, 10.3 kOhm):
* 0.10 V at tt. Amplifier 1 (PMOS pair, NMOS mirror load, L = 1 um) drives vbal until the two NMOS
* diode voltages, and so the two branch currents, are equal: vbal then sits midway across the
* minimum of I0(Vcm). Sign: vbal above the minimum -> I(A) > I(B) -> a2 > b2 -> vbal falls.
* Buffer: amplifier 2, the same OTA as a unity-gain follower, drives vcm: its output resistance
* (about 1/gm of the pair) carries only the mismatch of the tuning loop's two test-current copies
* and the gate leakage of the cells. Cc1, Cc2 (MIM) are the amplifiers' dominant poles.
.subckt vcm_gen vdd vss vl vg vcm ibh ibl iamp
* finder branch A (inputs at vhi) and B (inputs at vlo), 1/4 of a gm_unit half
XA1 a1 a1 vl vl sky130_fd_pr__pfet_01v8_lvt w=8.4 l=0.35 m=4 mult=4
XA2 a1 ibh a2 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.6 m=4 mult=4
XA3 a2 ibh a1 a1 sky130_fd_pr__pfet_01v8_lvt w=8.4 l=0.35 m=4 mult=4
XA4 a2 a2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.875 l=0.35 m=2 mult=2
XB1 b1 b1 vl vl sky130_fd_pr__pfet_01v8_lvt w=8.4 l=0.35 m=4 mult=4
XB2 b1 ibl b2 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.6 m=4 mult=4
XB3 b2 ibl b1 b1 sky130_fd_pr__pfet_01v8_lvt w=8.4 l=0.35 m=4 mult=4
XB4 b2 b2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.875 l=0.35 m=2 mult=2
* the finder's own pass device: rail_pass is 40 um for one gm_unit + one cm_replica (5.3 branch
* currents from the rail); the two quarter branches draw 0.5 of a branch current: 40*0.5/5.3
XPf vl vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.75 l=0.35 nf=1
* offset chain: ibh -> vhi -Rd- vbal -Rd- vlo -> ibl
XRh1 ibh vbal vss sky130_fd_pr__res_xhigh_po_0p69 l=6.5
XRh2 ibh vbal vss sky130_fd_pr__res_xhigh_po_0p69 l=6.5
XRl1 vbal ibl vss sky130_fd_pr__res_xhigh_po_0p69 l=6.5
* (vhi is the pin node ibh, vlo the pin node ibl.) Junction clamps (off NMOS drains) on the nodes
* that only a current source and res_xhigh_po units define: the kit's resistor model turns
* negative beyond about 35 V and leaves ngspice a spurious solution there (see tune_loop)
XDh ibh vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XDb vbal vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* amplifier bias: diode on the iamp sink, tails mirrored from it
XP0 iamp iamp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.6 l=1 m=2 mult=2
* amplifier 1: b2 on the diode side, a2 on the output side (output vbal)
XT1 t1 iamp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.6 l=1 m=2 mult=2
XI1 m1 b2 t1 t1 sky130_fd_pr__pfet_01v8_lvt w=5.6 l=1 m=2 mult=2
XI2 vbal a2 t1 t1 sky130_fd_pr__pfet_01v8_lvt w=5.6 l=1 m=2 mult=2
XL1 m1 m1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.75 l=1 nf=1
XL2 vbal m1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.75 l=1 nf=1
XCc1 vbal vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* amplifier 2, unity-gain follower: vbal on the diode side, vcm (output) fed back to the output side
XT2 t2 iamp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.6 l=1 m=2 mult=2
XJ1 m2 vbal t2 t2 sky130_fd_pr__pfet_01v8_lvt w=5.6 l=1 m=2 mult=2
XJ2 vcm vcm t2 t2 sky130_fd_pr__pfet_01v8_lvt w=5.6 l=1 m=2 mult=2
XK1 m2 m2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.75 l=1 nf=1
XK2 vcm m2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.75 l=1 nf=1
XCc2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends vcm_gen
