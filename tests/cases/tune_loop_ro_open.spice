* PLANTED FAULT (tests/lpf3/test_lpf3.tcl, tests/tune/test_tune.tcl): tune_loop (same name: it
* replaces the cell) with the loop-gain resistor XRo opened at one end. The lock point does not move
* (XRo carries no current at lock), but the loop gain rises by what XRo was put there to take
* away (tune_loop's header) and the tuning loop oscillates, while the block's DC solution and every
* small-signal row about it (fc, ripple, rejection) still read healthy. In the block the settle
* check (the power-up must end still) must fail; in the tuning-loop benches the phase-margin row
* and both power-up rows.
* Written by tests/cases/lpf3_faults.tcl from the cells.
.subckt tune_loop vdd vss vcm vg vlr it itsnk iosrc iosnk icm iamp
* test resistor: Rt/2 from it to vcm and Rt/2 from vcm to itsnk, 8 units in parallel each
XRp1 it vcm vss sky130_fd_pr__res_xhigh_po_0p69 l=5.1
XRp2 it vcm vss sky130_fd_pr__res_xhigh_po_0p69 l=5.1
XRp3 it vcm vss sky130_fd_pr__res_xhigh_po_0p69 l=5.1
XRp4 it vcm vss sky130_fd_pr__res_xhigh_po_0p69 l=5.1
XRp5 it vcm vss sky130_fd_pr__res_xhigh_po_0p69 l=5.1
XRp6 it vcm vss sky130_fd_pr__res_xhigh_po_0p69 l=5.1
XRp7 it vcm vss sky130_fd_pr__res_xhigh_po_0p69 l=5.1
XRp8 it vcm vss sky130_fd_pr__res_xhigh_po_0p69 l=5.1
XRn1 vcm itsnk vss sky130_fd_pr__res_xhigh_po_0p69 l=5.1
XRn2 vcm itsnk vss sky130_fd_pr__res_xhigh_po_0p69 l=5.1
XRn3 vcm itsnk vss sky130_fd_pr__res_xhigh_po_0p69 l=5.1
XRn4 vcm itsnk vss sky130_fd_pr__res_xhigh_po_0p69 l=5.1
XRn5 vcm itsnk vss sky130_fd_pr__res_xhigh_po_0p69 l=5.1
XRn6 vcm itsnk vss sky130_fd_pr__res_xhigh_po_0p69 l=5.1
XRn7 vcm itsnk vss sky130_fd_pr__res_xhigh_po_0p69 l=5.1
XRn8 vcm itsnk vss sky130_fd_pr__res_xhigh_po_0p69 l=5.1
* clamp: an off NMOS whose drain diffusion on it limits the node to a diode drop below ground.
* The kit's res_xhigh_po model has a resistance that falls with |V| and turns negative beyond
* about 35 V, so a node fed only by a current source into such resistors has a second, spurious
* solution near -1e6 V that ngspice found at power-up (the loop then never started); a real
* junction on the node removes it. It is reverse biased (about 0.8 V) in operation.
XDc  it vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* replica transconductor and its CM loop on the replica rail
Xr   it itsnk iosnk iosrc vcmc_r vbs_r vlr vdd vss gm_unit
Xcmr vcm vcmc_r vbs_r vlr vdd icm vss cm_replica
* loop-gain resistor across the replica's outputs (one unit, about 16 kOhm): at lock the outputs
* are equal (the amplifier nulls their difference), so it carries no current and the lock point is
* exactly gm = 1/Rt; it only sets the error voltage per unit of gm error. Since #5 the gm_unit's
* output conductance is 8x lower (output sources on the outer rail), which raised the loop gain by
* 13..18 dB and the unity-gain frequency to 18 MHz (phase margin -40 deg); this restores the
* loop gain of the compensation below.
XRo  iosnk_open iosrc vss sky130_fd_pr__res_xhigh_po_0p69 l=5.1
* loop amplifier: bias. The iamp sink sets a PMOS diode; a quarter copy feeds the NMOS diode of the
* tail and of the second stage's load
XAb  iamp iamp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.6 l=1 m=2 mult=2
XAm  nb iamp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.8 l=1 nf=1
XAn  nb nb vss vss sky130_fd_pr__nfet_01v8_lvt w=1.75 l=1 nf=1
* stage 1: NMOS pair (inputs at the CM ground), PMOS mirror load referenced to vdd
XAt  tail nb vss vss sky130_fd_pr__nfet_01v8_lvt w=1.75 l=1 nf=1
XA1  a iosrc tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=2 mult=2
XA2  x1 iosnk tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=2 mult=2
XA3  a a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.8 l=1 nf=1
XA4  x1 a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.8 l=1 nf=1
* stage 2: PMOS common source from vdd (8x XA4), NMOS current-sink load (4x the tail)
XA5  vg x1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.8 l=1 m=8 mult=8
XA6  vg nb vss vss sky130_fd_pr__nfet_01v8_lvt w=1.75 l=1 m=4 mult=4
XCc  vg x1 sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XCf  vdd vg sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends tune_loop
