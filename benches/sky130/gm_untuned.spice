* gm_untuned: gm per output at a fixed local rail (the tt/27 C lock rail), no tuning; the spread
* of this figure over corners is what the tuning loop must remove.
* Writes: gm_untuned (uA/V), vl_fixed (V).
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
alter Vid dc = 0.005
op
let ipp = i(Vop)
set ipv = "$&ipp"
alter Vid dc = -0.005
op
let gmu = ($ipv - i(Vop))/0.01*1e6
echo "gm_untuned $&gmu" > @OUT@
echo "vl_fixed @VRAIL@" >> @OUT@
quit
.endc
.end
