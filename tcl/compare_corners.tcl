#!/usr/bin/env tclsh
# Compare two runs of the unit's corner benches (make corners: DIR/<corner>/<bench>.tsv) row by
# row: the worst value of each checked row with its corner in each run, and the largest change at
# one corner between them. Worst is the side the spec check holds: lowest gm_f3db and cmrr, highest
# hd3, |cm_err|, i_unit and lock rail, largest |untuned gm spread| (% from tt_27_1v80 of its own run).
# Prints a markdown table; a corner or figure missing in either run stops the script.
# usage: compare_corners.tcl BEFORE_DIR AFTER_DIR
source [file join [file dirname [info script]] lib spice.tcl]
lassign $argv before after
if {$before eq "" || $after eq ""} { spice::die "usage: compare_corners.tcl BEFORE_DIR AFTER_DIR" }
set corners [exec tclsh [file join [file dirname [info script]] check_spec.tcl] -list all]
set typ [exec tclsh [file join [file dirname [info script]] check_spec.tcl] -list typ]
# row: figure, unit, which end is worst (min | max), transform (- | abs | spread)
set rows {
    gm_f3db           gm_f3db    GHz  min -
    hd3               hd3        dBc  max -
    cmrr              cmrr       dB   min -
    cm_err            cm_err     mV   max abs
    i_unit            i_unit     uA   max -
    vl_lock           vl_lock    V    max -
    gm_untuned_spread gm_untuned %    max spread
}
proc figs {dir c} {
    set res [dict create]
    foreach f [glob -nocomplain -directory [file join $dir $c] *.tsv] {
        set h [open $f]
        foreach l [split [read $h] \n] { if {[llength $l] == 2} { dict set res {*}$l } }
        close $h
    }
    return $res
}
foreach {tag dir} [list b $before a $after] {
    foreach c $corners { dict set F $tag $c [figs $dir $c] }
}
proc value {tag c fig xf} {
    global F typ
    if {![dict exists $F $tag $c $fig]} { spice::die "$fig missing at $c ([expr {$tag eq {b} ? {before} : {after}}])" }
    set v [dict get $F $tag $c $fig]
    switch -- $xf {
        abs    { set v [expr {abs($v)}] }
        spread { set v [expr {([dict get $F $tag $c $fig] / [dict get $F $tag $typ $fig] - 1) * 100}] }
    }
    return $v
}
puts "| row | unit | worst before (corner) | worst after (corner) | largest change at one corner |"
puts "|---|---|---|---|---|"
foreach {id fig unit end xf} $rows {
    set wb ""; set wa ""; set dmax ""
    foreach c $corners {
        set vb [value b $c $fig $xf]; set va [value a $c $fig $xf]
        # the spread's worst is its largest magnitude
        set kb [expr {$xf eq "spread" ? abs($vb) : $vb}]; set ka [expr {$xf eq "spread" ? abs($va) : $va}]
        if {$wb eq "" || ($end eq "min" ? $kb < [lindex $wb 2] : $kb > [lindex $wb 2])} { set wb [list $vb $c $kb] }
        if {$wa eq "" || ($end eq "min" ? $ka < [lindex $wa 2] : $ka > [lindex $wa 2])} { set wa [list $va $c $ka] }
        set d [expr {$va - $vb}]
        if {$dmax eq "" || abs($d) > abs([lindex $dmax 0])} { set dmax [list $d $c $vb $va] }
    }
    puts [format "| %s | %s | %.4g (%s) | %.4g (%s) | %+.4g at %s (%.4g -> %.4g) |" $id $unit \
              {*}[lrange $wb 0 1] {*}[lrange $wa 0 1] {*}$dmax]
}
