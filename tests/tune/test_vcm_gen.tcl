#!/usr/bin/env tclsh
# The device-level CM ground (vcm_gen) must sit within 10 mV of the bench's ideal finder at each
# corner: the per-output CMRR moves by 10..20 dB for 20 mV of CM-ground error (offset sweep of the
# #3 sizing revisit), so 10 mV is the most this generator may add. Output resistance reported.
# With FAULTDIR: the planted fault's result at tt_27_1v80 must miss the 10 mV limit.
# usage: test_vcm_gen.tcl DIR "CORNERS" ?FAULTDIR?
lassign $argv dir corners faultdir
set fails 0
proc diff_of {f} {
    if {![file exists $f]} { return "" }
    set h [open $f]; set t [read $h]; close $h
    if {[regexp -line {^vcm_diff (\S+)} $t -> d]} { return $d }
    return ""
}
if {$faultdir ne ""} {
    set d [diff_of [file join $faultdir tt_27_1v80 vcm_gen.tsv]]
    if {$d eq ""} {
        puts "FAIL planted_vcm_gen_offset_asym: no result"; incr fails
    } elseif {abs($d) > 10} {
        puts [format "PASS planted_vcm_gen_offset_asym: %+.1f mV from the ideal finder, caught" $d]
    } else {
        puts [format "FAIL planted_vcm_gen_offset_asym: %+.1f mV, within the limit: not caught" $d]; incr fails
    }
}
foreach c $corners {
    set f [file join $dir $c vcm_gen.tsv]
    if {![file exists $f]} { puts "FAIL vcm_gen_$c: $f missing"; incr fails; continue }
    set h [open $f]; set t [read $h]; close $h
    if {![regexp -line {^vcm_diff (\S+)} $t -> d] || ![regexp -line {^rout (\S+)} $t -> ro] \
            || ![regexp -line {^vcm_dev (\S+)} $t -> v]} { puts "FAIL vcm_gen_$c: figures missing in $f"; incr fails; continue }
    set msg [format "vcm %.4f V, %+.2f mV from the ideal finder, rout %.1f kOhm" $v $d [expr {$ro/1e3}]]
    if {abs($d) <= 10} { puts "PASS vcm_gen_$c: $msg" } else { puts "FAIL vcm_gen_$c: $msg (limit 10 mV)"; incr fails }
}
exit [expr {$fails > 0}]
