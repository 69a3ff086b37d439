#!/usr/bin/env tclsh
# The committed leaf cells (layout/sky130/*.mag and gm_half.geom) must be exactly what their drawing
# script draws today from the schematic: a drift between the .mag and the script or the netlist
# fails here, never silently. Magic's timestamp lines are the only lines ignored.
#   leaf_check.tcl COMMITTED_DIR DRAWN_DIR       (exit 1 on any difference, naming the file)
#   leaf_check.tcl -update COMMITTED_DIR DRAWN_DIR (replace the committed leaves by the drawn ones)
set update 0
if {[lindex $argv 0] eq "-update"} { set update 1; set argv [lrange $argv 1 end] }
if {[llength $argv] != 2} { puts stderr "usage: leaf_check.tcl ?-update? COMMITTED_DIR DRAWN_DIR"; exit 1 }
lassign $argv cdir ddir
proc body {file} {
    set f [open $file]; set t [read $f]; close $f
    return [join [lsearch -all -inline -not -regexp [split $t \n] {^timestamp }] \n]
}
proc leaves {dir} {
    return [lsort [lmap f [concat [glob -nocomplain -dir $dir *.mag] [glob -nocomplain -dir $dir *.geom]] {file tail $f}]]
}
set drawn [leaves $ddir]
if {![llength $drawn]} { puts stderr "ERROR: no drawn leaf cells in $ddir"; exit 1 }
if {$update} {
    foreach f [leaves $cdir] { file delete [file join $cdir $f] }
    foreach f $drawn { file copy -force [file join $ddir $f] [file join $cdir $f] }
    puts "leaf cells updated in $cdir: $drawn"
    exit 0
}
set bad {}
set committed [leaves $cdir]
foreach f $drawn { if {$f ni $committed} { lappend bad "$f drawn but not committed" } }
foreach f $committed { if {$f ni $drawn} { lappend bad "$f committed but no longer drawn" } }
foreach f $drawn {
    if {$f in $committed && [body [file join $cdir $f]] ne [body [file join $ddir $f]]} {
        lappend bad "$f differs from what its script draws"
    }
}
if {[llength $bad]} {
    foreach b $bad { puts stderr "ERROR: leaf $b" }
    puts stderr "ERROR: the committed leaf cells are stale: 'make layout-update' redraws them into $cdir"
    exit 1
}
puts "leaf cells: [llength $drawn] files in $cdir equal their drawing"
