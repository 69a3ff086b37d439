# Shared helpers for the tclsh scripts that drive ngspice: fill a deck template, run it in its own
# build folder with the kit's spinit as .spiceinit, and read back "name value" result files.
# Every failure is loud: a missing kit file, a non-zero ngspice exit, an unconverged analysis or a
# .meas that did not resolve all stop the script with a message naming the deck.

namespace eval spice {
    variable sections {tt ss ff sf fs ll hh hl lh}
}

proc spice::die {msg} { puts stderr "ERROR: $msg"; exit 1 }

proc spice::pdklib {} {
    if {![info exists ::env(PDK_ROOT)]} { spice::die "PDK_ROOT is not set" }
    set lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $lib]} { spice::die "sky130A combined lib not found: $lib" }
    return $lib
}

# Reject anything that is not a section of the combined library (a typo must not fall back to tt).
proc spice::check_section {sec} {
    set base [regsub {_mm$} $sec ""]
    if {$base ni $spice::sections && $sec ne "mc"} {
        spice::die "unknown process section '$sec' (expected one of: $spice::sections, their _mm forms, mc)"
    }
}

# Fill @KEY@ placeholders; an unfilled placeholder is an error.
proc spice::render {template subs outfile} {
    set f [open $template]; set text [read $f]; close $f
    dict set subs PDKLIB [spice::pdklib]
    dict for {k v} $subs { set text [string map [list @$k@ $v] $text] }
    if {[regexp {@[A-Z_]+@} $text m]} { spice::die "$template: placeholder $m not filled" }
    file mkdir [file dirname $outfile]
    set f [open $outfile w]; puts -nonewline $f $text; close $f
}

# The one place the project starts ngspice (tests/runners/test_one_runner.tcl holds every other script
# to it). A run is batch mode, in the deck's folder, with one OpenMP thread. ngspice is built with
# OpenMP and sets its own thread count from the variable num_threads (2 when unset), so
# OMP_NUM_THREADS alone does not hold it: two runs on two cores then spin on each other's barriers
# (a core_probe deck: over 90 s each instead of 7.8 s). The deck's .spiceinit is the kit's spinit
# (ngbehavior=hsa etc.) with "set num_threads=1" after it; OMP_NUM_THREADS=1 is set as well.
# Each run is counted: when SPICE_RUNLOG is set (make test), one line "group<TAB>deck" is appended
# to it, the group from TEST_GROUP. Returns a pipe that reaches EOF when ngspice exits;
# spice::finish closes it.
proc spice::launch {deck {log ""}} {
    set dir [file dirname $deck]
    if {$log eq ""} { set log [file rootname $deck].log }
    if {![info exists ::env(PDK_ROOT)]} { spice::die "PDK_ROOT is not set" }
    set spinit [file join $::env(PDK_ROOT) sky130A libs.tech ngspice spinit]
    if {![file readable $spinit]} { spice::die "kit spinit not found: $spinit" }
    set f [open $spinit]; set init [read $f]; close $f
    set init "[string trimright $init]\n* one thread per run (tcl/lib/spice.tcl): runs are parallel processes\nset num_threads=1\n"
    # several runs may share a folder and start together: the file is replaced by a rename, never
    # rewritten in place, so that an ngspice reading it never sees it half written (without
    # ngbehavior=hsa the kit's models fail their parameter checks)
    set target [file join $dir .spiceinit]
    set old ""
    if {[file exists $target]} { set f [open $target]; set old [read $f]; close $f }
    if {$old ne $init} {
        set tmp $target.[pid].tmp
        set f [open $tmp w]; puts -nonewline $f $init; close $f
        file rename -force $tmp $target
    }
    set ::env(OMP_NUM_THREADS) 1
    if {[info exists ::env(SPICE_RUNLOG)] && $::env(SPICE_RUNLOG) ne ""} {
        set g [expr {[info exists ::env(TEST_GROUP)] ? $::env(TEST_GROUP) : "-"}]
        set f [open $::env(SPICE_RUNLOG) a]; puts $f "$g\t[file normalize $deck]"; close $f
    }
    return [open "|sh -c {cd [list $dir] && exec ngspice -b [list [file tail $deck]] > [list [file normalize $log]] 2>&1}" r]
}

