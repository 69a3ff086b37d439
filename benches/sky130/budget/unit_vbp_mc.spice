* unit_vbp_mc: does the output sources' bias node carry the differential signal under mismatch?
* The gm unit under device mismatch (tt_mm, fixed seed; each mc_source draws anew), at its tt lock
* rail, inputs at the CM ground, outputs held at it, CM loop closed. Per draw, AC at 1 and 10 MHz:
* the voltage on vbp per volt of differential input (Vid) and, for scale, per volt of common-mode
* input (Vic), and the draw's differential gm. With nominal devices the differential part is zero
* by symmetry; under mismatch today's cell senses (I1 + I2)/2 through M4c/M8c, whose mismatch lets
* eps*(I1 - I2)/4 through, while the CM-sense branches of a budget variant leak only
* eps*dI0/dVcm (zero at the CM ground).
* Writes one line per draw to @OUT@: run vbp_dm_1m vbp_dm_10m vbp_cm_1m gm_dm (mV/V, mV/V, mV/V, uA/V)
* Substituted: @SECTION@ @TEMP@ @VSUP@ @VRAIL@ @GMCELL@ @CMCELL@ @ENV@ @OUT@ @SEED@ @NRUN@ @VBAL0@ (the
* finder's start point, as tcl/gm_mc.tcl gives it) @NODE@ (the
* sources' gate node: xdut.vbp in a cell that biases them itself, vbs where the replica does)
.lib "@PDKLIB@" @SECTION@
.temp @TEMP@
.param vrail=@VRAIL@ vsup=@VSUP@ ibias=10u
.include "@GMCELL@"
.include "@CMCELL@"
.include "@ENV@"
Vid id 0 dc 0 ac 1
Vic cmi vcmg dc 0 ac 0
Ep inp cmi id 0 0.5
En inn cmi id 0 -0.5
Xdut inp inn outp outn vcmc vbs vlu vddu 0 gm_unit
Vop outp cmo 0
Von outn cmo 0
.nodeset v(vbal)=@VBAL0@
.control
setseed @SEED@
echo "run vbp_dm_1m vbp_dm_10m vbp_cm_1m gm_dm" > @OUT@
let run = 0
dowhile run < @NRUN@
  mc_source
  op
  alter @vid[acmag] = 1
  alter @vic[acmag] = 0
  ac lin 10 1e6 10e6
  let vd = mag(v(@NODE@))*1e3
  let g = real(i(Vop) - i(Von))/2*1e6
  meas ac vd1 find vd at=1e6
  meas ac vd10 find vd at=10e6
  meas ac g1 find g at=1e6
  set s1 = "$&vd1"
  set s10 = "$&vd10"
  set sg = "$&g1"
  alter @vid[acmag] = 0
  alter @vic[acmag] = 1
  ac lin 10 1e6 10e6
  let vc = mag(v(@NODE@))*1e3
  meas ac vc1 find vc at=1e6
  let rn = run
  set rns = "$&rn"
  echo "$rns $s1 $s10 $&vc1 $sg" >> @OUT@
  let run = run + 1
end
quit
.endc
.end
