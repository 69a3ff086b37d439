#!/usr/bin/env tclsh
# Hold the extracted gm_unit's bench figures against the spec table exactly as the schematic's are
# held (tcl/check_spec.tcl runs on both result folders: same rows, same limits, read from the spec),
# and print them side by side, per row and corner, with the margin each view has and the margin the
# layout lost (extracted margin - schematic margin; negative = the layout costs margin).
# Per checked row: one line a corner (status ok / FAIL / MISSING of the extracted figure), then a
# "worst" line: each view's worst figure and corner, worst margins, margin lost, the row's status.
# Pending rows stay pending (one line); report rows show both figures a corner, no margin.
# Exit 1 on a failing extracted row, a figure missing in either view (no margin lost can be given
# without both) or an error of either check (unreadable results, bad corner, malformed table).
# usage: check_pex.tcl -sch DIR -pex DIR ?-corners all|ci|LIST? ?-md FILE? ?-status FILE?
#                      ?-netlist FILE? ?-spec FILE? ?-conditions FILE?
# -status: "id status extracted-worst corner schematic-worst margin-lost" a checked row.
set root [file dirname [file dirname [file normalize [info script]]]]
proc die {msg} { puts stderr "ERROR: $msg"; exit 1 }
set opt [dict create -sch "" -pex "" -corners all -md "" -status "" -netlist "" -spec "" -conditions ""]
set args $argv
while {[llength $args]} {
    set args [lassign $args k]
    if {![dict exists $opt $k]} { die "unknown option '$k'" }
    if {![llength $args]} { die "option $k needs a value" }
    set args [lassign $args v]; dict set opt $k $v
}
if {[dict get $opt -sch] eq "" || [dict get $opt -pex] eq ""} { die "usage: check_pex.tcl -sch DIR -pex DIR ?-corners all|ci|LIST? ?-md FILE? ?-status FILE?" }
set pass {}
foreach k {-spec -conditions} { if {[dict get $opt $k] ne ""} { lappend pass $k [dict get $opt $k] } }

# both views through the one checker; its -figs table gives every row and corner
set errors {}; set figs {}; set rowinfo {}; set stat {}; set order {}; set corners_seen {}
foreach view {sch pex} {
    set dir [dict get $opt -$view]
    set tmp [file join $dir .check_pex_[pid]_$view]
    file delete -force $tmp.st $tmp.figs
    set rc [catch {exec tclsh [file join $root tcl check_spec.tcl] -dir $dir -corners [dict get $opt -corners] \
                       -status $tmp.st -figs $tmp.figs {*}$pass} out]
    if {![file exists $tmp.figs]} { die "[expr {$view eq {sch} ? {schematic} : {extracted}}] check of $dir stopped:\n$out" }
    foreach l [split $out \n] { if {[regexp {^ERROR: (.*)} $l -> e]} { lappend errors "$view: $e" } }
    set f [open $tmp.figs]
    foreach l [split [string trim [read $f]] \n] {
        lassign [split $l \t] id how lim c v mg
        dict set figs $view $id $c [list $v $mg]
        dict set rowinfo $id [list $how $lim]
        if {$view eq "sch" && [lsearch -exact $corners_seen $c] < 0} { lappend corners_seen $c }
    }
    close $f
    set f [open $tmp.st]
    foreach l [split [string trim [read $f]] \n] {
        lassign [split $l \t] id st w wc
        dict set stat $view $id [list $st $w $wc]
        if {$view eq "sch"} { lappend order $id }
    }
    close $f
    file delete $tmp.st $tmp.figs
}
proc fmt {v} {
    if {![string is double -strict $v]} { return $v }
    set a [expr {abs($v)}]
    if {$a >= 100} { return [format %.1f $v] } elseif {$a >= 1} { return [format %.3f $v] } \
    elseif {$a >= 0.01 || $a == 0} { return [format %.4f $v] } else { return [format %.3e $v] }
}
proc fig {view id c} {
    if {![dict exists $::figs $view $id $c]} { return {MISSING -} }
    return [dict get $::figs $view $id $c]
}

