* agree_cmerr: bench B of the view agreement (tcl/agree.tcl), identical for both views: the unit as a
* ladder termination, as benches/sky130/gm_cmerr.spice: outputs fed back to the inputs, C1 across,
* two further units' inputs as load; nothing holds the outputs, so their CM is the cell's own
* (output-CM error against the CM ground). Same DUT file and environment as agree_gm.spice.
* Its own deck, one operating point at the lock rail: a termination's CM has a second, unstable
* equilibrium about 0.1 V below the CM ground (the cell's output CM current is quadratic in its
* input CM, peaking at the CM ground, against a CM output conductance of about 40 uS), and beside
* agree_gm's sweeps Newton on the Verilog-A view stepped into it (singular matrix, gmin stepping
* at ss_0_1v71, tt_27_1v80). The CM ground nodes and the termination's outputs start at the
* extracted CM ground VCMG of the corner (.nodeset; the solution is the ordinary one near it).
* Writes "name value" lines to @OUT@.
* Substituted: @SECTION@ @TEMP@ @VSUP@ @VRAIL@ @GMCELL@ @CMCELL@ @ENV@ @DUT@ @OSDI@ @OUT@ @VCMG@
.control
pre_osdi @OSDI@
.endc
.lib "@PDKLIB@" @SECTION@
.temp @TEMP@
.param vrail=@VRAIL@ vsup=@VSUP@ ibias=10u
.include "@GMCELL@"
.include "@CMCELL@"
.include "@ENV@"
.include "@DUT@"
XB tn tp tp tn vcmc vbs vcmg vlu vddu 0 gm_dut
CB tp tn 0.844p
Vlb vl vlb 0
XL1 tp tn l1p l1n vcmc vbs vcmg vlb vdd 0 gm_dut
XL2 tp tn l2p l2n vcmc vbs vcmg vlb vdd 0 gm_dut
Vl1p l1p cmo 0
Vl1n l1n cmo 0
Vl2p l2p cmo 0
Vl2n l2n cmo 0
.nodeset v(vcmg)=@VCMG@ v(vbal)=@VCMG@ v(tp)=@VCMG@ v(tn)=@VCMG@
.control
op
let cme = ((v(tp) + v(tn))/2 - v(vcmg))*1e3
echo "cm_err $&cme" > @OUT@
quit
.endc
.end
