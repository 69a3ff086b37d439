#!/usr/bin/env tclsh
# Extract the parameters of the Verilog-A transconductor model (veriloga/gm_cell.va) from the
# transistor gm_unit at one corner: run benches/behav/extract_gm.spice, fit, write a parameter file.
#   gm(VL)        cubic in VL - vl_lock over +-DVL, from the gm-vs-rail sweep (the tuning curve)
#   odd i-v       i_odd = gm (v + c3 v^3 + c5 v^5 + c7 v^7) over |vid| <= VIDMAX: c3 carries the cubic
#                 term and its sign (c3 > 0: expansion, c3 < 0: compression). Least squares under two
#                 constraints at the HD3 test amplitude VHD (0.15 V peak, 0.3 Vpp): the large-signal
#                 gain at +-VHD and the third harmonic at VHD equal the transistor data's. Where the
#                 cubic nearly cancels (fs/70 C: c3 ~ 0.1) a plain fit over +-0.3 V got the sign of
#                 the gain change at 0.15 V wrong and HD3 9 dB off (-66 against -75 dBc).
#   even i-v      e2 v^2 + e4 v^4 on both outputs (common-mode at even order)
#   CM            output current vs input CM offset (gc1..3) and vs output CM offset (io1..3),
#                 gm vs input CM offset (kv1..4, exponent of a quartic)
#   output        differential conductance gox between the outputs
#   AC            Y21 = gm (1 + s/wz)/(1 + s/wp) + s cf (thesis's p1, z1 pair) and port capacitances
#   supply        unit current from the local rail (iq0, iqa1, iqa2) and from the outer rail vdd (idd0:
#                 the output current sources; gm_cell has no vdd pin, lpf3_elliptic draws it)
#   rail current  even in vid: q(vid) = qe2 vid^2 + qe4 vid^4 (the branch currents I1 + I2), and its
#                 dynamic CM image: the output sources follow it through a pole fq, the mirrors at once,
#                 so kq (q - q lowpassed at fq) adds to each output's CM current (fitted as the ratio
#                 of CM output current to rail current, AC at vid = VB)
#   local rail    for lpf3_elliptic's rails: the CM replica's rail current and conductance (irep0,
#                 grep), the capacitance unit and replica put on the rail, and the output conductance
#                 of a rail_pass carrying one unit and one replica at the lock rail (gpass)
#   node CM fb    the sense capacitance of cm_fb (cfb to ground, cfbx across), for lpf3_elliptic's nodes
# usage: va_extract.tcl CORNER RUNDIR PARAMFILE ?-gmcell F? ?-cmcell F?
source [file join [file dirname [info script]] lib spice.tcl]
source [file join [file dirname [info script]] va_fit.tcl]
set root [file dirname [file dirname [file normalize [info script]]]]
if {[llength $argv] < 3} { spice::die "usage: va_extract.tcl CORNER RUNDIR PARAMFILE ?-gmcell F? ?-cmcell F?" }
lassign $argv corner rundir pfile
lassign [spice::parse_corner $corner] sec temp vsup
set opt [dict create -gmcell [file join $root cells sky130 gm_unit.spice] \
             -cmcell [file join $root cells sky130 cm_replica.spice]]
foreach {k v} [lrange $argv 3 end] {
    if {$k ni {-gmcell -cmcell}} { spice::die "unknown option '$k'" }
    dict set opt $k [file normalize $v]
}
set env_inc [file join $root benches sky130 gm_env.inc]
foreach f [list [dict get $opt -gmcell] [dict get $opt -cmcell] $env_inc] {
    if {![file readable $f]} { spice::die "$f not readable (the transistor cell and its bench environment are needed)" }
}
# Fit windows and limits. VIDMAX covers the 0.3 Vpp HD3 drive (0.15 V) twice over, since nodes in
# the filter swing more than its input. DVL is the part of the tuning curve the loop uses around its
# lock point: gm changes by 30..50 % over +-0.1 V and the curve bends (S-shape) at the low lock
# rails of the hot/fast corners, where a cubic over +-0.15 V left 1 % residuals. VOMAX: the
# outputs' CM stays within tens of mV of the CM ground in the filter; beyond +-0.2 V the output
# devices leave saturation at the low-rail corners and a cubic no longer follows.
set VHD 0.15; set VB 0.10; set FQFIT 300e6
set GMT 250e-6; set VIDMAX 0.30; set VCMAX 0.20; set VOMAX 0.20; set DVL 0.10; set FCAP 10e6; set FMIN 1e6; set FFIT 3e9
file mkdir $rundir
set rundir [file normalize $rundir]
set out [file join $rundir extract.tsv]
foreach f [list $out rail.dat iv.dat ocm.dat icm_a.dat icm_b.dat y21.dat cmq.dat] { file delete -force [file join $rundir $f] }
set deck [file join $rundir extract_gm.spice]
spice::render [file join $root benches behav extract_gm.spice] [dict create SECTION $sec TEMP $temp \
    VSUP $vsup GMCELL [dict get $opt -gmcell] CMCELL [dict get $opt -cmcell] ENV $env_inc OUT $out \
    RPCELL [file join $root cells sky130 rail_pass.spice] FBCELL [file join $root cells sky130 cm_fb.spice] VB $VB \
    VMIN 0.60 VMAX 2.00 VSTEP 0.01 GMT $GMT VIDMAX $VIDMAX VCMAX $VCMAX VOMAX $VOMAX FCAP $FCAP FMIN $FMIN FMAX 1e10] $deck
