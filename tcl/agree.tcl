#!/usr/bin/env tclsh
# View agreement: run the same benches on the behavioural view (Verilog-A, OSDI) and on the
# transistor view at the typical and the two extreme corners of spec/conditions.tsv, and compare.
#   cell rows    gm at the lock rail and +-DVR around it (the tuning curve), HD3 of the output
#                current at 0.3 Vpp / 5 MHz, the SIGN of the cubic term twice (large-signal gain
#                change at vid = +-0.15 V: expansion or compression; phase of the third harmonic
#                against the fundamental), output CM: CM error of a termination, CM conductance
#                (benches/behav/agree_gm.spice, agree_cmerr.spice; gm_cell.va or -model)
#   filter rows  passband |H| (1 MHz..fc), fc, HD3 of the filter with the harmonic's phase, the
#                block's vcm output and output CM (report): the same decks (benches/behav/lpf3_ac,
#                lpf3_hd3) on lpf3_elliptic.va and on the transistor block
#                (cells/sky130/lpf3_elliptic.spice), which first powers up at each corner
#                (tcl/va_startup.tcl -> lpf3::startup) to give the decks its .nodeset. The
#                -model copy does not reach these rows: lpf3_elliptic.va has its own units.
# Prints one table (both values, difference, limit, status) and exits non-zero on any miss.
# Limits: agree_passband, agree_fc, agree_hd3 from spec/sky130.tsv; the cell's gm and CM rows have
# no spec row and use the limits set below, with their reasons.
# usage: agree.tcl ?-corners "C ..."? ?-model GM.va? ?-out DIR? ?-full? ?-tsv FILE?
#   -tsv    also write the spec rows (corner, id, |difference|, limit, status) to FILE, once every
#           corner has been compared (a run that stops early leaves no FILE)
#   -model  a different gm_cell model (the planted-fault copy in tests/cases/)
#   -full   finer AC/transient steps (the default is the short form CI runs)
source [file join [file dirname [info script]] va_lpf3.tcl]
set root [file dirname [file dirname [file normalize [info script]]]]
set opt [dict create -corners "" -model [file join $root veriloga gm_cell.va] \
             -out [file join $root build veriloga agree] -full 0 -tsv ""]
set rest $argv
while {[llength $rest]} {
    set rest [lassign $rest k]
    switch -- $k {
        -full { dict set opt -full 1 }
        -corners - -model - -out - -tsv {
            if {![llength $rest]} { spice::die "option $k needs a value" }
            set rest [lassign $rest v]; dict set opt $k $v
        }
        default { spice::die "unknown option '$k' (usage: agree.tcl ?-corners \"C ...\"? ?-model GM.va? ?-out DIR? ?-full? ?-tsv FILE?)" }
    }
}
set short [expr {![dict get $opt -full]}]

# --- limits
proc spec_limit {id} {
    set f [open [file join $::root spec sky130.tsv]]; set lim ""
    foreach line [split [read $f] \n] {
        set c [split $line \t]
        if {[lindex $c 0] eq $id} { set lim [lindex $c 5] }
    }
    close $f
    if {![string is double -strict $lim]} { spice::die "spec/sky130.tsv: no numeric limit for $id" }
    return $lim
}
set LIM_PASSBAND [spec_limit agree_passband]   ;# dB
set LIM_FC       [spec_limit agree_fc]         ;# %
set LIM_HD3      [spec_limit agree_hd3]        ;# dB
# gm: 2 % of 250 uA/V, well inside the +-5 % gm_locked window, so that a model within it does not
# eat the lock accuracy; the rails +-DVR check the tuning curve the loop works on.
set LIM_GM 2.0
set DVR 0.05
# input CM offsets at which gm is compared (gm moves about 5 % per 10 mV of input CM at tt)
set DVC 0.03
# output CM: 5 mV, a sixth of the 30 mV cm_err limit; CM and differential output conductances
# 10 % (the first sets where the filter's nodes settle in common mode, the second the loss of
# every integrator).
set LIM_CMERR 5.0
set LIM_GOCM 10.0

