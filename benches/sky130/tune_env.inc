* Shared environment of the tuning-loop benches: the bias block bias_top (ibias_ref, tune_loop,
* vcm_gen, tail bank) with the replica rail's rail_pass, and one served rail, a copy of the
* replica's load (gm_unit + cm_replica on its own rail_pass, tail from bias_top icm1).
* Everything on the supply is devices; ideal elements, bench only:
*   the loop closes from the amplifier output vgx to the pass gates vg in the bench itself: a 0 V
*   source (Vbrk vgx vg 0) everywhere except the loop-gain bench, which breaks it there
*   Vdb    0 V ammeter: the bias block and the replica rail draw from vddb
*   cmo    buffered copy of vcm that holds the served cell's outputs (AC ground)
*   Irm    a lone res_xhigh_po unit of the tuning loop's size with 10 uA: R of the unit at this
*          corner, for gm*R (Rt = R_unit/4: two groups of 8 in parallel in series)
* Expects .param vsup (outer rail); the supply source is Vdd (benches alter or ramp it).
Vdd vdd 0 {vsup}
Vdb vdd vddb 0
Xbt vddb 0 vcm vgx vg vlr ics icm2 icm3 icm4 bias_top
* unused integrator tail sinks: PMOS diode loads as their cm_replica cells would be
XL2 icm2 icm2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.6 l=1 m=2 mult=2
XL3 icm3 icm3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.6 l=1 m=2 mult=2
XL4 icm4 icm4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.6 l=1 m=2 mult=2
Xpr vddb vg vlr 0 rail_pass
* served rail: rail_pass_served is a copy of rail_pass (or of a planted fault) that the runner
* renames, so that the loop's own rail keeps the real cell
Xps vdd vg vls 0 rail_pass_served
Xcs vcm vcmc_s vbs_s vls vdd ics 0 cm_replica
Ecmo cmo 0 vcm 0 1
Irm 0 rm 10u
Xrm rm 0 0 sky130_fd_pr__res_xhigh_po_0p69 l=5.1