spice::run $deck
set m [spice::read_results $out {vl_lock i0p i0n iu0 idd0 irep0 vcmg vcmc gox cin_dm cin_cm cout_dm cout_cm
                                 c_rail_unit c_rail_rep vg_pass i_pass g_pass cfb_dm cfb_cm}]
dict for {k v} $m { if {![spice::finite $v]} { spice::die "$deck: '$k' = '$v' is not finite" } }
proc fail {msg} { spice::die "$::corner: $msg" }
set vl0 [dict get $m vl_lock]
set i0 [expr {([dict get $m i0p] + [dict get $m i0n]) / 2}]
set res {}   ;# fit quality lines for the file header

# gm and unit current against the rail, within +-DVL of the lock rail
lassign [vafit::read_cols [file join $rundir rail.dat] 4] vr gr ir icr
set d {}; set g {}; set iu {}; set irp {}
foreach v $vr gg $gr ii $ir jj $icr {
    if {abs($v - $vl0) <= $DVL + 1e-9} { lappend d [expr {$v - $vl0}]; lappend g $gg; lappend iu $ii; lappend irp $jj }
}
if {[llength $d] < 8} { fail "only [llength $d] rail points within $DVL V of the lock rail $vl0 V" }
set gp {0 1 2 3}
set gc [vafit::poly $d $g $gp]
set gm0 [lindex $gc 0]
lappend res [format "gm(VL) cubic: max residual %.2f %% of gm0 over %.3f..%.3f V" \
    [expr {100 * [vafit::maxres $d $g $gc $gp] / $gm0}] [expr {$vl0 - $DVL}] [expr {$vl0 + $DVL}]]
set ic [vafit::poly $d $iu {0 1 2}]
set iq0 [lindex $ic 0]
# CM replica on the same rail: its current's slope at the lock rail (part of the rail's conductance)
set grep [lindex [vafit::poly $d $irp {0 1 2}] 1]

# odd and even parts of the transfer: i(outn)(v) is the mirror image of i(outp)(v) in the cell
lassign [vafit::read_cols [file join $rundir iv.dat] 4] vv ip in iqv
set odd [lmap a $ip b $in { expr {($a - $b) / 2} }]
set evn [lmap a $ip b $in { expr {($a + $b) / 2 - $i0} }]
# data at the HD3 amplitude: large-signal gain and third harmonic of the odd current
set gls [expr {([vafit::interp $vv $odd $VHD] - [vafit::interp $vv $odd -$VHD]) / (2 * $VHD)}]
set h3d [vafit::h3 $vv $odd $VHD]
# third-harmonic (sin 3t) coefficient of v^p at amplitude A
proc h3p {p A} { expr {$p == 1 ? 0.0 : $p == 3 ? -$A**3 / 4.0 : $p == 5 ? -5 * $A**5 / 16.0 : -21 * $A**7 / 64.0} }
set op {1 3 5 7}
set E [list [lmap p $op { expr {$VHD ** ($p - 1)} }] [lmap p $op { h3p $p $VHD }]]
lassign [vafit::lsq_eq [lmap x $vv { lmap p $op { expr {double($x) ** $p} } }] $odd $E [list $gls $h3d]] g1 g3 g5 g7
lappend res [format "odd i-v (v..v^7 over +-%.2f V, gain and H3 at %.2f V held): max residual %.3f uA (%.3f %% of gm*vmax)" \
    $VIDMAX $VHD [expr {1e6 * [vafit::maxres $vv $odd [list $g1 $g3 $g5 $g7] $op]}] \
    [expr {100 * [vafit::maxres $vv $odd [list $g1 $g3 $g5 $g7] $op] / ($g1 * $VIDMAX)}]]
