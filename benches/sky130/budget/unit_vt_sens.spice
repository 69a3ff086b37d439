* unit_vt_sens: threshold sensitivities of one gm_unit (differential gm at 1 MHz and output offset)
* at its lock rail, nominal devices (section tt), for the mismatch budget of the unit.
* The cells are bench copies written by tcl/budget/unit_mismatch.tcl: every device of gm_unit, of
* its cm_replica and of the bench's CM-ground finder (gm_env) has a 0 V source in series with its
* gate (a diode-connected device: between its gate and the drain node), so that one source set to
* v moves that device's gate drive exactly as a threshold shift of -v would (the kit's mismatch is
* one threshold draw per instance: delvto, sigma ~ 1/sqrt(w l mult)). Everything else is the
* gm_mc bench: inputs at the CM ground, outputs held at it by 0 V ammeters, CM loop closed.
* For the nominal point and then for each source in turn at +DV and -DV (the others at 0):
*   gm   (i(outp) - i(outn))/2 per vid at 1 MHz, real part (uA/V): gm_mc.spice's figure (the
*        sweep's middle point is 1 MHz; read as a vector element, not by .meas, whose result
*        carries only 4 decimals)
*   ios  (i(outp) - i(outn))/2 at vid = 0, operating point (uA)
*   vcmg the CM ground the finder found (V)
*   dgm, dvcmg  gm and vcmg less their nominal values, taken from the nominal plots op1/ac1 (echo
*        prints 6 digits: the differences keep them all for the step's small effects)
* Then the CM ground shifted by Vofs (gm_env's 0 V source between the finder and the CM ground) by
* +-DVCM and +-DVCM2: src "vofs", dv the shift.
* Writes one line per case to @OUT@: src dv gm dgm ios vcmg dvcmg (src "nominal", dv 0 first)
* Substituted: @SECTION@ @TEMP@ @VSUP@ @VRAIL@ @GMCELL@ @CMCELL@ @ENV@ @OUT@ @DV@ @SRCS@ @VBAL0@
*   @DVCM@ @DVCM2@
.lib "@PDKLIB@" @SECTION@
.temp @TEMP@
.param vrail=@VRAIL@ vsup=@VSUP@ ibias=10u
* the differences sought are 1e-4 of gm: converge the operating points well below that
.option reltol=1e-6 vntol=1e-10 abstol=1e-15
.include "@GMCELL@"
.include "@CMCELL@"
.include "@ENV@"
Vid id 0 dc 0 ac 1
Ep inp vcmg id 0 0.5
En inn vcmg id 0 -0.5
Xdut inp inn outp outn vcmc vbs vlu vddu 0 gm_unit
Vop outp cmo 0
Von outn cmo 0
* the finder's ideal amplifier has a second solution near -0.9 V (gm_mc.spice): start near the typical one
.nodeset v(vbal)=@VBAL0@
.control
echo "src dv gm dgm ios vcmg dvcmg" > @OUT@
* nominal (the deck's first op and ac: plots op1 and ac1), then each source at +DV and -DV
set src = nominal
set dvs = 0
op
let ios = (i(Vop) - i(Von))/2*1e6
set ioss = "$&ios"
let vcg = v(vcmg)
set vcgs = "$&vcg"
ac lin 3 0.5e6 1.5e6
let gmac = real(i(Vop) - i(Von))/2*1e6
let gm = gmac[1]
echo "$src $dvs $&gm 0 $ioss $vcgs 0" >> @OUT@
foreach src @SRCS@
  foreach dvs @DV@ -@DV@
    alter $src dc = $dvs
    op
    let ios = (i(Vop) - i(Von))/2*1e6
    set ioss = "$&ios"
    let vcg = v(vcmg)
    let dvcg = vcg - op1.vcg
    set vcgs = "$&vcg $&dvcg"
    ac lin 3 0.5e6 1.5e6
    let gmac = real(i(Vop) - i(Von))/2*1e6
    let gm = gmac[1]
    let dgm = gm - ac1.gm
    echo "$src $dvs $&gm $&dgm $ioss $vcgs" >> @OUT@
  end
  alter $src dc = 0
end
* the CM ground itself, shifted by the bench's Vofs (gm_env): gm's slope and curvature against the
* input common mode (the finder's mismatch moves the CM ground by several mV, and gm is not flat in it)
set src = vofs
foreach dvs @DVCM@ -@DVCM@ @DVCM2@ -@DVCM2@
  alter vofs dc = $dvs
  op
  let ios = (i(Vop) - i(Von))/2*1e6
  set ioss = "$&ios"
  let vcg = v(vcmg)
  let dvcg = vcg - op1.vcg
  set vcgs = "$&vcg $&dvcg"
  ac lin 3 0.5e6 1.5e6
  let gmac = real(i(Vop) - i(Von))/2*1e6
  let gm = gmac[1]
  let dgm = gm - ac1.gm
  echo "$src $dvs $&gm $&dgm $ioss $vcgs" >> @OUT@
end
alter vofs dc = 0
quit
.endc
.end
