* tune_psrr: supply rejection of a locked cell at 1 MHz. The served cell carries a DC differential
* input of 0.15 V (the peak of the 0.3 Vpp test signal), so that supply ripple, which moves gm
* through the rail, shows in its differential output current id = i(outp) - i(outn); at vid = 0 it
* would cancel by symmetry and the bench would see nothing. Ripple of 1 V on the outer rail,
* input-referred through the cell's differential transconductance at the same op point:
*   psrr_cell = 20 log10( |id/vid| / |id/vdd| )  at 1 MHz
* Writes: psrr_cell (dB), gm_ac (uA/V, differential id/vid / 2 = per output), id_ripple (uA/V).
* Substituted: @SECTION@ @TEMP@ @VSUP@ @GMCELL@ @CMCELL@ @TLCELL@ @RPCELL@ @RPSRVCELL@ @IBCELL@ @VGCELL@ @BTCELL@ @ENV@ @OUT@ @NODESET@
.lib "@PDKLIB@" @SECTION@
.temp @TEMP@
.param vsup=@VSUP@
.include "@GMCELL@"
.include "@CMCELL@"
.include "@TLCELL@"
.include "@RPCELL@"
.include "@RPSRVCELL@"
.include "@IBCELL@"
.include "@VGCELL@"
.include "@BTCELL@"
.include "@ENV@"
* the locked state from tune_lock guides the DC solution (see there)
.include "@NODESET@"
Vbrk vgx vg 0
Vid id 0 dc 0.15 ac 0
Ep inp vcm id 0 0.5
En inn vcm id 0 -0.5
Xs inp inn outp outn vcmc_s vbs_s vls vdd 0 gm_unit
Vop outp cmo 0
Von outn cmo 0
.control
alter Vdd ac = 1
ac lin 1 1e6 1e6
let idsv = mag(i(Vop) - i(Von))
set idsvs = "$&idsv"
alter Vdd ac = 0
alter Vid ac = 1
ac lin 1 1e6 1e6
let idvv = mag(i(Vop) - i(Von))
let ps = 20*log10(idvv/$idsvs)
let g = idvv/2*1e6
let r = $idsvs*1e6
echo "psrr_cell $&ps" > @OUT@
echo "gm_ac $&g" >> @OUT@
echo "id_ripple $&r" >> @OUT@
quit
.endc
.end