lappend res [format "at %.2f V: gain change %+.4f %%, HD3 %.2f dBc (data)" $VHD [expr {100 * ($gls / $g1 - 1)}] \
    [expr {20 * log10(abs($h3d) / ($g1 * $VHD))}]]
if {$g1 <= 0} { fail "odd fit gives a non-positive gm ($g1)" }
# rail current against vid: its even part
set q0 [lindex $iqv [expr {[llength $iqv] / 2}]]
set qv [lmap a $iqv b [lreverse $iqv] { expr {($a + $b) / 2 - $q0} }]
lassign [vafit::poly $vv $qv {2 4}] qe2 qe4
lappend res [format "rail current (v^2, v^4): max residual %.3f uA" [expr {1e6 * [vafit::maxres $vv $qv [list $qe2 $qe4] {2 4}]}]]
set ep {2 4}
lassign [vafit::poly $vv $evn $ep] e2 e4
lappend res [format "even i-v (v^2, v^4): max residual %.3f uA" [expr {1e6 * [vafit::maxres $vv $evn [list $e2 $e4] $ep]}]]

# common mode: output current against the input and the output CM offsets
lassign [vafit::read_cols [file join $rundir icm_a.dat] 3] xc ap an
lassign [vafit::read_cols [file join $rundir icm_b.dat] 3] xc2 bp bn
if {$xc ne $xc2} { fail "icm_a.dat and icm_b.dat have different sweeps" }
# CM current: average of the two sweeps (vid = +-5 mV; the even term adds e2*25e-6, negligible)
set yc [lmap a $ap b $an c $bp d $bn { expr {($a + $b + $c + $d) / 4 - $i0} }]
set cp {1 2 3}
lassign [vafit::poly $xc $yc $cp] gc1 gc2 gc3
lappend res [format "input CM (cubic over +-$VCMAX V): max residual %.3f uA" [expr {1e6 * [vafit::maxres $xc $yc [list $gc1 $gc2 $gc3] $cp]}]]
# gm against the input CM offset, from both outputs: ln(gm/gm(0)) as a quartic (gm changes by a
# factor of 2..3 over +-0.2 V, nearly exponentially at tt/ss, with a peak near the CM ground at
# fs/70 C where a cubic exponent left 5 % errors)
set gx [lmap a $ap b $an c $bp d $bn { expr {(($a - $c) - ($b - $d)) / 2 / 0.01} }]
set gxm [lindex $gx [expr {[llength $gx] / 2}]]
if {abs([lindex $xc [expr {[llength $xc] / 2}]]) > 1e-9} { fail "input CM sweep has no point at 0" }
foreach v $gx { if {$v <= 0} { fail "gm <= 0 within the input CM sweep" } }
set lg [lmap v $gx { expr {log($v / $gxm)} }]
lassign [vafit::poly $xc $lg {1 2 3 4}] kv1 kv2 kv3 kv4
set emax 0.0
foreach x $xc v $gx { set emax [expr {max($emax, abs($gxm * exp([vafit::polyval [list $kv1 $kv2 $kv3 $kv4] {1 2 3 4} $x]) / $v - 1))}] }
lappend res [format "gm against input CM (exp of a quartic over +-$VCMAX V): max error %.2f %%" [expr {100 * $emax}]]
lassign [vafit::read_cols [file join $rundir ocm.dat] 3] xo bp bn
set yo [lmap a $bp b $bn { expr {($a + $b) / 2 - $i0} }]
lassign [vafit::poly $xo $yo $cp] io1 io2 io3
lappend res [format "output CM (cubic over +-$VOMAX V): max residual %.3f uA" [expr {1e6 * [vafit::maxres $xo $yo [list $io1 $io2 $io3] $cp]}]]

# AC transadmittance up to FFIT
lassign [vafit::read_cols [file join $rundir y21.dat] 3] fa yr yi
set ff {}; set fr {}; set fi {}
foreach f $fa a $yr b $yi { if {$f <= $FFIT} { lappend ff $f; lappend fr $a; lappend fi $b } }
if {[catch {vafit::pz $ff $fr $fi} pz]} { fail $pz }
set emax 0.0; set pmax 0.0
foreach f $fa a $yr b $yi {
    if {$f > $FFIT} continue
    lassign [vafit::pzval $pz $f] mr mi
    set emax [expr {max($emax, hypot($mr - $a, $mi - $b) / $g1)}]
}
lappend res [format "Y21 pole/zero + feed-through fit 1 MHz..%.0f GHz: max error %.2f %% of gm" [expr {$FFIT / 1e9}] [expr {100 * $emax}]]

