* Transistor view of the cell for benches/behav/agree_gm.spice: gm_unit (included by the bench),
* CM control from the replica loop on vcmc; vcm is not used by the transistor cell.
.subckt gm_dut inp inn outp outn vcmc vbs vcm vl vdd gnd
X1 inp inn outp outn vcmc vbs vl vdd gnd gm_unit
.ends gm_dut
