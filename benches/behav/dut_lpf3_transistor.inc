* Transistor view of the filter for benches/behav/lpf3_ac.spice and lpf3_hd3.spice (and the
* other filter benches): the lpf3_elliptic block (pins inp inn outp outn vcm vdd vss) with its
* cells (benches/sky130/lpf3_cells.inc, rendered by tcl/lib/lpf3.tcl) and the .nodeset of its
* power-up state at this corner (lpf3::startup), which steers the DC solution to the state the
* chip reaches.
* Substituted: CELLS (rendered cell include), NODESET (the power-up state of the corner)
.include "@CELLS@"
.include "@NODESET@"
.subckt lpf3_dut inp inn outp outn vcm vdd vss
Xf inp inn outp outn vcm vdd vss lpf3_elliptic
.ends lpf3_dut