# --- corners: the typical and the two extremes of spec/conditions.tsv, unless given
set corners [dict get $opt -corners]
if {$corners eq ""} {
    set f [open [file join $root spec conditions.tsv]]
    foreach line [split [read $f] \n] {
        set c [split $line \t]
        if {[lindex $c 0] in {corner_typ corner_extreme_1 corner_extreme_2}} { lappend corners [lindex $c 1] }
    }
    close $f
    if {[llength $corners] != 3} { spice::die "spec/conditions.tsv: corner_typ/corner_extreme_1/2 not found" }
}
foreach c $corners { spice::parse_corner $c }

set out [file normalize [dict get $opt -out]]
file mkdir $out
set gmosdi [varun::compile [file normalize [dict get $opt -model]] [file join $out osdi]]
set lpfosdi [varun::compile [file join $root veriloga lpf3_elliptic.va] [file join $out osdi]]
set gmcell [file join $root cells sky130 gm_unit.spice]
set cmcell [file join $root cells sky130 cm_replica.spice]
set envinc [file join $root benches sky130 gm_env.inc]
set tfilter [file join $root cells sky130 lpf3_elliptic.spice]
if {![file readable $tfilter]} { spice::die "transistor filter $tfilter missing" }

# phase 1 (parallel): the transistor block's power-up per corner, the cell decks of both views and
# the behavioural filter decks; phase 2: the transistor filter decks from the power-up nodesets
set jobs {}; set notes {}; set decks {}
foreach c $corners {
    lassign [spice::parse_corner $c] sec temp vsup
    set pfile [file join $root veriloga params $c.tsv]
    set p [vafit::read_params $pfile]
    foreach {name hash} [vafit::read_hashes $pfile] {
        set cur [file join $root [expr {$name eq "gm_env.inc" ? "benches/sky130" : "cells/sky130"}] $name]
        if {[file exists $cur] && [vafit::sha256 $cur] ne $hash} {
            lappend notes "note: $c: $name changed since the extraction (make va-extract to refit)"
        }
    }
    set sdir [file join $out $c transistor lpf3]
    file mkdir $sdir
    lappend jobs [list tcl $sdir "exec tclsh [list [file join $root tcl va_startup.tcl]] $c [list $sdir][expr {$short ? { -short} : {}}]" \
        [file join $sdir va_startup.log]]
    set vl0 [dict get $p vl0]
    foreach view {transistor behavioural} {
        set dir [file join $out $c $view]
        file mkdir $dir
        if {$view eq "transistor"} {
            set dut [file join $root benches behav dut_gm_transistor.inc]
        } else {
            set dut [file join $dir dut_gm.inc]
            varun::render_text [file join $root benches behav dut_gm_behav.inc] \
                [dict create CARD [vamodel::card $pfile gm_va gm_cell]] $dut
        }
        set res [file join $dir agree_gm.tsv]; file delete -force $res
        spice::render [file join $root benches behav agree_gm.spice] [dict create SECTION $sec TEMP $temp \
            VSUP $vsup VRAIL $vl0 VLO [format %.5f [expr {$vl0 - $DVR}]] VHI [format %.5f [expr {$vl0 + $DVR}]] \
            DVR $DVR DVC $DVC GMCELL $gmcell CMCELL $cmcell ENV $envinc DUT $dut OSDI $gmosdi OUT $res VPK 0.15 \
            TSTEP [expr {$short ? "0.5n" : "0.1n"}] NPER [expr {$short ? 2 : 4}]] [file join $dir agree_gm.spice]
        lappend decks [file join $dir agree_gm.spice]
        set res [file join $dir agree_cmerr.tsv]; file delete -force $res
        spice::render [file join $root benches behav agree_cmerr.spice] [dict create SECTION $sec TEMP $temp \
            VSUP $vsup VRAIL $vl0 VCMG [dict get $p vcmg] GMCELL $gmcell CMCELL $cmcell ENV $envinc DUT $dut \
            OSDI $gmosdi OUT $res] [file join $dir agree_cmerr.spice]
        lappend decks [file join $dir agree_cmerr.spice]
    }
    set fd [valpf::render behavioural $c $pfile [file join $out $c behavioural lpf3] $lpfosdi {} $short]
    lappend decks [lindex $fd 0] [lindex $fd 1]
    dict set fdecks $c behavioural $fd
}
# the startups first: they are the longest jobs and phase 2 waits for them
foreach d $decks { lappend jobs [list deck $d [file rootname $d].log] }
varun::jobs $jobs
set decks {}
foreach c $corners {
    set sdir [file join $out $c transistor lpf3]
    set fd [valpf::render transistor $c [file join $root veriloga params $c.tsv] $sdir $lpfosdi {} $short \
        [dict create cells [file join $sdir lpf3_cells.inc] nodeset [file join $sdir lpf3_nodeset.inc]]]
    lappend decks [lindex $fd 0] [lindex $fd 1]
    dict set fdecks $c transistor $fd
}
varun::parallel $decks