set lines [list {row corner limit schematic extracted {sch margin} {pex margin} {margin lost} status}]
set nfail 0; set npass 0; set status_lines {}
foreach id $order {
    lassign [dict get $stat pex $id] pst pw pwc
    lassign [dict get $stat sch $id] sst sw swc
    if {![dict exists $rowinfo $id]} { lappend lines [list $id - - - - - - - $pst]; continue }
    lassign [dict get $rowinfo $id] how lim
    if {$how eq "pending"} { lappend lines [list $id - $lim - - - - - pending]; continue }
    set miss 0
    foreach c $corners_seen {
        lassign [fig sch $id $c] sv smg
        lassign [fig pex $id $c] pv pmg
        if {$how eq "report"} { lappend lines [list $id $c $lim [fmt $sv] [fmt $pv] - - - report]; continue }
        if {$sv eq "MISSING" || $pv eq "MISSING"} {
            incr miss; set st MISSING; set lost -
            lappend errors "row $id: figure missing at $c in the [expr {$sv eq {MISSING} ? {schematic} : {extracted}}] view"
        } else { set st [expr {$pmg < 0 ? "FAIL" : "ok"}]; set lost [fmt [expr {$pmg - $smg}]] }
        lappend lines [list $id $c $lim [fmt $sv] [fmt $pv] [fmt $smg] [fmt $pmg] $lost $st]
    }
    if {$how ne "check"} { continue }
    if {$miss || $pw eq "-" || $sw eq "-"} { set pst FAIL; set lost - } else { set lost [expr {$pw - $sw}] }
    set wst [expr {$pst eq "FAIL" ? "FAIL" : "PASS"}]
    if {$sst ne "PASS"} { append wst " (schematic $sst)" }
    if {$pst eq "FAIL"} { incr nfail } else { incr npass }
    lappend lines [list $id worst $lim "[fmt [lindex [fig sch $id $swc] 0]] ($swc)" "[fmt [lindex [fig pex $id $pwc] 0]] ($pwc)" \
                       [fmt $sw] [fmt $pw] [fmt $lost] $wst]
    lappend status_lines "$id\t$pst\t$pw\t$pwc\t$sw\t$lost"
}

# plain text, columns padded to their widest entry
set widths [lrepeat 9 0]
foreach l $lines { set i 0; foreach x $l { if {[string length $x] > [lindex $widths $i]} { lset widths $i [string length $x] }; incr i } }
set head "schematic: [file normalize [dict get $opt -sch]]\nextracted: [file normalize [dict get $opt -pex]]"
if {[dict get $opt -netlist] ne ""} {
    set f [open [dict get $opt -netlist]]; gets $f first; close $f
    append head "\nextracted netlist: [file normalize [dict get $opt -netlist]]\n  $first"
}
puts $head
foreach l $lines {
    set out {}; set i 0
    foreach x $l { lappend out [format %-*s [lindex $widths $i] $x]; incr i }
    puts [string trimright [join $out " "]]
}
puts "margins in the row's unit, positive = inside the limit; margin lost = extracted - schematic"
puts "extracted view, checked rows: $npass pass, $nfail fail; pending rows are neither"
if {[dict get $opt -md] ne ""} {
    set f [open [dict get $opt -md] w]
    puts $f "# gm_unit: extracted against schematic, spec check side by side\n"
    puts $f "Generated by tcl/check_pex.tcl (limits from [expr {[dict get $opt -spec] eq {} ? {spec/sky130.tsv} : [dict get $opt -spec]}] through tcl/check_spec.tcl).\n"
    foreach l [split $head \n] { puts $f "    $l" }
    puts $f "\nMargins in the row's unit (positive = inside the limit); margin lost = extracted margin - schematic margin.\n"
    puts $f "| [join [lindex $lines 0] { | }] |\n|[string repeat ---| 9]"
    foreach l [lrange $lines 1 end] { puts $f "| [join $l { | }] |" }
    puts $f "\nExtracted view, checked rows: $npass pass, $nfail fail."
    foreach e $errors { puts $f "\nERROR: $e" }
    close $f
}
if {[dict get $opt -status] ne ""} { set f [open [dict get $opt -status] w]; puts $f [join $status_lines \n]; close $f }
foreach e $errors { puts stderr "ERROR: $e" }
exit [expr {$nfail || [llength $errors] ? 1 : 0}]
