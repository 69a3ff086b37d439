# Helpers of the sign-off gate tests (tests/signoff/test_*.tcl): run a step, hold its exit code
# and output, print PASS/FAIL lines for tests/run.tcl. Each step's own verdict line (with its wall
# time) is echoed as a plain line, so that the group log keeps the measured counts and times.
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
cd $root
set fails 0
set SO [file join $root signoff sky130]
set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : ""}]

# Run a command; returns {rc output}. rc is the exit code (0, 1 gate failed, 2 bad input).
proc run {args} {
    set rc [catch {exec {*}$args 2>@1} out opts]
    if {$rc} {
        set code [lindex [dict get $opts -errorcode] 0]
        if {$code eq "CHILDSTATUS"} { set rc [lindex [dict get $opts -errorcode] 2] } else { set rc 99 }
    }
    foreach l [split $out \n] {
        if {[regexp {^(DRC|EXTRACT|LVS|CLASSES|FLATTEN|PEX|PEXC|RING|ERROR)\M} $l]} { puts "    | $l" }
    }
    return [list $rc $out]
}
proc step {name args} { return [run tclsh [file join $::SO $name.tcl] {*}$args] }
proc result {name ok why} {
    if {$ok} { puts "PASS $name" } else { puts "FAIL $name: [string map {\n { | }} $why]"; incr ::fails }
}
proc readf {f} {
    if {![file exists $f]} { return "" }
    set h [open $f]; set t [read $h]; close $h; return $t
}
# value of "key<TAB>value" in a step's tsv
proc tsv {f key} {
    foreach l [split [readf $f] \n] {
        set p [split $l \t]
        if {[lindex $p 0] eq $key} { return [lindex $p 1] }
    }
    return ""
}
proc writef {f text} { file mkdir [file dirname $f]; set h [open $f w]; puts -nonewline $h $text; close $h }
# the env without PDK_ROOT for one command
proc without_pdk {args} {
    set save $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
    set r [uplevel 1 $args]
    set ::env(PDK_ROOT) $save
    return $r
}