# --- comparison
set rows {}; set nfail 0; set specrows {}
if {[dict get $opt -tsv] ne ""} { file delete -force [dict get $opt -tsv] }
# a figure held against a spec row (agree_*): kept numerically for the datasheet
proc specrow {corner id diff limit} {
    lappend ::specrows [list $corner $id [expr {abs($diff)}] $limit [expr {abs($diff) <= $limit ? "pass" : "FAIL"}]]
}
proc row {corner qty b t diff limit status} {
    lappend ::rows [list $corner $qty $b $t $diff $limit $status]
    if {$status eq "FAIL"} { incr ::nfail }
}
# sign of the cubic term from the third harmonic's phase against the fundamental:
# i3 = -g3 A^3/4 sin(3wt), so psi = phi3 - 3 phi1 is near 0 for compression, near 180 for expansion
proc h3_sign {r} {
    set p1 [expr {atan2([dict get $r h1_cos], [dict get $r h1_sin])}]
    set p3 [expr {atan2([dict get $r h3_cos], [dict get $r h3_sin])}]
    set psi [expr {fmod(($p3 - 3 * $p1) * 180 / acos(-1) + 540.0, 360.0) - 180.0}]
    return [list [expr {cos($psi * acos(-1) / 180) < 0 ? "expansion" : "compression"}] $psi]
}
set gmkeys {gm_lo gm_lock gm_hi gm_cmlo gm_cmhi gain_change_pct gocm gox i_unit gm_40m ph_40m hd3 h1_sin h1_cos h3_sin h3_cos}
foreach c $corners {
    set t [dict merge [varun::results [file join $out $c transistor agree_gm.tsv] $gmkeys] \
                      [varun::results [file join $out $c transistor agree_cmerr.tsv] cm_err]]
    set b [dict merge [varun::results [file join $out $c behavioural agree_gm.tsv] $gmkeys] \
                      [varun::results [file join $out $c behavioural agree_cmerr.tsv] cm_err]]
    foreach {k label} {gm_lo "gm at rail -50 mV (uA/V)" gm_lock "gm at lock rail (uA/V)" gm_hi "gm at rail +50 mV (uA/V)"
                       gm_cmlo "gm at input CM -30 mV (uA/V)" gm_cmhi "gm at input CM +30 mV (uA/V)"} {
        set d [expr {100 * ([dict get $b $k] / [dict get $t $k] - 1)}]
        row $c $label [format %.2f [dict get $b $k]] [format %.2f [dict get $t $k]] [format "%+.2f %%" $d] \
            "$LIM_GM %" [expr {abs($d) <= $LIM_GM ? "pass" : "FAIL"}]
    }
    set d [expr {[dict get $b hd3] - [dict get $t hd3]}]
    row $c "HD3 i(outp) 0.3 Vpp 5 MHz (dBc)" [format %.2f [dict get $b hd3]] [format %.2f [dict get $t hd3]] \
        [format "%+.2f dB" $d] "$LIM_HD3 dB" [expr {abs($d) <= $LIM_HD3 ? "pass" : "FAIL"}]
    # the sign of the cubic term, statically: gain change at +-0.15 V against small-signal gm
    set gb [dict get $b gain_change_pct]; set gt [dict get $t gain_change_pct]
    set sb [expr {$gb > 0 ? "expansion" : "compression"}]; set st [expr {$gt > 0 ? "expansion" : "compression"}]
    row $c "cubic sign: gain change at 0.15 V (%)" [format "%+.3f %s" $gb $sb] [format "%+.3f %s" $gt $st] \
        [expr {$sb eq $st ? "same" : "OPPOSITE"}] "same sign" [expr {$sb eq $st ? "pass" : "FAIL"}]
    # and dynamically: phase of the third harmonic
    lassign [h3_sign $b] hb pb; lassign [h3_sign $t] ht pt
    row $c "cubic sign: H3 phase re 3x H1 (deg)" [format "%+.1f %s" $pb $hb] [format "%+.1f %s" $pt $ht] \
        [expr {$hb eq $ht ? "same" : "OPPOSITE"}] "same sign" [expr {$hb eq $ht ? "pass" : "FAIL"}]
    set d [expr {[dict get $b cm_err] - [dict get $t cm_err]}]
    row $c "output CM error, termination (mV)" [format %.2f [dict get $b cm_err]] [format %.2f [dict get $t cm_err]] \
        [format "%+.2f mV" $d] "$LIM_CMERR mV" [expr {abs($d) <= $LIM_CMERR ? "pass" : "FAIL"}]
    set d [expr {100 * ([dict get $b gocm] / [dict get $t gocm] - 1)}]
    row $c "output CM conductance (uS per output)" [format %.2f [dict get $b gocm]] [format %.2f [dict get $t gocm]] \
        [format "%+.1f %%" $d] "$LIM_GOCM %" [expr {abs($d) <= $LIM_GOCM ? "pass" : "FAIL"}]
    set d [expr {100 * ([dict get $b gox] / [dict get $t gox] - 1)}]
    row $c "diff. output conductance gox (uS)" [format %.2f [dict get $b gox]] [format %.2f [dict get $t gox]] \
        [format "%+.1f %%" $d] "$LIM_GOCM %" [expr {abs($d) <= $LIM_GOCM ? "pass" : "FAIL"}]
    foreach {k label u} {i_unit "unit current (uA)" "uA" gm_40m "gm at 40 MHz (uA/V)" "uA/V" ph_40m "gm phase at 40 MHz (deg)" "deg"} {
        row $c $label [format %.3f [dict get $b $k]] [format %.3f [dict get $t $k]] \
            [format "%+.3f %s" [expr {[dict get $b $k] - [dict get $t $k]}] $u] "-" "report"
    }
    # filter rows
    set akeys {fc ripple rej_2fc gain_dc f3db f_notch cm_out i_vdd}
    set hkeys {hd3 cm_exc h1_sin h1_cos h3_sin h3_cos}
    set fb [dict get $fdecks $c behavioural]; set ft [dict get $fdecks $c transistor]
    set ab [varun::results [lindex $fb 2] $akeys]; set at [varun::results [lindex $ft 2] $akeys]
    set hb [varun::results [lindex $fb 3] $hkeys]; set ht [varun::results [lindex $ft 3] $hkeys]
    set sb [varun::results [file join $out $c transistor lpf3 startup.tsv] {vcm i_vdd}]
    # passband: |H| difference on the common grid from 1 MHz to the transistor view's fc
    lassign [vafit::read_cols [lindex $fb 4] 2] fgb hgb
    lassign [vafit::read_cols [lindex $ft 4] 2] fgt hgt
    if {$fgb ne $fgt} { spice::die "$c: the two views' passband grids differ" }
    set fct [expr {[dict get $at fc] * 1e6}]; set dmax 0.0; set fmax 0.0
    foreach f $fgb x $hgb y $hgt {
        if {$f <= $fct && abs($x - $y) > $dmax} { set dmax [expr {abs($x - $y)}]; set fmax $f }
    }
    specrow $c agree_passband $dmax $LIM_PASSBAND
    row $c "filter passband |H| 1 MHz..fc (max diff)" "-" "-" [format "%.3f dB @%.1fM" $dmax [expr {$fmax / 1e6}]] \
        "$LIM_PASSBAND dB" [expr {$dmax <= $LIM_PASSBAND ? "pass" : "FAIL"}]
    set d [expr {100 * ([dict get $ab fc] / [dict get $at fc] - 1)}]
    specrow $c agree_fc $d $LIM_FC
    row $c "filter fc (MHz)" [format %.3f [dict get $ab fc]] [format %.3f [dict get $at fc]] \
        [format "%+.2f %%" $d] "$LIM_FC %" [expr {abs($d) <= $LIM_FC ? "pass" : "FAIL"}]
    set d [expr {[dict get $hb hd3] - [dict get $ht hd3]}]
    specrow $c agree_hd3 $d $LIM_HD3
    row $c "filter HD3 0.3 Vpp 5 MHz (dBc)" [format %.2f [dict get $hb hd3]] [format %.2f [dict get $ht hd3]] \
        [format "%+.2f dB" $d] "$LIM_HD3 dB" [expr {abs($d) <= $LIM_HD3 ? "pass" : "FAIL"}]
    lassign [h3_sign $hb] hsb hpb; lassign [h3_sign $ht] hst hpt
    row $c "filter cubic sign: H3 phase (deg)" [format "%+.1f %s" $hpb $hsb] [format "%+.1f %s" $hpt $hst] \
        [expr {$hsb eq $hst ? "same" : "OPPOSITE"}] "same sign" [expr {$hsb eq $hst ? "pass" : "FAIL"}]
    foreach {k label u} {gain_dc "filter DC gain (dB)" dB ripple "filter ripple 1 MHz..fc (dB)" dB
                         rej_2fc "filter rejection at 80 MHz (dB)" dB f_notch "filter notch (MHz)" MHz} {
        row $c $label [format %.3f [dict get $ab $k]] [format %.3f [dict get $at $k]] \
            [format "%+.3f %s" [expr {[dict get $ab $k] - [dict get $at $k]}] $u] "-" "report"
    }
    set pv [vafit::read_params [file join $root veriloga params $c.tsv]]
    row $c "filter vcm output (V)" [format %.4f [dict get $pv vcmg]] [format %.4f [dict get $sb vcm]] \
        [format "%+.1f mV" [expr {1e3 * ([dict get $pv vcmg] - [dict get $sb vcm])}]] "-" "report"
    row $c "filter output CM - vcm, op (mV)" [format %.2f [dict get $ab cm_out]] [format %.2f [dict get $at cm_out]] \
        [format "%+.2f mV" [expr {[dict get $ab cm_out] - [dict get $at cm_out]}]] "-" "report"
    row $c "filter output CM excursion, tran (mV)" [format %.1f [dict get $hb cm_exc]] [format %.1f [dict get $ht cm_exc]] \
        [format "%+.1f mV" [expr {[dict get $hb cm_exc] - [dict get $ht cm_exc]}]] "-" "report"
    row $c "filter supply current (uA)" [format %.1f [dict get $ab i_vdd]] [format %.1f [dict get $at i_vdd]] \
        [format "%+.1f uA" [expr {[dict get $ab i_vdd] - [dict get $at i_vdd]}]] "-" "report"
}

puts "View agreement: behavioural (gm model [file tail [dict get $opt -model]], lpf3_elliptic.va) against transistor"
puts "corners: $corners[expr {$short ? { (short form)} : {}}]"
set fmt "%-11s %-41s %-22s %-22s %-18s %-10s %s"
puts [format $fmt corner quantity behavioural transistor difference limit status]
foreach r $rows { puts [format $fmt {*}$r] }
foreach n $notes { puts $n }
puts "agreement: $nfail miss(es)"
if {[dict get $opt -tsv] ne ""} {
    set f [open [dict get $opt -tsv] w]
    puts $f "corner\tid\tabs_diff\tlimit\tstatus"
    foreach r $specrows { puts $f [join $r \t] }
    close $f
}
exit [expr {$nfail > 0}]
