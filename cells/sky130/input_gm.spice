* input_gm: the filter's input transconductor (gi of the ladder, into node 1) on its own local
* rail, with its own cm_replica: a served rail exactly as the tuning benches verify it (rail_pass
* on vg, one gm_unit, one cm_replica).
*
* Pins: inp inn outp outn vcm vg icm vdd vss
*   inp, inn    the filter's differential input (at the CM ground vcm)
*   outp, outn  output currents into ladder node 1
*   vcm, vg, icm, vdd, vss as in integrator
.subckt input_gm inp inn outp outn vcm vg icm vdd vss
Xrp  vdd vg vl vss rail_pass
Xcm  vcm vcmc vbs vl vdd icm vss cm_replica
Xgi  inp inn outp outn vcmc vbs vl vdd vss gm_unit
.ends input_gm