# dynamic CM current: ratio of CM output current to rail current, AC at vid = VB, up to FQFIT
lassign [vafit::read_cols [file join $rundir cmq.dat] 5] fq cr ci qr qi
set ff {}; set rr {}; set ri {}
foreach f $fq a $cr b $ci c $qr e $qi {
    if {$f > $FQFIT} continue
    set den [expr {$c * $c + $e * $e}]
    if {$den <= 0} { fail "rail current has no AC slope at vid = $VB V" }
    lappend ff $f; lappend rr [expr {($a * $c + $b * $e) / $den}]; lappend ri [expr {($b * $c - $a * $e) / $den}]
}
# static ratio as the model has it (e2, e4 against qe2, qe4 at VB)
set r0 [expr {(2 * $e2 * $VB + 4 * $e4 * $VB ** 3) / (2 * $qe2 * $VB + 4 * $qe4 * $VB ** 3)}]
if {[catch {vafit::hp1 $ff $rr $ri $r0} hq]} { fail $hq }
set emax 0.0
foreach f $ff a $rr b $ri {
    lassign [vafit::hp1val $hq $f] mr mi
    set emax [expr {max($emax, hypot($mr - $a, $mi - $b))}]
}
lappend res [format "CM/rail current ratio 1 MHz..%.0f MHz: static %+.4f (e2/qe2), kq %+.4f, fq %.1f MHz; max error %.4f" \
    [expr {$FQFIT / 1e6}] [dict get $hq r0] [dict get $hq k] [expr {[dict get $hq fq] / 1e6}] $emax]

# port capacitances: differential drive gives C/2 + Cx, common-mode drive gives C
set ci [dict get $m cin_cm];  set cix [expr {[dict get $m cin_dm] - $ci / 2}]
set co [dict get $m cout_cm]; set cox [expr {[dict get $m cout_dm] - $co / 2}]

