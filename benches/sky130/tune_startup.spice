* tune_startup: power-up of the 1.8 V rail from 0 V, linear ramp of @TRISE@, reference, tuning
* loop and served rail from rest (uic: every node starts at 0 V, no op point to lean on).
* Lock is declared when the replica rail vlr has come within 1 % of the lock rail of the op point
* (@VLOCK@ from tune_lock) and stays there to the end; no stuck state means the final values equal
* the op point's.
* Writes: t_lock (us, from the start of the ramp), vl_end (V at the end), vl_err_end (mV, end minus
*         the op-point lock rail), vg_end (V).
* Substituted: @SECTION@ @TEMP@ @VSUP@ @GMCELL@ @CMCELL@ @TLCELL@ @RPCELL@ @RPSRVCELL@ @IBCELL@ @VGCELL@ @BTCELL@ @ENV@ @OUT@
*              @TRISE@ @TSTOP@ @TSTEP@ @VLOCK@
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
Vbrk vgx vg 0
Xs vcm vcm outp outn vcmc_s vbs_s vls vdd 0 gm_unit
Vop outp cmo 0
Von outn cmo 0
.control
alter @Vdd[pwl] = [ 0 0 @TRISE@ @VSUP@ ]
tran @TSTEP@ @TSTOP@ uic
let vl = v(vlr)
let lo = 0.99*@VLOCK@
let hi = 1.01*@VLOCK@
let vl_end = vl[length(vl)-1]
let vgt = v(vg)
let vg_end = vgt[length(vgt)-1]
let err = (vl_end - @VLOCK@)*1000
* last time the rail crosses into the 1 % band (from below or from above)
let band = (vl gt lo) * (vl lt hi)
meas tran tin when band=0.5 cross=last
let tl = tin*1e6
echo "t_lock $&tl" > @OUT@
echo "vl_end $&vl_end" >> @OUT@
echo "vl_err_end $&err" >> @OUT@
echo "vg_end $&vg_end" >> @OUT@
quit
.endc
.end
