* PLANTED FAULT (tests/tune/test_tune.tcl): tune_loop (same name: it replaces the cell) with its test
* resistor Rt made of fixed resistors of the kit unit's tt value (16084.5 Ohm: ideal R, allowed in a
* test input, never in a cell): at tt the loop locks as before, but gm no longer follows the kit's
* R at the R/C sections ll and hh, so the gm_R_track row must fail.
* Written by tests/cases/lpf3_faults.tcl from the cells.
.subckt tune_loop vdd vss vcm vg vlr it itsnk iosrc iosnk icm iamp
* test resistor: Rt/2 from it to vcm and Rt/2 from vcm to itsnk, 8 units in parallel each
Rp1 it vcm 16084.5
Rp2 it vcm 16084.5
Rp3 it vcm 16084.5
Rp4 it vcm 16084.5
Rp5 it vcm 16084.5
Rp6 it vcm 16084.5
Rp7 it vcm 16084.5
Rp8 it vcm 16084.5
Rn1 vcm itsnk 16084.5
Rn2 vcm itsnk 16084.5
Rn3 vcm itsnk 16084.5
Rn4 vcm itsnk 16084.5
Rn5 vcm itsnk 16084.5
Rn6 vcm itsnk 16084.5
Rn7 vcm itsnk 16084.5
Rn8 vcm itsnk 16084.5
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
XRo  iosnk iosrc vss sky130_fd_pr__res_xhigh_po_0p69 l=5.1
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
