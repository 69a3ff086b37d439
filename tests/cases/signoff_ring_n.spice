* Schematic of the ring_n test cell (tests/cases/signoff_cells.tcl): one nfet_01v8_lvt, two fingers
* of w 1 (w is the total width with nf > 1 under ngbehavior=hsa), in a p-tap ring tied to b.
.subckt ring_n d g s b
XN1 d g s b sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=2
.ends
