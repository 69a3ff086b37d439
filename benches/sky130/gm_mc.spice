* gm_mc: the gm_unit under device mismatch (combined lib section tt_mm), fixed seed (setseed; each
* mc_source re-parses the deck and draws anew: the same sequence for the same seed). The cell sits
* at the lock rail of its corner with its own cm_replica and the bench's CM-ground finder (gm_env,
* both drawn too), inputs at the CM ground, outputs held at the CM ground by 0 V ammeters.
* Per draw:
*   ios  differential output offset current per output, (i(outp) - i(outn))/2 at vid = 0 (uA)
*   gm   transconductance per output at 1 MHz (uA/V), .meas on the AC sweep
*   vos  input-referred offset ios/gm (mV): what the tuning loop's replica adds to its test
*        voltage It*Rt (39 mV), and what every ladder cell adds to its node
*   vcmg the CM ground the bench's finder found (V; the script rejects a draw far from it)
* The bench's ideal finder amplifier (gm_env) has a second solution near -0.9 V, where both finder
* branches are off and their diode voltages equal; one draw in 30 landed there, so vbal is steered
* to the typical CM ground by a nodeset (a starting point only: the draw's own solution is found).
* Writes one line per draw to @OUT@: run ios gm vos vcmg
* Substituted: @SECTION@ @TEMP@ @VSUP@ @VRAIL@ @GMCELL@ @CMCELL@ @ENV@ @OUT@ @SEED@ @NRUN@ @VBAL0@ (the
* finder's start point, 0.71 V unless the environment names its own)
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
.nodeset v(vbal)=@VBAL0@
.control
setseed @SEED@
echo "run ios gm vos vcmg" > @OUT@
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
  let vos = $ioss/gm*1e3
  let rn = run
  set rns = "$&rn"
  echo "$rns $ioss $&gm $&vos $vcgs" >> @OUT@
  let run = run + 1
end
quit
.endc
.end
