* gm_cmrr: common-mode rejection at 1 MHz: differential over common-mode transconductance of
* the output current i(outp) into the CM ground, locked rail, CM loop closed (the replica keeps
* its own input on the CM ground; only the cell's inputs carry the common-mode signal).
* Writes: cmrr (dB), gm_dm (uA/V), gm_cm (uA/V).
* Substituted: @SECTION@ @TEMP@ @VSUP@ @VRAIL@ @GMCELL@ @CMCELL@ @ENV@ @OUT@
.lib "@PDKLIB@" @SECTION@
.temp @TEMP@
.param vrail=@VRAIL@ vsup=@VSUP@ ibias=10u
.include "@GMCELL@"
.include "@CMCELL@"
.include "@ENV@"
Vid id 0 0 ac 1
Vic cmi vcmg 0 ac 0
Ep inp cmi id 0 0.5
En inn cmi id 0 -0.5
Xdut inp inn outp outn vcmc vbs vlu vddu 0 gm_unit
Vop outp cmo 0
Von outn cmo 0
.control
ac lin 3 0.5e6 2e6
let adm = mag(i(Vop))
meas ac gdm find adm at=1e6
set gdmv = "$&gdm"
alter Vid ac = 0
alter Vic ac = 1
ac lin 3 0.5e6 2e6
let acm = mag(i(Vop))
meas ac gcm find acm at=1e6
let cmrr = 20*log10($gdmv/gcm)
let gd = $gdmv*1e6
let gc = gcm*1e6
echo "cmrr $&cmrr" > @OUT@
echo "gm_dm $&gd" >> @OUT@
echo "gm_cm $&gc" >> @OUT@
quit
.endc
.end
