#!/usr/bin/env tclsh
# Extract the parameters of the Verilog-A transconductor model (veriloga/gm_cell.va) from the
# transistor gm_unit at one corner: run benches/behav/extract_gm.spice, fit, write a parameter file.
#   gm(VL)        cubic in VL - vl_lock over +-DVL, from the gm-vs-rail sweep (the tuning curve)
#   odd i-v       i_odd = gm (v + c3 v^3 + c5 v^5) over |vid| <= VIDMAX: c3 carries the cubic term
#                 and its sign (c3 > 0: expansion, c3 < 0: compression)
#   even i-v      e2 v^2 + e4 v^4 on both outputs (common-mode at even order)
#   CM            output current vs input CM offset (gc1..3) and vs output CM offset (io1..3),
#                 gm vs input CM offset (kv1..4, exponent of a quartic)
#   output        differential conductance gox between the outputs
#   AC            Y21 = gm (1 + s/wz)/(1 + s/wp) + s cf (thesis's p1, z1 pair) and port capacitances
#   supply        unit current from the local rail (iq0, iqa1, iqa2) and from the outer rail vdd (idd0:
#                 the output current sources; gm_cell has no vdd pin, lpf3_elliptic draws it)
# usage: va_extract.tcl CORNER RUNDIR PARAMFILE ?-gmcell F? ?-cmcell F?
source [file join [file dirname [info script]] lib spice.tcl]
source [file join [file dirname [info script]] va_fit.tcl]
set root [file dirname [file dirname [file normalize [info script]]]]
set ::env(OMP_NUM_THREADS) 1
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
set GMT 250e-6; set VIDMAX 0.30; set VCMAX 0.20; set VOMAX 0.20; set DVL 0.10; set FCAP 10e6; set FMIN 1e6; set FFIT 3e9
file mkdir $rundir
set rundir [file normalize $rundir]
set out [file join $rundir extract.tsv]
foreach f [list $out rail.dat iv.dat ocm.dat icm_a.dat icm_b.dat y21.dat] { file delete -force [file join $rundir $f] }
set deck [file join $rundir extract_gm.spice]
spice::render [file join $root benches behav extract_gm.spice] [dict create SECTION $sec TEMP $temp \
    VSUP $vsup GMCELL [dict get $opt -gmcell] CMCELL [dict get $opt -cmcell] ENV $env_inc OUT $out \
    VMIN 0.60 VMAX 2.00 VSTEP 0.01 GMT $GMT VIDMAX $VIDMAX VCMAX $VCMAX VOMAX $VOMAX FCAP $FCAP FMIN $FMIN FMAX 1e10] $deck
spice::run $deck
set m [spice::read_results $out {vl_lock i0p i0n iu0 idd0 vcmg vcmc gox cin_dm cin_cm cout_dm cout_cm}]
dict for {k v} $m { if {![spice::finite $v]} { spice::die "$deck: '$k' = '$v' is not finite" } }
proc fail {msg} { spice::die "$::corner: $msg" }
set vl0 [dict get $m vl_lock]
set i0 [expr {([dict get $m i0p] + [dict get $m i0n]) / 2}]
set res {}   ;# fit quality lines for the file header

# gm and unit current against the rail, within +-DVL of the lock rail
lassign [vafit::read_cols [file join $rundir rail.dat] 3] vr gr ir
set d {}; set g {}; set iu {}
foreach v $vr gg $gr ii $ir {
    if {abs($v - $vl0) <= $DVL + 1e-9} { lappend d [expr {$v - $vl0}]; lappend g $gg; lappend iu $ii }
}
if {[llength $d] < 8} { fail "only [llength $d] rail points within $DVL V of the lock rail $vl0 V" }
set gp {0 1 2 3}
set gc [vafit::poly $d $g $gp]
set gm0 [lindex $gc 0]
lappend res [format "gm(VL) cubic: max residual %.2f %% of gm0 over %.3f..%.3f V" \
    [expr {100 * [vafit::maxres $d $g $gc $gp] / $gm0}] [expr {$vl0 - $DVL}] [expr {$vl0 + $DVL}]]
set ic [vafit::poly $d $iu {0 1 2}]
set iq0 [lindex $ic 0]

# odd and even parts of the transfer: i(outn)(v) is the mirror image of i(outp)(v) in the cell
lassign [vafit::read_cols [file join $rundir iv.dat] 3] vv ip in
set odd [lmap a $ip b $in { expr {($a - $b) / 2} }]
set evn [lmap a $ip b $in { expr {($a + $b) / 2 - $i0} }]
set op {1 3 5}
lassign [vafit::poly $vv $odd $op] g1 g3 g5
lappend res [format "odd i-v (v, v^3, v^5 over +-%.2f V): max residual %.3f uA (%.3f %% of gm*vmax)" $VIDMAX \
    [expr {1e6 * [vafit::maxres $vv $odd [list $g1 $g3 $g5] $op]}] \
    [expr {100 * [vafit::maxres $vv $odd [list $g1 $g3 $g5] $op] / ($g1 * $VIDMAX)}]]
if {$g1 <= 0} { fail "odd fit gives a non-positive gm ($g1)" }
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
    idd0  [dict get $m idd0] A "unit current from the outer rail vdd at vl0 (output sources and their bias; lpf3_elliptic only)"]
foreach {n v u w} $rows { if {![spice::finite $v]} { fail "parameter $n = $v is not finite" } }
if {abs($gm0 / $GMT - 1) > 0.01} { fail "gm0 [format %.4g $gm0] is not within 1 % of the lock target" }
file mkdir [file dirname $pfile]
set fo [open $pfile.tmp w]
puts $fo "# gm_cell parameters, corner $corner ($sec, $temp C, $vsup V), written by tcl/va_extract.tcl"
puts $fo "# from benches/behav/extract_gm.spice on the transistor cell; do not edit by hand (make va-extract)"
foreach f [list [dict get $opt -gmcell] [dict get $opt -cmcell] $env_inc] {
    puts $fo "# sha256 [file tail $f] [vafit::sha256 $f]"
}
foreach l $res { puts $fo "# fit: $l" }
puts $fo "# name\tvalue\tunit\tmeaning"
foreach {n v u w} $rows { puts $fo [format "%s\t%.6g\t%s\t%s" $n $v $u $w] }
close $fo
file rename -force $pfile.tmp $pfile
puts "va_extract $corner: vl0 [format %.4f $vl0] V, gm0 [format %.1f [expr {$gm0 * 1e6}]] uA/V,\
 c3 [format %+.3f [expr {$g3 / $g1}]] 1/V2, fp [format %.3g [dict get $pz fp]] Hz, fz [format %.3g [dict get $pz fz]] Hz -> $pfile"
foreach l $res { puts "  fit: $l" }