# the parameter file: name, value, unit, meaning (read by tcl/va_model.tcl into .model cards)
set rows [list \
    vl0   $vl0 V      "local rail at which gm = 250 uA/V (lock rail of this corner)" \
    vcmg  [dict get $m vcmg] V "CM ground at the lock rail (bench reference for the vcm pin)" \
    gm0   $gm0 A/V    "small-signal gm per output at vl0 (rail fit)" \
    gma1  [expr {[lindex $gc 1] / $gm0}] 1/V   "gm(VL) = gm0 (1 + gma1 d + gma2 d^2 + gma3 d^3), d = VL - vl0" \
    gma2  [expr {[lindex $gc 2] / $gm0}] 1/V2  "second-order tuning coefficient" \
    gma3  [expr {[lindex $gc 3] / $gm0}] 1/V3  "third-order tuning coefficient" \
    dvl   $DVL V      "d is clamped to +-dvl (fit window); linear continuation beyond" \
    c3    [expr {$g3 / $g1}] 1/V2  "cubic term relative to gm: > 0 expansion, < 0 compression" \
    c5    [expr {$g5 / $g1}] 1/V4  "fifth-order term relative to gm" \
    c7    [expr {$g7 / $g1}] 1/V6  "seventh-order term relative to gm" \
    vdmax $VIDMAX V   "vid range of the odd/even fit; linear continuation beyond" \
    gfit  $g1 A/V     "linear term of the odd fit (check against gm0)" \
    e2    $e2 A/V2    "even-order output current, same sign on both outputs" \
    e4    $e4 A/V4    "fourth-order even output current" \
    i0    $i0 A       "output current per output at rest (vid = 0, outputs at the CM ground)" \
    gc1   $gc1 A/V    "output current per output per volt of input CM offset" \
    gc2   $gc2 A/V2   "second-order input CM term" \
    gc3   $gc3 A/V3   "third-order input CM term" \
    kv1   $kv1 1/V    "gm x exp(kv1 x + .. + kv4 x^4), x = input CM offset (tangent beyond vcmax)" \
    kv2   $kv2 1/V2   "second-order gm-vs-input-CM coefficient" \
    kv3   $kv3 1/V3   "third-order gm-vs-input-CM coefficient" \
    kv4   $kv4 1/V4   "fourth-order gm-vs-input-CM coefficient" \
    vcmax $VCMAX V       "input CM range of the fit; linear continuation beyond" \
    io1   $io1 A/V    "output current per output per volt of output CM offset (negative: a conductance)" \
    io2   $io2 A/V2   "second-order output CM term" \
    io3   $io3 A/V3   "third-order output CM term" \
    vomax $VOMAX V       "output CM range of the fit; linear continuation beyond" \
    gox   [dict get $m gox] S "conductance between outp and outn (differential output conductance / 2)" \
    fp    [dict get $pz fp] Hz "pole of Y21 (thesis p1)" \
    fz    [dict get $pz fz] Hz "zero of Y21 (thesis z1; negative = right half plane)" \
    gac   [dict get $pz g0] A/V "low-frequency gm of the AC fit (check against gm0)" \
    cf    [dict get $pz cf] F "input-to-output feed-through: i(outp) += cf d(vid)/dt" \
    ci    $ci F       "capacitance of each input to ground" \
    cix   $cix F      "capacitance between the inputs" \
    co    $co F       "capacitance of each output to ground" \
    cox   $cox F      "capacitance between the outputs" \
    iq0   $iq0 A      "unit current from the local rail at vl0" \
    iqa1  [expr {[lindex $ic 1] / $iq0}] 1/V "iq(VL) = iq0 (1 + iqa1 d + iqa2 d^2)" \
    iqa2  [expr {[lindex $ic 2] / $iq0}] 1/V2 "second-order rail current coefficient" \
    idd0  [dict get $m idd0] A "unit current from the outer rail vdd at vl0 (output sources and their bias; lpf3_elliptic only)" \
    qe2   $qe2 A/V2   "rail current against vid: q = qe2 vid^2 + qe4 vid^4 (branch currents I1 + I2)" \
    qe4   $qe4 A/V4   "fourth-order rail current term" \
    kq    [dict get $hq k] 1 "each output's CM current += kq (q - q lowpassed at fq): the sources' lag" \
    fq    [dict get $hq fq] Hz "pole through which the output sources follow the branch currents (vbp)" \
    irep0 [dict get $m irep0] A "CM replica current from the rail at vl0 (lpf3_elliptic rails)" \
    grep  $grep S     "CM replica rail current slope at vl0 (lpf3_elliptic rails)" \
    crailu [dict get $m c_rail_unit] F "capacitance the unit puts on its local rail (at FCAP)" \
    crailr [dict get $m c_rail_rep] F "capacitance the CM replica puts on its local rail (at FCAP)" \
    gpass [dict get $m g_pass] S "output conductance of rail_pass carrying iq0 + irep0 at vl0" \
    cfb   [dict get $m cfb_cm] F "cm_fb sense capacitance, each input to ground (lpf3_elliptic nodes)" \
    cfbx  [expr {[dict get $m cfb_dm] - [dict get $m cfb_cm] / 2}] F "cm_fb sense capacitance between its inputs"]
foreach {n v u w} $rows { if {![spice::finite $v]} { fail "parameter $n = $v is not finite" } }
if {abs($gm0 / $GMT - 1) > 0.01} { fail "gm0 [format %.4g $gm0] is not within 1 % of the lock target" }
file mkdir [file dirname $pfile]
set fo [open $pfile.tmp w]
puts $fo "# gm_cell parameters, corner $corner ($sec, $temp C, $vsup V), written by tcl/va_extract.tcl"
puts $fo "# from benches/behav/extract_gm.spice on the transistor cell; do not edit by hand (make va-extract)"
foreach f [list [dict get $opt -gmcell] [dict get $opt -cmcell] [file join $root cells sky130 rail_pass.spice] \
             [file join $root cells sky130 cm_fb.spice] $env_inc] {
    puts $fo "# sha256 [file tail $f] [vafit::sha256 $f]"
}
foreach l $res { puts $fo "# fit: $l" }
puts $fo "# name\tvalue\tunit\tmeaning"
foreach {n v u w} $rows { puts $fo [format "%s\t%.6g\t%s\t%s" $n $v $u $w] }
close $fo
file rename -force $pfile.tmp $pfile
puts "va_extract $corner: vl0 [format %.4f $vl0] V, gm0 [format %.1f [expr {$gm0 * 1e6}]] uA/V,\
 c3 [format %+.3f [expr {$g3 / $g1}]] 1/V2, kq [format %.3f [dict get $hq k]] fq [format %.3g [dict get $hq fq]] Hz, fp [format %.3g [dict get $pz fp]] Hz, fz [format %.3g [dict get $pz fz]] Hz -> $pfile"
foreach l $res { puts "  fit: $l" }
