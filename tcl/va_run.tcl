# Running the Verilog-A views: compile a model with OpenVAF into build/, and run several rendered
# ngspice decks as parallel processes (each in its own folder beside a copy of the kit spinit),
# failing loudly exactly as tcl/lib/spice.tcl does for a single deck.
source [file join [file dirname [info script]] lib spice.tcl]

namespace eval varun {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# Compile VA into OUTDIR/<name>.osdi (always: OpenVAF takes well under a second, and a stale .osdi
# from an edited model would be worse). The shared functions live in veriloga/, so that folder is
# on the include path also for the planted-fault copies under tests/cases/.
proc varun::compile {va outdir} {
    if {![file readable $va]} { spice::die "Verilog-A file $va not found" }
    file mkdir $outdir
    set osdi [file normalize [file join $outdir [file rootname [file tail $va]].osdi]]
    file delete -force $osdi
    if {[catch {exec openvaf -I [file join $varun::root veriloga] $va -o $osdi 2>@1} msg]} {
        spice::die "openvaf failed on $va:\n$msg"
    }
    if {![file exists $osdi]} { spice::die "openvaf wrote no $osdi for $va" }
    return $osdi
}

# Run decks in parallel, at most NJOB at a time; every log is checked for ngspice's failure lines
# (spice::log_failure, which also catches an OSDI load failure).
proc varun::parallel {decks {njob 0}} {
    varun::jobs [lmap deck $decks { list deck $deck [file rootname $deck].log }] $njob
}

# Run jobs in parallel, at most NJOB at a time (default VA_JOBS, else 4), each with its output to
# LOG: {deck DECK LOG} is an ngspice run through the shared runner (spice::launch) and its log is checked as
# above; {tcl DIR COMMAND LOG} is a tclsh script run in DIR that fails loudly itself (non-zero
# exit) and starts its ngspice through the same runner. Every failure is collected, then the run
# stops naming them all.
proc varun::jobs {jobs {njob 0}} {
    if {$njob <= 0} {
        set njob [expr {[info exists ::env(VA_JOBS)] ? $::env(VA_JOBS) : 4}]
    }
    set queue $jobs; set running {}; set failed {}
    while {[llength $queue] || [llength $running]} {
        while {[llength $running] < $njob && [llength $queue]} {
            set queue [lassign $queue job]
            set kind [lindex $job 0]
            if {$kind eq "deck"} {
                lassign $job kind deck log
                set ch [spice::launch $deck $log]
            } else {
                lassign $job kind dir cmd log
                set ch [open "|sh -c {cd [list $dir] && $cmd > [list $log] 2>&1}" r]
            }
            lappend running [list $ch $log $kind]
        }
        # wait for the oldest: the pipe reaches EOF when its process exits
        set running [lassign $running job]
        lassign $job ch log kind
        set err [spice::finish $ch]
        if {$err ne ""} { lappend failed "job exited with an error: $err (see $log)"; continue }
        if {$kind ne "deck"} continue
        set line [spice::log_failure $log]
        if {$line ne ""} { lappend failed "$log: '$line'" }
    }
    if {[llength $failed]} { spice::die [join $failed \n] }
}

# Write TEXT with @KEY@ placeholders filled from SUBS to OUTFILE (for the DUT include files).
proc varun::render_text {template subs outfile} { spice::render $template $subs $outfile }

# Read the "name value" results of a deck (every expected name a finite number).
proc varun::results {file expected} {
    set r [spice::read_results $file $expected]
    dict for {k v} $r { if {![spice::finite $v]} { spice::die "$file: '$k' = '$v' is not finite" } }
    return $r
}
