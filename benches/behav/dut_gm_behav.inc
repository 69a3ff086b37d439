* Behavioural view of the cell for benches/behav/agree_gm.spice: the Verilog-A gm_cell (OSDI,
* loaded by the bench) with the parameter card of the corner; it refers its CM to vcm and ignores
* vcmc (the replica loop keeps running in the bench environment for the CM-ground generator).
* Substituted: CARD (the .model card, by tcl/va_model.tcl)
@CARD@
.subckt gm_dut inp inn outp outn vcmc vbs vcm vl vdd gnd
N1 inp inn outp outn vcm vl gnd gm_va
.ends gm_dut
