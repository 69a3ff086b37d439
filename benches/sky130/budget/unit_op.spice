* unit_op: operating point of one gm unit at its lock rail (inputs at the CM ground, outputs held at
* it, CM loop closed): node voltages and, for the devices of the left half and its output mirror,
* drain current, gm, Vgs, Vds, Vdsat and the gate capacitance (the devices every variant of
* tcl/budget/unit_cells.tcl keeps: M1..M4, the mirror M4o, the CM pair XCdn).
* Writes "name value" lines: v_<node> (V) and <dev>_<id|gm|vgs|vds|vdsat|cgg|gds> (uA, uS, V, fF)
* Substituted: @SECTION@ @TEMP@ @VSUP@ @VRAIL@ @GMCELL@ @CMCELL@ @ENV@ @OUT@
.lib "@PDKLIB@" @SECTION@
.temp @TEMP@
.param vrail=@VRAIL@ vsup=@VSUP@ ibias=10u
.include "@GMCELL@"
.include "@CMCELL@"
.include "@ENV@"
Vid id 0 0
Ep inp vcmg id 0 0.5
En inn vcmg id 0 -0.5
Xdut inp inn outp outn vcmc vbs vlu vddu 0 gm_unit
Vop outp cmo 0
Von outn cmo 0
.control
op
echo "v_vl $&v(vlu)" > @OUT@
echo "v_vcmg $&v(vcmg)" >> @OUT@
echo "v_v1 $&v(xdut.v1)" >> @OUT@
echo "v_v2 $&v(xdut.v2)" >> @OUT@
echo "v_vcmc $&v(vcmc)" >> @OUT@
let d1id = abs(@m.xdut.xm1.msky130_fd_pr__pfet_01v8_lvt[id])*1e6
let d1gm = @m.xdut.xm1.msky130_fd_pr__pfet_01v8_lvt[gm]*1e6
let d1vgs = abs(@m.xdut.xm1.msky130_fd_pr__pfet_01v8_lvt[vgs])
let d1vds = abs(@m.xdut.xm1.msky130_fd_pr__pfet_01v8_lvt[vds])
let d1vdsat = abs(@m.xdut.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let d1cgg = @m.xdut.xm1.msky130_fd_pr__pfet_01v8_lvt[cgg]*1e15
let d2id = abs(@m.xdut.xm2.msky130_fd_pr__nfet_03v3_nvt[id])*1e6
let d2gm = @m.xdut.xm2.msky130_fd_pr__nfet_03v3_nvt[gm]*1e6
let d2vgs = abs(@m.xdut.xm2.msky130_fd_pr__nfet_03v3_nvt[vgs])
let d2vds = abs(@m.xdut.xm2.msky130_fd_pr__nfet_03v3_nvt[vds])
let d2vdsat = abs(@m.xdut.xm2.msky130_fd_pr__nfet_03v3_nvt[vdsat])
let d2cgg = @m.xdut.xm2.msky130_fd_pr__nfet_03v3_nvt[cgg]*1e15
let d3id = abs(@m.xdut.xm3.msky130_fd_pr__pfet_01v8_lvt[id])*1e6
let d3gm = @m.xdut.xm3.msky130_fd_pr__pfet_01v8_lvt[gm]*1e6
let d3vgs = abs(@m.xdut.xm3.msky130_fd_pr__pfet_01v8_lvt[vgs])
let d3vds = abs(@m.xdut.xm3.msky130_fd_pr__pfet_01v8_lvt[vds])
let d3vdsat = abs(@m.xdut.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let d3cgg = @m.xdut.xm3.msky130_fd_pr__pfet_01v8_lvt[cgg]*1e15
let d4id = abs(@m.xdut.xm4.msky130_fd_pr__nfet_01v8_lvt[id])*1e6
let d4gm = @m.xdut.xm4.msky130_fd_pr__nfet_01v8_lvt[gm]*1e6
let d4vgs = abs(@m.xdut.xm4.msky130_fd_pr__nfet_01v8_lvt[vgs])
let d4vds = abs(@m.xdut.xm4.msky130_fd_pr__nfet_01v8_lvt[vds])
let d4vdsat = abs(@m.xdut.xm4.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let d4cgg = @m.xdut.xm4.msky130_fd_pr__nfet_01v8_lvt[cgg]*1e15
let d5id = abs(@m.xdut.xm4o.msky130_fd_pr__nfet_01v8_lvt[id])*1e6
let d5gds = @m.xdut.xm4o.msky130_fd_pr__nfet_01v8_lvt[gds]*1e6
let d5cgg = @m.xdut.xm4o.msky130_fd_pr__nfet_01v8_lvt[cgg]*1e15
let d8id = abs(@m.xdut.xcdn.msky130_fd_pr__nfet_01v8_lvt[id])*1e6
echo "m1_id $&d1id" >> @OUT@
echo "m1_gm $&d1gm" >> @OUT@
echo "m1_vgs $&d1vgs" >> @OUT@
echo "m1_vds $&d1vds" >> @OUT@
echo "m1_vdsat $&d1vdsat" >> @OUT@
echo "m1_cgg $&d1cgg" >> @OUT@
echo "m2_id $&d2id" >> @OUT@
echo "m2_gm $&d2gm" >> @OUT@
echo "m2_vgs $&d2vgs" >> @OUT@
echo "m2_vds $&d2vds" >> @OUT@
echo "m2_vdsat $&d2vdsat" >> @OUT@
echo "m2_cgg $&d2cgg" >> @OUT@
echo "m3_id $&d3id" >> @OUT@
echo "m3_gm $&d3gm" >> @OUT@
echo "m3_vgs $&d3vgs" >> @OUT@
echo "m3_vds $&d3vds" >> @OUT@
echo "m3_vdsat $&d3vdsat" >> @OUT@
echo "m3_cgg $&d3cgg" >> @OUT@
echo "m4_id $&d4id" >> @OUT@
echo "m4_gm $&d4gm" >> @OUT@
echo "m4_vgs $&d4vgs" >> @OUT@
echo "m4_vds $&d4vds" >> @OUT@
echo "m4_vdsat $&d4vdsat" >> @OUT@
echo "m4_cgg $&d4cgg" >> @OUT@
echo "m4o_id $&d5id" >> @OUT@
echo "m4o_gds $&d5gds" >> @OUT@
echo "m4o_cgg $&d5cgg" >> @OUT@
echo "cdn_id $&d8id" >> @OUT@
quit
.endc
.end
