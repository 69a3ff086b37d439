* ibias_ref start-up bench, one case: a rail ramp (power-up) or a start from the zero-current
* state with the rail already up. Filled by tcl/ibias_corner.tcl:
*   @SECTION@ @TEMP@ @VSUP@ @CELL@ @OUT@
*   @VDD@     the rail source: PWL(0 0 TRAMP VSUP) for a ramp, DC VSUP for the zero-state start
*   @IC@      .ic line forcing the zero-current state (empty for a ramp)
*   @TRAMP@   end of the rail ramp (0 for the zero-state start): settling is reported from t = 0
*             and from the end of the ramp
*   @TSTEP@ @TSTOP@ @TMAX@  transient steps
* Loads are kit diodes (bench only, as the cell will see them): ip1..ip4 each into an NMOS diode,
* in1..in4 each out of a PMOS diode like the tail diode Nb of cm_replica. Ideal held voltages
* would reverse-bias the outputs while the rail is below them.
.lib "@PDKLIB@" @SECTION@
.include "@CELL@"
.temp @TEMP@
Vdd vdd 0 @VDD@
Vddc vdd vddc 0
X1 vddc 0 ip1 ip2 ip3 ip4 in1 in2 in3 in4 rtop ibias_ref
Vap1 ip1 dp1 0
Vap2 ip2 dp2 0
Vap3 ip3 dp3 0
Vap4 ip4 dp4 0
XLP1 dp1 dp1 0 0 sky130_fd_pr__nfet_01v8_lvt w=1.75 l=0.35
XLP2 dp2 dp2 0 0 sky130_fd_pr__nfet_01v8_lvt w=1.75 l=0.35
XLP3 dp3 dp3 0 0 sky130_fd_pr__nfet_01v8_lvt w=1.75 l=0.35
XLP4 dp4 dp4 0 0 sky130_fd_pr__nfet_01v8_lvt w=1.75 l=0.35
Van1 dn1 in1 0
Van2 dn2 in2 0
Van3 dn3 in3 0
Van4 dn4 in4 0
XLN1 dn1 dn1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.6 l=0.35 m=2 mult=2
XLN2 dn2 dn2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.6 l=0.35 m=2 mult=2
XLN3 dn3 dn3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.6 l=0.35 m=2 mult=2
XLN4 dn4 dn4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.6 l=0.35 m=2 mult=2
@IC@

.control
* Integration. With the default trapezoidal rule and tolerances this kit's transient gave three
* kinds of wrong answer, none of which the DC solution has: a spurious slow tail (a 2 % excess
* decaying over 30 us while every core node had settled); a jump at the instant the start-up kicks
* that put vn 0.9 V above the rail, the PMOS drain junctions' stored charge then holding it with
* current flowing back into the rail; and, at sf/0 C on the slow ramp, a Newton step that sent
* the midpoint of the resistor string to 6e9 V, where the kit resistor's voltage-coefficient
* expression makes R enormous and the state holds itself (vp -0.5 V, 0.4 mA per output).
* Gear integration, a tight charge tolerance, reltol 1e-5 and rshunt 1e12 (1 pA per volt at every
* node: pulls a runaway node back, 1e-7 of the currents here) give clean runs over the corners.
* Every run is also checked for sanity below (node extremes, final current against the DC
* bench), so that any remaining artefact stops the driver instead of passing as a result.
option method=gear chgtol=1e-17 reltol=1e-5 rshunt=1e12
tran @TSTEP@ @TSTOP@ 0 @TMAX@
let ip = i(Vap1)
let in = i(Van1)
* final value: mean over the last 5 % of the run, which starts well after any settling
meas tran ip_fin avg ip from=@TFIN@ to=@TSTOP@
meas tran in_fin avg in from=@TFIN@ to=@TSTOP@
meas tran idd_fin avg i(Vddc) from=@TFIN@ to=@TSTOP@
echo "ip_fin $&ip_fin" > @OUT@
echo "in_fin $&in_fin" >> @OUT@
echo "idd_fin $&idd_fin" >> @OUT@
* extremes of every internal node that a numerical runaway has been seen to move
meas tran vn_max max v(x1.vn)
meas tran vp_max max v(x1.vp)
meas tran vnc_max max v(x1.vnc)
meas tran vpc_max max v(x1.vpc)
meas tran vr_max max v(rtop)
meas tran vm_max max v(x1.rm)
meas tran vn_min min v(x1.vn)
meas tran vp_min min v(x1.vp)
meas tran vnc_min min v(x1.vnc)
meas tran vpc_min min v(x1.vpc)
meas tran vr_min min v(rtop)
meas tran vm_min min v(x1.rm)
let node_max = max(max(max(vn_max, vp_max), max(vnc_max, vpc_max)), max(vr_max, vm_max))
let node_min = min(min(min(vn_min, vp_min), min(vnc_min, vpc_min)), min(vr_min, vm_min))
echo "node_max $&node_max" >> @OUT@
echo "node_min $&node_min" >> @OUT@
* settling: last time the relative error leaves 1 %; a cell that never comes up has no such
* crossing (error stays near 1), so the settle figures are only measured when the final current
* is up, and the driver stops with "stuck" otherwise (never a silent pass)
if ip_fin > 1e-7
  let ep = abs(ip/ip_fin - 1)
  let en = abs(in/in_fin - 1)
  meas tran tset_ip when ep=0.01 cross=LAST
  meas tran tset_in when en=0.01 cross=LAST
  let tset = tset_ip
  if tset_in > tset_ip
    let tset = tset_in
  end
  let tset_after = tset - @TRAMP@
  echo "tsettle $&tset" >> @OUT@
  echo "tsettle_after_ramp $&tset_after" >> @OUT@
end
quit
.endc
.end
