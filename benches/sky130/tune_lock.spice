* tune_lock: the tuning loop closed, real reference, reached the way the chip reaches it: the outer
* rail ramps from 0 V (2 us) and the bench runs to 30 us (uic, no DC solution to lean on: the DC
* solver lands in non-physical states of this loop at the slow corners). Then the served cell (a
* gm_unit on its own rail_pass, not the loop's replica) gets vid = +5 mV (30..35 us) and -5 mV
* (35..40 us): its locked gm per output is the difference of i(outp) over 10 mV, settled.
* Writes: gm_locked (uA/V), vl_lock (replica rail, V), vl_served (V), vg (V), vcm (V),
*         dropout (vdd - vl_lock, V), i_vdd (uA, whole bench from the outer rail),
*         i_bias (uA, the bias block: ibias_ref, tune_loop and the replica rail), rt_ohm (the
*         loop's test resistor Rt as measured, Ohm), gm_rt (gm_locked*Rt: 1 for
*         an exact loop; its spread over the R/C sections is the gm-tracks-1/R row);
*         and @NODESET@: .nodeset lines of the locked state (end of the run) for the AC benches.
* Substituted: @SECTION@ @TEMP@ @VSUP@ @GMCELL@ @CMCELL@ @TLCELL@ @RPCELL@ @RPSRVCELL@ @IBCELL@ @VGCELL@ @BTCELL@ @ENV@ @OUT@
*              @NODESET@ @TSTEP@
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
Vid id 0 pwl(0 0 30u 0 30.01u 5m 35u 5m 35.01u -5m 40u -5m)
Ep inp vcm id 0 0.5
En inn vcm id 0 -0.5
Xs inp inn outp outn vcmc_s vbs_s vls vdd 0 gm_unit
Vop outp cmo 0
Von outn cmo 0
.control
alter @Vdd[pwl] = [ 0 0 2u @VSUP@ ]
tran @TSTEP@ 40u uic
meas tran m_vlr find v(vlr) at=29.9u
meas tran m_vls find v(vls) at=29.9u
meas tran m_vg find v(vg) at=29.9u
meas tran m_vcm find v(vcm) at=29.9u
meas tran m_idd find i(Vdd) at=29.9u
meas tran m_ib find i(Vdb) at=29.9u
meas tran m_vrm find v(rm) at=29.9u
meas tran m_ip find i(Vop) at=34.9u
meas tran m_in find i(Vop) at=39.9u
let drop = @VSUP@ - m_vlr
let iddu = -m_idd*1e6
let ibu = m_ib*1e6
let gmv = abs(m_ip - m_in)/0.01*1e6
let rt = m_vrm/10e-6/4
let gmr = gmv*1e-6*rt
echo "vl_lock $&m_vlr" > @OUT@
echo "vl_served $&m_vls" >> @OUT@
echo "vg $&m_vg" >> @OUT@
echo "vcm $&m_vcm" >> @OUT@
echo "dropout $&drop" >> @OUT@
echo "i_vdd $&iddu" >> @OUT@
echo "i_bias $&ibu" >> @OUT@
echo "gm_locked $&gmv" >> @OUT@
echo "rt_ohm $&rt" >> @OUT@
echo "gm_rt $&gmr" >> @OUT@
echo "* locked state of tune_lock at the end of its run" > @NODESET@
foreach n vlr vls vg vgx vcm ics icm2 icm3 icm4 vcmc_s xbt.ip1 xbt.ip2 xbt.ip3 xbt.ip4 xbt.in1 xbt.in2 xbt.in3 xbt.in4 xbt.rtop xbt.icmt xbt.iampt xbt.iampv xbt.xtl.x1 xbt.xtl.a xbt.xtl.tail xbt.xtl.nb xbt.xtl.vcmc_r xbt.xtl.xr.v1 xbt.xtl.xr.v2 xbt.xtl.xr.v3 xbt.xtl.xr.v4 xbt.xtl.xcmr.r1 xbt.xtl.xcmr.r2 xbt.xtl.xcmr.vs xbt.xtl.xcmr.a xbt.xtl.xcmr.tail xbt.xvg.vbal xbt.xvg.a1 xbt.xvg.a2 xbt.xvg.b1 xbt.xvg.b2 xbt.xvg.m1 xbt.xvg.m2 xbt.xvg.t1 xbt.xvg.t2 xcs.r1 xcs.r2 xcs.vs xcs.a xcs.tail xbt.xref.vp xbt.xref.vn xbt.xref.vnc xbt.xref.vpc xbt.xref.x xbt.xref.n1s xbt.xref.n2s xbt.xref.rm xbt.xref.p1s xbt.xref.p2s
  let nsw = v($n)
  let nsv = nsw[length(nsw)-1]
  echo ".nodeset v($n)=$&nsv" >> @NODESET@
end
quit
.endc
.end
