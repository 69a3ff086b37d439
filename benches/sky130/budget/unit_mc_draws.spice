* unit_mc_draws: the gm_mc Monte Carlo (benches/sky130/gm_mc.spice: the same circuit, cells, seed
* and sequence of draws) that also records, per draw, the threshold shift the kit drew for every
* device: the instance parameter delvto (the kit's corner term plus its mismatch draw,
* sigma ~ 1/sqrt(w l mult)); the mismatch draw is delvto less its value in section tt.
* tcl/budget/unit_mismatch.tcl fills the READS placeholder with one block per device of gm_unit (Xdut), its
* cm_replica and the bench's CM-ground finder, and holds gm per draw against gm_mc's own run.
* Per draw (as gm_mc.spice):
*   ios  (i(outp) - i(outn))/2 at vid = 0 (uA); gm per output at 1 MHz (uA/V); vcmg (V)
* Writes @OUT@: run ios gm vcmg, one line per draw; @DRAWS@: run device delvto (V), one line per
*   draw and device
* Substituted: @SECTION@ @TEMP@ @VSUP@ @VRAIL@ @GMCELL@ @CMCELL@ @ENV@ @OUT@ @DRAWS@ @SEED@ @NRUN@, and READS
*   (a block of lines, named without its at-signs here so that this comment stays one line)
.lib "@PDKLIB@" @SECTION@
.temp @TEMP@
.param vrail=@VRAIL@ vsup=@VSUP@ ibias=10u
.include "@GMCELL@"
.include "@CMCELL@"
.include "@ENV@"
Vid id 0 dc 0 ac 1
Ep inp vcmg id 0 0.5
En inn vcmg id 0 -0.5
Xdut inp inn outp outn vcmc vbs vlu vddu 0 gm_unit
Vop outp cmo 0
Von outn cmo 0
.nodeset v(vbal)=0.71
.control
setseed @SEED@
echo "run ios gm vcmg" > @OUT@
echo "run device delvto" > @DRAWS@
let run = 0
dowhile run < @NRUN@
  mc_source
  op
  let ios = (i(Vop) - i(Von))/2*1e6
  set ioss = "$&ios"
  let vcg = v(vcmg)
  set vcgs = "$&vcg"
  ac lin 3 0.5e6 1.5e6
  let gmac = real(i(Vop) - i(Von))/2*1e6
  meas ac gm find gmac at=1e6
  let rn = run
  set rns = "$&rn"
  echo "$rns $ioss $&gm $vcgs" >> @OUT@
@READS@
  let run = run + 1
end
quit
.endc
.end
