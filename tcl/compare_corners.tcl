#!/usr/bin/env tclsh
# Compare two runs of the unit's corner benches (make corners: DIR/<corner>/<bench>.tsv) row by
# row, through the spec checker itself (check_spec.tcl -figs: every row's value and margin at
# every corner, the limits and their sense read from spec/sky130.tsv): for each checked row the
# worst corner (least margin) of each run, for each report row the largest magnitude, and the
# largest change of the value at one corner between the runs. Prints a markdown table; a run whose
# check stops, or a figure missing in either run, stops the script.
# usage: compare_corners.tcl BEFORE_DIR AFTER_DIR
source [file join [file dirname [info script]] lib spice.tcl]
lassign $argv before after
if {$before eq "" || $after eq ""} { spice::die "usage: compare_corners.tcl BEFORE_DIR AFTER_DIR" }
set check [file join [file dirname [info script]] check_spec.tcl]

# tag -> id -> corner -> {value margin}; id -> how (check | report | pending)
foreach {tag dir} [list before $before after $after] {
    set tmp [file join [file normalize $dir] .compare_[pid].figs]
    file delete -force $tmp
    # a failing row is a figure to compare, not an error: only a check that wrote no table stops
    catch {exec tclsh $check -dir $dir -corners all -figs $tmp} out
    if {![file exists $tmp]} { spice::die "spec check of $dir stopped:\n$out" }
    set f [open $tmp]
    foreach l [split [string trim [read $f]] \n] {
        lassign [split $l \t] id how lim c v mg
        dict set F $tag $id $c [list $v $mg]
        dict set how_of $id $how
    }
    close $f
    file delete $tmp
}
puts "| row | worst before (corner) | worst after (corner) | largest change at one corner |"
puts "|---|---|---|---|"
dict for {id how} $how_of {
    if {$how eq "pending"} continue
    set w {}
    foreach tag {before after} {
        set best ""
        dict for {c vm} [dict get $F $tag $id] {
            lassign $vm v mg
            if {![string is double -strict $v]} { spice::die "$id missing at $c ($tag)" }
            # checked rows: least margin; report rows: largest magnitude
            set key [expr {$how eq "check" ? -$mg : abs($v)}]
            if {$best eq "" || $key > [lindex $best 2]} { set best [list $v $c $key] }
        }
        lappend w $best
    }
    set dmax ""
    dict for {c vm} [dict get $F after $id] {
        if {![dict exists $F before $id $c]} { spice::die "$id at $c in the after run only" }
        set vb [lindex [dict get $F before $id $c] 0]; set va [lindex $vm 0]
        set d [expr {$va - $vb}]
        if {$dmax eq "" || abs($d) > abs([lindex $dmax 0])} { set dmax [list $d $c $vb $va] }
    }
    puts [format "| %s | %.4g (%s) | %.4g (%s) | %+.4g at %s (%.4g -> %.4g) |" $id \
              {*}[lrange [lindex $w 0] 0 1] {*}[lrange [lindex $w 1] 0 1] {*}$dmax]
}
