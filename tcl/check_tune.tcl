#!/usr/bin/env tclsh
# Hold the tuning-loop figures of some corners (build/.../<corner>/tune_*.tsv) against the spec
# table and the conditions, and print one row per figure with the worst corner.
#   gm_locked     served cell's locked gm, spec row gm_locked (range)
#   gm_R_track    gm*Rt at the R/C sections relative to tt_27_1v80, spec row gm_R_track (%)
#   vl_lock       replica rail below vdd - dropout (conditions vdd_local_max; the supply's own)
#   startup       fast and slow power-up end on the locked rail (|error| <= 5 mV): no stuck state
#   pm            phase margin >= 45 deg (designer's criterion for a loop nobody trims)
#   reported      t_lock, f_ugf, lg_dc, psrr_cell, i_bias; untuned gm spread beside gm_locked
#                 when -gmdir holds the gm_untuned results of the same corners
# Exits 1 on a failing row or a missing figure (a figure not measured is a failure).
# usage: check_tune.tcl -dir DIR -corners "C1 C2 ..." ?-gmdir DIR? ?-status FILE?
source [file join [file dirname [info script]] lib spice.tcl]
set root [file dirname [file dirname [file normalize [info script]]]]
set opt [dict create -dir "" -corners "" -gmdir "" -status ""]
foreach {k v} $argv {
    if {![dict exists $opt $k]} { spice::die "unknown option '$k'" }
    dict set opt $k $v
}
set dir [dict get $opt -dir]; set corners [dict get $opt -corners]
if {$dir eq "" || $corners eq ""} { spice::die "usage: check_tune.tcl -dir DIR -corners \"...\" ?-gmdir DIR? ?-status FILE?" }

# column COL of the row whose first field is KEY in spec/FILE
proc lookup {file key col} {
    global root
    set f [open [file join $root spec $file]]
    foreach l [split [read $f] \n] {
        set c [split $l \t]
        if {[lindex $c 0] eq $key} { close $f; return [lindex $c $col] }
    }
    close $f; spice::die "spec/$file has no row '$key'"
}
proc spec_limit {id} { lookup sky130.tsv $id 5 }
proc cond {key} { lookup conditions.tsv $key 1 }
if {![regexp {^(-?[0-9.]+)\.\.(-?[0-9.]+)$} [spec_limit gm_locked] -> glo ghi]} { spice::die "gm_locked limit is not LO..HI" }
if {![regexp {^(-?[0-9.]+)\.\.(-?[0-9.]+)$} [spec_limit gm_R_track] -> tlo thi]} { spice::die "gm_R_track limit is not LO..HI" }
if {![regexp {^([0-9.]+) V} [cond vdd_local_max] -> vlmax]} { spice::die "vdd_local_max is not 'N V'" }
set dropout [expr {1.71 - $vlmax}]

set errors {}
proc fig {c bench name} {
    global dir errors
    set f [file join $dir $c $bench.tsv]
    if {![file exists $f]} { lappend errors "missing $f"; return "" }
    set h [open $f]; set t [read $h]; close $h
    if {![regexp -line "^$name (\\S+)\$" $t -> v] || ![spice::finite $v]} { lappend errors "$f: no figure '$name'"; return "" }
    return $v
}
# rows: id description limit-text value-per-corner pass?
set rows {}
proc row {id desc limit vals fails} {
    global rows
    lappend rows [list $id $desc $limit $vals $fails]
}
set rc {}; set mos {}
foreach c $corners { if {[regexp {^(ll|hh|hl|lh)_} $c]} { lappend rc $c } else { lappend mos $c } }

set v {}; set bad {}
# MOS corners at nominal R and C only: at the R/C sections gm follows 1/R by design (next row)
foreach c $mos {
    set g [fig $c tune_lock gm_locked]; lappend v $c $g
    if {$g eq "" || $g < $glo || $g > $ghi} { lappend bad $c }
}
row gm_locked "locked gm of a served cell (uA/V)" "$glo..$ghi" $v $bad

if {[llength $rc]} {
    set ref [fig tt_27_1v80 tune_lock gm_rt]
    set v {}; set bad {}
    foreach c $rc {
        set x [fig $c tune_lock gm_rt]
        if {$x eq "" || $ref eq ""} { lappend bad $c; continue }
        set d [expr {100.0*($x/$ref - 1)}]; lappend v $c [format %.2f $d]
        if {$d < $tlo || $d > $thi} { lappend bad $c }
    }
    row gm_R_track "gm*Rt at the R/C sections vs tt_27_1v80 (%)" "$tlo..$thi" $v $bad
}

set v {}; set bad {}
foreach c $mos {
    lassign [spice::parse_corner $c] s t vs
    set x [fig $c tune_lock vl_lock]; lappend v $c $x
    if {$x eq "" || $x > $vs - $dropout} { lappend bad $c }
}
row vl_lock "replica rail at lock (V)" "<= VDD-[format %.2f $dropout]" $v $bad

foreach tag {tune_startup_fast tune_startup_slow} {
    set v {}; set bad {}
    foreach c $mos {
        set e [fig $c $tag vl_err_end]; set tl [fig $c $tag t_lock]
        lappend v $c "$e/$tl"
        if {$e eq "" || $tl eq "" || abs($e) > 5} { lappend bad $c }
    }
    row $tag "power-up: end error (mV) / time to lock (us)" "|err|<=5 mV" $v $bad
}
set v {}; set bad {}
foreach c $mos {
    set p [fig $c tune_loopgain pm]; set u [fig $c tune_loopgain f_ugf]
    lappend v $c "$p/$u"
    if {$p eq "" || $p < 45 || $p > 180} { lappend bad $c }
}
row pm "phase margin (deg) / unity-gain frequency (kHz)" ">=45 deg" $v $bad
foreach {id bench name desc} {psrr_cell tune_psrr psrr_cell "locked cell PSRR at 1 MHz, vid 0.15 V (dB), report" \
                               i_bias tune_lock i_bias "bias block current (uA), report"} {
    set v {}
    foreach c $mos { lappend v $c [fig $c $bench $name] }
    row $id $desc report $v {}
}
if {[dict get $opt -gmdir] ne ""} {
    set v {}
    foreach c $mos {
        set f [file join [dict get $opt -gmdir] $c gm_untuned.tsv]
        if {[file exists $f]} { set h [open $f]; regexp -line {^gm_untuned (\S+)} [read $h] -> u; close $h; lappend v $c $u } else { lappend v $c - }
    }
    row gm_untuned "untuned gm at the tt lock rail (uA/V), beside gm_locked, report" report $v {}
}

set nfail 0
set st [expr {[dict get $opt -status] ne "" ? [open [dict get $opt -status] w] : ""}]
foreach r $rows {
    lassign $r id desc limit vals fails
    set status [expr {$limit eq "report" ? "report" : ([llength $fails] ? "FAIL" : "PASS")}]
    if {$status eq "FAIL"} { incr nfail }
    puts [format "%-18s %-6s %-12s %s" $id $status $limit $desc]
    foreach {c x} $vals { puts [format "    %-12s %s%s" $c $x [expr {$c in $fails ? "  <- FAIL" : ""}]] }
    if {$st ne ""} { puts $st "$id\t$status\t[join $fails ,]" }
}
if {$st ne ""} { close $st }
foreach e $errors { puts "ERROR: $e" }
exit [expr {($nfail > 0 || [llength $errors]) ? 1 : 0}]
