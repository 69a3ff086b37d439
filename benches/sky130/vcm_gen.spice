* vcm_gen: the device-level CM ground against the bench finder of gm_env.inc (ideal amplifier),
* both on the same local rail (the corner's lock rail @VRAIL@), vcm_gen biased by ibias_ref.
* Also: the CM ground's output resistance (1 uA drawn, then sunk).
* Writes: vcm_dev (V), vcm_ideal (V), vcm_diff (mV, device minus ideal), rout (Ohm, from +-1 uA: ten times the mismatch of the tuning loop's test-current copies),
*         i_gen (uA, vcm_gen from vdd).
* Substituted: @SECTION@ @TEMP@ @VSUP@ @VRAIL@ @GMCELL@ @CMCELL@ @VGCELL@ @IBCELL@ @ENV@ @OUT@
.lib "@PDKLIB@" @SECTION@
.temp @TEMP@
.param vrail=@VRAIL@ vsup=@VSUP@ ibias=10u
.include "@GMCELL@"
.include "@CMCELL@"
.include "@VGCELL@"
.include "@IBCELL@"
.include "@ENV@"
Vgen vdd vddg 0
Xref vdd 0 ip1 ip2 ip3 ip4 in1 in2 in3 in4 rtop ibias_ref
* the finder's pass gate tied off (vg at vdd): the bench holds vl from an ideal source
Xg vddg 0 vlg vdd vcmd ip1 in1 in2 vcm_gen
Iload vcmd 0 dc 0
* DC guide near the CM ground: without it the solver wanders into the kit resistor model's
* overflow (tt) before it converges
.nodeset v(vcmd)=0.75 v(xg.vbal)=0.75 v(ip1)=0.85 v(in1)=0.65
Rip2 ip2 0 50k
Rip3 ip3 0 50k
Rip4 ip4 0 50k
.control
* straight to gmin stepping: the first plain Newton pass overflows in the resistor model (tt)
option noopiter
op
let vd = v(vcmd)
let vi = v(vcmg)
let df = (vd - vi)*1e3
let ig = i(Vgen)*1e6
set vdv = "$&vd"
set viv = "$&vi"
set dfv = "$&df"
set igv = "$&ig"
alter Iload dc = 1u
op
let v1 = v(vcmd)
set v1v = "$&v1"
alter Iload dc = -1u
op
let v2 = v(vcmd)
let ro = abs($v1v - v2)/2e-6
echo "vcm_dev $vdv" > @OUT@
echo "vcm_ideal $viv" >> @OUT@
echo "vcm_diff $dfv" >> @OUT@
echo "rout $&ro" >> @OUT@
echo "i_gen $igv" >> @OUT@
quit
.endc
.end
