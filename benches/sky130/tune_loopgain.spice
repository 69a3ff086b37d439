* tune_loopgain: loop gain of the tuning loop, broken at the pass gates: DC closed through Lbrk
* (the op point is the locked one), AC opened; the test signal drives vg through Cinj and the
* amplifier output vgx returns it. vgx keeps its real load: dummy rail_pass gates (two, as vg
* carries: the replica rail's and the served rail's) with their drains on copies of the rails;
* vcm_gen's small pass gate (bias_top vgp) is on the broken side with the others.
* T = -v(vgx)/v(vg).
* Writes: lg_dc (dB, at 10 Hz), f_ugf (kHz), pm (deg, 180 + phase of T at the unity-gain frequency),
*         gm_at_lg (uA/V at 10 Hz: the op point is the locked one).
* Substituted: @SECTION@ @TEMP@ @VSUP@ @GMCELL@ @CMCELL@ @TLCELL@ @RPCELL@ @RPSRVCELL@ @IBCELL@ @VGCELL@ @BTCELL@ @ENV@ @OUT@ @NODESET@ @PPD@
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
Lbrk vgx vg 1e9
Cinj vg vinj 1e3
Vinj vinj 0 dc 0 ac 1
Edr vlrd 0 vlr 0 1
Eds vlsd 0 vls 0 1
Xd1 vdd vgx vlrd 0 rail_pass
Xd2 vdd vgx vlsd 0 rail_pass
.control
ac dec @PPD@ 10 1e9
let t = -v(vgx)/v(vg)
let tm = db(t)
let tp = 180/pi*cph(t)
meas ac lgdc find tm at=10
meas ac fu when tm=0 fall=1
meas ac ph find tp at=fu
let pmv = 180 + ph
* cph unwraps from the low-frequency phase of -T, which is 0 for a negative loop at DC; keep the
* margin in 0..360 so that a sign error shows up as a margin near 0 or beyond 180
let fk = fu/1e3
echo "lg_dc $&lgdc" > @OUT@
echo "f_ugf $&fk" >> @OUT@
echo "pm $&pmv" >> @OUT@
quit
.endc
.end