# Wait for a launched run; returns "" or why it failed (non-zero exit, killed).
proc spice::finish {ch} {
    read $ch
    if {[catch {close $ch} err]} { return $err }
    return ""
}

# Run one deck and wait for it; stops on a non-zero exit or a failure line of its log.
proc spice::run {deck} {
    set log [file rootname $deck].log
    set err [spice::finish [spice::launch $deck $log]]
    if {$err ne ""} { spice::die "ngspice failed on $deck (see $log): $err" }
    spice::check_log $log $deck
    return $log
}

# The first failure line of a finished ngspice log, or "" (ngspice exits 0 after a failed .meas,
# an unconverged analysis or a model it could not load). A failed first homotopy that the next one
# completes is a note, not a failure: ngspice still prints an error line (caught here) when the
# operating point is not found at all.
proc spice::log_failure {log} {
    set f [open $log]; set text [read $f]; close $f
    if {[regexp {stepping completed} $text]} { regsub -all -line {^Warning: Dynamic gmin stepping failed$} $text "" text }
    foreach pat {{^Error} {[Tt]imestep too small} {no convergence} {[Ss]ingular matrix} {[Ee]rror on line} {failed}
                 {[Cc]ould not load} {[Uu]nable to find definition}} {
        if {[regexp -line "^.*$pat.*$" $text line]} { return $line }
    }
    return ""
}

# Stop on a failure line of LOG, naming the deck (DECK, default the log's own deck).
proc spice::check_log {log {deck ""}} {
    if {$deck eq ""} { set deck [file rootname $log].spice }
    set line [spice::log_failure $log]
    if {$line ne ""} { spice::die "$deck: '$line' (see $log)" }
}

# Read "name value" lines written by the deck's .control block; every expected name must hold a number.
proc spice::read_results {file expected} {
    if {![file exists $file]} { spice::die "result file $file missing (deck did not reach its echo lines)" }
    set f [open $file]; set res [dict create]
    foreach line [split [read $f] \n] {
        if {[llength $line] == 2} { dict set res [lindex $line 0] [lindex $line 1] }
    }
    close $f
    foreach n $expected {
        if {![dict exists $res $n] || ![string is double -strict [dict get $res $n]]} {
            spice::die "$file: measurement '$n' missing or not a number (a .meas failed)"
        }
    }
    return $res
}

# Corner names of the gm benches: SECTION_TEMP_SUPPLY, e.g. tt_27_1v80, ss_0_1v71, ff_-40_1v89.
# Returns {section temp supply}; anything else stops with the name and the expected form.
proc spice::parse_corner {name} {
    set mos {tt ss ff sf fs}
    if {![regexp {^([a-z]+)_(-?[0-9]+)_([0-9])v([0-9]{2})$} $name -> sec temp vi vf] || $sec ni $mos} {
        spice::die "bad corner name '$name' (expected SECTION_TEMP_SUPPLY with SECTION in {$mos},\
            TEMP in C, SUPPLY like 1v80, e.g. tt_27_1v80)"
    }
    return [list $sec $temp [format %.2f $vi.$vf]]
}

# A value written by a deck must be a finite number (ngspice prints nan/inf for a failed expression).
proc spice::finite {v} {
    expr {[string is double -strict $v] && ![regexp -nocase {nan|inf} $v]}
}

# Render BENCHDIR/NAME.spice with SUBS (plus OUT) into OUTDIR/TAG.spice, run it, read and validate
# TAG.tsv (every expected figure present and finite), print one timing line; returns the dict.
proc spice::bench {benchdir outdir name tag subs expected} {
    set out [file join $outdir $tag.tsv]
    file delete -force $out
    set deck [file join $outdir $tag.spice]
    spice::render [file join $benchdir $name.spice] [dict merge $subs [dict create OUT $out]] $deck
    set t0 [clock milliseconds]
    spice::run $deck
    set res [spice::read_results $out $expected]
    dict for {k v} $res {
        if {![spice::finite $v]} { file delete -force $out; spice::die "$deck: figure '$k' = '$v' is not a finite number" }
    }
    puts [format "  %-16s %5.1f s  %s" $tag [expr {([clock milliseconds] - $t0)/1000.0}] \
              [join [lmap {k v} $res {format "%s=%.4g" $k $v}] " "]]
    return $res
}
