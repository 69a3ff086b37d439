#!/usr/bin/env tclsh
# Run one self-contained deck through the shared runner (tcl/lib/spice.tcl) in a build folder and
# read its "name value" results (DECK's rootname.tsv, written in that folder): the deck is filled
# (@PDKLIB@, the kit's combined library) into OUTDIR, run, and every NAME must be a number.
# usage: run_deck.tcl DECK OUTDIR ?NAME ...?
source [file join [file dirname [info script]] lib spice.tcl]
lassign $argv deck outdir
if {$deck eq "" || $outdir eq ""} { spice::die "usage: run_deck.tcl DECK OUTDIR ?NAME ...?" }
if {![file readable $deck]} { spice::die "deck $deck not found" }
set d [file join $outdir [file tail $deck]]
set out [file join $outdir [file rootname [file tail $deck]].tsv]
file delete -force $out
spice::render $deck {} $d
spice::run $d
spice::read_results $out [lrange $argv 2 end]
puts "ok"
