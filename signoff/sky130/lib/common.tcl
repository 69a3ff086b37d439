# Shared helpers of the SKY130 sign-off steps (signoff/sky130/*.tcl): option parsing, the kit and
# tool checks, and the one way a step runs Magic or netgen.
# Every step is one fresh tool process: Magic keeps state between commands that silently changes
# later answers (after a drc(full) check, or in the session that ran the device generators, the
# native nfet and res_xhigh_po vanish from extraction without a warning), so no step shares a
# session with another. Bad input is a loud error with exit code 2; a gate that fails exits 1.

namespace eval so {
    variable t0 [clock milliseconds]
}

proc so::die {msg} { puts stderr "ERROR: $msg"; exit 2 }

# Wall seconds since the step started (printed with each verdict: the flow's cost is in them).
proc so::elapsed {} { format %.2f [expr {([clock milliseconds] - $so::t0) / 1000.0}] }

# Parse "-name value" options (and bare flags). spec: dict name -> default; a default of
# REQUIRED makes the option mandatory, FLAG makes it a boolean without a value.
proc so::options {argv spec usage} {
    set opts [dict create]
    dict for {k v} $spec {
        if {$v eq "FLAG"} { dict set opts $k 0 } elseif {$v ne "REQUIRED"} { dict set opts $k $v }
    }
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set a [lindex $argv $i]
        set k [string range $a 1 end]
        if {![string match -* $a] || ![dict exists $spec $k]} { so::die "unknown argument '$a'\nusage: $usage" }
        if {[dict get $spec $k] eq "FLAG"} { dict set opts $k 1; continue }
        if {$i + 1 >= [llength $argv]} { so::die "option $a needs a value\nusage: $usage" }
        dict set opts $k [lindex $argv [incr i]]
    }
    dict for {k v} $spec {
        if {$v eq "REQUIRED" && ![dict exists $opts $k]} { so::die "missing option -$k\nusage: $usage" }
    }
    return $opts
}

# The kit files a step needs; each missing one is named.
proc so::kit {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        so::die "PDK_ROOT is not set (expected the directory holding sky130A)"
    }
    set tech [file join $::env(PDK_ROOT) sky130A libs.tech]
    set kit [dict create \
        magicrc [file join $tech magic sky130A.magicrc] \
        netgen  [file join $tech netgen sky130A_setup.tcl]]
    dict for {k f} $kit {
        if {![file readable $f]} { so::die "sky130A kit file not found: $f (PDK_ROOT=$::env(PDK_ROOT))" }
    }
    return $kit
}

proc so::tool {name} {
    if {[auto_execok $name] eq ""} { so::die "tool '$name' not found on PATH" }
}

# The layout of a cell: MAGDIR/CELL.mag must exist (Magic would otherwise create an empty cell of
# that name and check nothing).
proc so::magfile {magdir cell} {
    # inside Magic, "load a.b" reaches Tcl's own load command, not Magic's
    if {[string match *.* $cell]} { so::die "cell name '$cell' holds a dot: Magic's Tcl cannot load it" }
    if {![file isdirectory $magdir]} { so::die "layout folder not found: $magdir" }
    set f [file join $magdir $cell.mag]
    if {![file readable $f]} { so::die "cell '$cell' not found: $f does not exist" }
    return [file normalize $f]
}

proc so::input {f what} {
    if {![file readable $f]} { so::die "$what not found: $f" }
    if {[file size $f] == 0} { so::die "$what is empty: $f" }
    return [file normalize $f]
}

proc so::outdir {dir} {
    if {$dir eq ""} { so::die "no output folder given (-out)" }
    file mkdir $dir
    return [file normalize $dir]
}

proc so::writefile {f text} {
    set h [open $f w]; puts -nonewline $h $text; close $h
}
proc so::readfile {f} {
    set h [open $f]; set t [read $h]; close $h; return $t
}

# Run one Magic process on a script body, in the folder OUT (the session's cwd), with the kit's
# magicrc. The body runs under catch: a Tcl error inside Magic, or a script that never reaches its
# end, is a loud error here (Magic itself exits 0 in both cases). Subcells that could not be read
# are an error too: Magic leaves them out and carries on. Returns the session's output, which is
# also kept in OUT/NAME.log beside the script OUT/NAME.magic.tcl.
proc so::magic {out name body} {
    set kit [so::kit]
    so::tool magic
    set script [file join $out $name.magic.tcl]
    set log [file join $out $name.log]
    # locking disabled: parallel steps read the same .mag files, and a cell that another Magic
    # holds locked opens read-only and then does not become the edit cell
    so::writefile $script "# written by signoff/sky130 ([file tail [info script]]): one step, one Magic process
locking disable
if {\[catch {
$body
} so_err\]} {
    puts \"SIGNOFF-MAGIC-ERROR: \$so_err\"
} else {
    puts \"SIGNOFF-MAGIC-DONE\"
}
quit -noprompt
"
    set here [pwd]
    cd $out
    set rc [catch {exec magic -dnull -noconsole -rcfile [dict get $kit magicrc] $script < /dev/null > $log 2>@1} err]
    cd $here
    set text [so::readfile $log]
    if {[regexp -line {^SIGNOFF-MAGIC-ERROR: (.*)$} $text -> e]} { so::die "Magic ($name): $e (log $log)" }
    if {[regexp -line {^Cell (\S+) couldn't be read} $text -> c] || [regexp -line {^Failed on cell ([^.[:space:]]+)} $text -> c]} {
        so::die "Magic ($name): subcell '$c' could not be read (log $log)"
    }
    if {![regexp -line {^SIGNOFF-MAGIC-DONE$} $text]} {
        so::die "Magic ($name) did not finish its script (exit: [expr {$rc ? $err : 0}]; log $log)"
    }
    return $text
}

# Magic Tcl that loads CELL from MAGDIR with its subcells searched there first.
proc so::magic_load {magdir cell} {
    return "addpath [list $magdir]
load [list [file join $magdir $cell]] -dereference
if {!\[string equal \[cellname list self\] [list $cell]\]} { error \"cell $cell did not load (got \[cellname list self\])\" }
select top cell
expand"
}

# Magic Tcl that flattens CELL (from MAGDIR) into the file FLAT (a .mag path): the flat copy that
# the parasitic extraction and the ring check read.
proc so::flatten_body {magdir cell flat} {
    return "crashbackups stop
drc off
[so::magic_load $magdir $cell]
flatten ${cell}_flat
load ${cell}_flat
save [list [file rootname $flat]]"
}
