#!/usr/bin/env tclsh
# Run the R/C spread bench once per (lib section, temperature) and collect one table.
#   tclsh tcl/rc_spread.tcl -deck DECK -out DIR -sections {tt ll ...} -temps {-40 27 85} [-j N]
# Each case runs in DIR/<section>_<temp>/ with the kit's spinit copied to .spiceinit. The table
# DIR/rc_meas.tsv is written only when every case ran: a section the kit does not define, an ngspice
# error, a failed .meas or a missing RESULT line stops the run with a non-zero exit naming the case.

source [file join [file dirname [info script]] lib spice.tcl]
proc die {msg} { puts stderr "rc_spread: ERROR: $msg"; exit 1 }

set opt(-deck) ""; set opt(-out) ""; set opt(-sections) ""; set opt(-temps) ""; set opt(-j) 1
if {[llength $argv] % 2} { die "options come in pairs: $argv" }
foreach {k v} $argv {
    if {![info exists opt($k)]} { die "unknown option '$k'" }
    set opt($k) $v
}
foreach k {-deck -out -sections -temps} {
    if {$opt($k) eq ""} { die "missing $k" }
}
if {![string is integer -strict $opt(-j)] || $opt(-j) < 1} { die "-j wants a positive integer" }
if {![info exists ::env(PDK_ROOT)]} { die "PDK_ROOT is not set" }
set pdk $::env(PDK_ROOT)
set lib [file join $pdk sky130A libs.tech combined sky130.lib.spice]
set spinit [file join $pdk sky130A libs.tech ngspice spinit]
foreach f [list $lib $spinit $opt(-deck)] {
    if {![file readable $f]} { die "cannot read $f" }
}

# The sections the kit really defines: ngspice only warns about an unknown .lib section and then
# fails on the missing models, so name the bad section here, before any simulation.
set known {}
set f [open $lib]
foreach line [split [read $f] \n] {
    if {[regexp -nocase {^\.lib\s+(\S+)} $line -> s]} { lappend known [string tolower $s] }
}
close $f
foreach s $opt(-sections) {
    if {[lsearch -exact $known $s] < 0} {
        die "section '$s' is not defined in $lib (known: [join $known { }])"
    }
}
foreach t $opt(-temps) {
    if {![string is double -strict $t]} { die "temperature '$t' is not a number" }
}

set f [open $opt(-deck)]; set template [read $f]; close $f
foreach key {@PDK_ROOT@ @SECTION@ @TEMP@} {
    if {[string first $key $template] < 0} { die "deck $opt(-deck) has no placeholder $key" }
}

# Write every case deck first, then run them opt(-j) at a time as pipelines.
set cases {}
foreach s $opt(-sections) {
    foreach t $opt(-temps) {
        set name ${s}_$t
        set dir [file join $opt(-out) $name]
        file mkdir $dir
        set deck [string map [list @PDK_ROOT@ $pdk @SECTION@ $s @TEMP@ $t] $template]
        set f [open [file join $dir rc_spread.spice] w]; puts -nonewline $f $deck; close $f
        file delete -force [file join $dir ngspice.log]
        lappend cases $name $dir
    }
}

# The values every run must report (echoed by the deck after its .meas lines).
set wanted {r035_ohm r069_ohm c_ff}

proc finish {name dir chan} {
    global wanted results errors
    # a non-zero exit of ngspice is an error
    set msg [spice::finish $chan]
    if {$msg ne ""} {
        lappend errors "$name: ngspice failed ($msg); see $dir/ngspice.log"
        return
    }
    set f [open [file join $dir ngspice.log]]; set out [read $f]; close $f
    # the project's failure lines of an ngspice log (tcl/lib/spice.tcl)
    set bad [spice::log_failure [file join $dir ngspice.log]]
    if {$bad ne ""} { lappend errors "$name: '[string trim $bad]' in $dir/ngspice.log" }
    foreach line [split $out \n] {
        if {[regexp {^RESULT\s+(\S+)\s+(\S+)\s*$} $line -> k v]} { set results($name,$k) $v }
    }
    foreach k $wanted {
        if {![info exists results($name,$k)] || ![string is double -strict $results($name,$k)]} {
            lappend errors "$name: measurement $k missing or not a number in $dir/ngspice.log"
        }
    }
}

set errors {}
set running {}
foreach {name dir} $cases {
    set chan [spice::launch [file join $dir rc_spread.spice] [file join $dir ngspice.log]]
    lappend running $name $dir $chan
    if {[llength $running] / 3 >= $opt(-j)} {
        # reading to EOF waits for the oldest run while the others keep going
        finish {*}[lrange $running 0 2]
        set running [lrange $running 3 end]
    }
}
foreach {name dir chan} $running { finish $name $dir $chan }

if {[llength $errors]} {
    foreach e $errors { puts stderr "rc_spread: ERROR: $e" }
    exit 1
}

set tsv [file join $opt(-out) rc_meas.tsv]
set f [open $tsv.tmp w]
puts $f "section\ttemp_C\t[join $wanted \t]"
foreach {name dir} $cases {
    regexp {^(.*)_([^_]+)$} $name -> s t
    set row [list $s $t]
    foreach k $wanted { lappend row $results($name,$k) }
    puts $f [join $row \t]
}
close $f
file rename -force $tsv.tmp $tsv
puts "rc_spread: [expr {[llength $cases] / 2}] cases -> $tsv"
