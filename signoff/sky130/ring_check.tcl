#!/usr/bin/env tclsh
# Guard-ring check: every transistor gate of CELL must lie inside a CLOSED ring of the tap that
# collects its carriers (latch-up and substrate noise; the DRC deck only asks for a tap within a
# distance, not for a ring):
#   p   1.8 V nfet gates (Magic types nmos nmoslvt scnmos npd npass nsonos)  in a p-tap ring
#       (psubdiff / psubdiffcont)
#   n   1.8 V pfet gates (pmos pmoslvt pmosmvt pmoshvt scpmos scpmoshvt ppu) in an n-tap ring
#       (nsubdiff / nsubdiffcont)
#   mv  native and MV nfet gates (nnmos = nfet_03v3_nvt, mvnmos, mvnnmos, mvnmosesd) in an MV
#       p-tap ring (mvpsubdiff / mvpsubdiffcont)
#   mvn MV pfet gates (mvpmos, mvpmosesd) in an MV n-tap ring (mvnsubdiff / mvnsubdiffcont)
#   tclsh signoff/sky130/ring_check.tcl -cell CELL -magdir DIR -out OUT [-expect N] [-outer 1]
# -outer 1 (a finished analog cell): the cell's own guard ring must be there too, a closed p-tap
#   ring around every gate of every kind; it is then left out of the per-device check, so each
#   device still needs its local ring inside it (the outer ring is the cell's, not the devices').
# Method: a flat copy of CELL (its own Magic process, OUT/ring/CELL_flat.mag); per kind, a grid
# compressed on the edges of that kind's gate and ring rectangles; the outside is flooded through
# every cell that is not ring (8-connected: two ring pieces touching only at a corner are not a
# closed ring, Magic does not connect them either). A gate region (connected gate cells) that the
# flood reaches is unguarded. A ring is a 4-connected component of ring cells; it counts when it
# encloses at least one gate region of its kind (a flood of its bounding box with only that
# component as wall does not reach the gate).
# Writes OUT/CELL.ring.tsv; prints "RING CELL: N rings (p . n . mv . mvn .), unguarded devices: K";
# exit 1 when K > 0 or N < N_expected, 2 on bad input (also when the cell has no transistor gate).
source [file join [file dirname [file normalize [info script]]] lib common.tcl]
set usage "ring_check.tcl -cell CELL -magdir DIR -out OUT \[-expect N\] \[-outer 1\]"
set o [so::options $argv {cell REQUIRED magdir REQUIRED out REQUIRED expect "" outer 0} $usage]
set outer [dict get $o outer]
if {$outer ni {0 1}} { so::die "-outer '$outer' is not 0 or 1" }
set cell [dict get $o cell]
set expect [dict get $o expect]
if {$expect ne "" && ![string is integer -strict $expect]} { so::die "-expect '$expect' is not an integer" }
so::kit
set mag [so::magfile [dict get $o magdir] $cell]
set out [so::outdir [dict get $o out]]
set work [file join $out ring]
file delete -force $work
file mkdir $work
set flat [file join $work ${cell}_flat.mag]
so::magic $work $cell.ring_flatten "
[so::flatten_body [file dirname $mag] $cell $flat]
# um per internal unit and internal units per lambda, to read the file's coordinates
set f \[open [list [file join $work scale]] w\]
puts \$f \"\[cif scale out\] \[tech lambda\]\"
close \$f
"
if {![file exists $flat]} { so::die "flattening $cell wrote no $flat" }

set kinds {
    p   {gates {nmos nmoslvt scnmos npd npass nsonos}         ring {psubdiff psubdiffcont}}
    n   {gates {pmos pmoslvt pmosmvt pmoshvt scpmos scpmoshvt ppu} ring {nsubdiff nsubdiffcont}}
    mv  {gates {nnmos mvnmos mvnnmos mvnmosesd}               ring {mvpsubdiff mvpsubdiffcont}}
    mvn {gates {mvpmos mvpmosesd}                             ring {mvnsubdiff mvnsubdiffcont}}
}

# --- the flat file: rect lines under their << type >> header; file unit = lambda * n / d
lassign [so::readfile [file join $work scale]] um_internal int_n int_d
set lambda_um [expr {$um_internal * $int_d / double($int_n)}]
set unit $lambda_um
set type ""
set rects [dict create]
foreach line [split [so::readfile $flat] \n] {
    if {[regexp {^magscale\s+(\d+)\s+(\d+)} $line -> n d]} { set unit [expr {$lambda_um * $n / double($d)}] }
    if {[regexp {^<< (\S+) >>} $line -> type]} continue
    if {[regexp {^use } $line]} { so::die "flat copy $flat still holds a subcell: $line" }
    if {[regexp {^rect\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)} $line -> x1 y1 x2 y2]} {
        dict lappend rects $type [list $x1 $y1 $x2 $y2]
    }
}
proc rects_of {types} {
    set r {}
    foreach t $types { if {[dict exists $::rects $t]} { lappend r {*}[dict get $::rects $t] } }
    return $r
}
proc um {v} { format %.3f [expr {$v * $::unit}] }

# Flood from the cells of START through cells whose value is not in WALLS, within the index box
# i0..i1, j0..j1 (8-connected). Returns the list of reached flags (1 = reached).
proc flood {grid nx ny walls start i0 i1 j0 j1} {
    set seen [lrepeat [expr {$nx * $ny}] 0]
    set stack {}
    foreach k $start {
        if {[lindex $grid $k] ni $walls && ![lindex $seen $k]} { lset seen $k 1; lappend stack $k }
    }
    while {[llength $stack]} {
        set k [lindex $stack end]; set stack [lrange $stack 0 end-1]
        set i [expr {$k / $ny}]; set j [expr {$k % $ny}]
        foreach {di dj} {1 0 -1 0 0 1 0 -1 1 1 1 -1 -1 1 -1 -1} {
            set a [expr {$i + $di}]; set b [expr {$j + $dj}]
            if {$a < $i0 || $a > $i1 || $b < $j0 || $b > $j1} continue
            set q [expr {$a * $ny + $b}]
            if {[lindex $seen $q] || [lindex $grid $q] in $walls} continue
            lset seen $q 1; lappend stack $q
        }
    }
    return $seen
}
# 4-connected components of the cells whose grid value is V: list of cell lists.
proc components {grid nx ny v} {
    set comp [lrepeat [expr {$nx * $ny}] -1]
    set out {}
    for {set k 0} {$k < $nx * $ny} {incr k} {
        if {[lindex $grid $k] != $v || [lindex $comp $k] >= 0} continue
        set id [llength $out]; set cells {}
        set stack [list $k]; lset comp $k $id
        while {[llength $stack]} {
            set c [lindex $stack end]; set stack [lrange $stack 0 end-1]
            lappend cells $c
            set i [expr {$c / $ny}]; set j [expr {$c % $ny}]
            foreach {di dj} {1 0 -1 0 0 1 0 -1} {
                set a [expr {$i + $di}]; set b [expr {$j + $dj}]
                if {$a < 0 || $a >= $nx || $b < 0 || $b >= $ny} continue
                set q [expr {$a * $ny + $b}]
                if {[lindex $grid $q] != $v || [lindex $comp $q] >= 0} continue
                lset comp $q $id; lappend stack $q
            }
        }
        lappend out $cells
    }
    return $out
}

# Compressed grid over the rectangles of GATES (value 2) and RINGS (value 1, painted last: a tap
# never overlaps a gate in a sane layout), with a frame of one cell outside. Sets, in the caller,
# xs ys (cell edges), nx ny, xi yi (edge -> index) and grid (0 empty); cell (i,j) is i*ny+j.
proc grid_build {gates rings} {
    upvar 1 xs xs ys ys nx nx ny ny xi xi yi yi grid grid
    set xs {}; set ys {}
    foreach r [concat $gates $rings] { lassign $r x1 y1 x2 y2; lappend xs $x1 $x2; lappend ys $y1 $y2 }
    set xs [lsort -integer -unique $xs]; set ys [lsort -integer -unique $ys]
    set xs [list [expr {[lindex $xs 0] - 1}] {*}$xs [expr {[lindex $xs end] + 1}]]
    set ys [list [expr {[lindex $ys 0] - 1}] {*}$ys [expr {[lindex $ys end] + 1}]]
    set nx [expr {[llength $xs] - 1}]; set ny [expr {[llength $ys] - 1}]
    set xi [dict create]; set yi [dict create]
    set i 0; foreach x $xs { dict set xi $x $i; incr i }
    set i 0; foreach y $ys { dict set yi $y $i; incr i }
    set grid [lrepeat [expr {$nx * $ny}] 0]
    foreach {val list} [list 2 $gates 1 $rings] {
        foreach r $list {
            lassign $r x1 y1 x2 y2
            for {set a [dict get $xi $x1]} {$a < [dict get $xi $x2]} {incr a} {
                for {set b [dict get $yi $y1]} {$b < [dict get $yi $y2]} {incr b} { lset grid [expr {$a * $ny + $b}] $val }
            }
        }
    }
}
# the frame cells of the grid (the outside)
proc grid_frame {nx ny} {
    set frame {}
    for {set a 0} {$a < $nx} {incr a} { lappend frame [expr {$a * $ny}] [expr {$a * $ny + $ny - 1}] }
    for {set b 0} {$b < $ny} {incr b} { lappend frame $b [expr {($nx - 1) * $ny + $b}] }
    return $frame
}

set report "kind\titem\tllx_um\tlly_um\turx_um\tury_um\tstatus\n"
# The cell's outer guard ring: a p-tap component that, with only itself as wall, closes around
# every gate of every kind. Its rectangles leave the p-ring list for the per-device check.
set outer_found 0
if {$outer} {
    set allg {}
    foreach {kind def} $kinds { lappend allg {*}[rects_of [dict get $def gates]] }
    set prings [rects_of [dict get $kinds p ring]]
    grid_build $allg $prings
    set frame [grid_frame $nx $ny]
    set gcells {}
    for {set k 0} {$k < $nx * $ny} {incr k} { if {[lindex $grid $k] == 2} { lappend gcells $k } }
    foreach rc [components $grid $nx $ny 1] {
        set mine [lrepeat [expr {$nx * $ny}] 0]
        foreach c $rc { lset mine $c 1 }
        set reach [flood $mine $nx $ny {1} $frame 0 [expr {$nx - 1}] 0 [expr {$ny - 1}]]
        set closes 1
        foreach c $gcells { if {[lindex $reach $c]} { set closes 0; break } }
        if {!$closes} continue
        # this component is the outer ring: drop its rectangles from the p rings
        set keep {}
        foreach r $prings {
            lassign $r x1 y1
            if {[lindex $mine [expr {[dict get $xi $x1] * $ny + [dict get $yi $y1]}]]} continue
            lappend keep $r
        }
        dict set rects psubdiff $keep
        dict set rects psubdiffcont {}
        set outer_found 1
        set c0 [lindex $rc 0]
        append report "p\touter_ring\t-\t-\t-\t-\tcloses around every gate\n"
        break
    }
}
set total_rings 0; set total_gates 0; set unguarded 0
set per [dict create]
foreach {kind def} $kinds {
    set gates [rects_of [dict get $def gates]]
    set rings [rects_of [dict get $def ring]]
    dict set per $kind [dict create gates 0 unguarded 0 rings 0]
    if {[llength $gates] == 0} continue
    grid_build $gates $rings
    set gregions [components $grid $nx $ny 2]
    set frame [grid_frame $nx $ny]
    set seen [flood $grid $nx $ny {1} $frame 0 [expr {$nx - 1}] 0 [expr {$ny - 1}]]
    set ng 0; set nu 0
    foreach g $gregions {
        incr ng
        set hit 0
        set bx [list 1e18 1e18 -1e18 -1e18]
        foreach c $g {
            if {[lindex $seen $c]} { set hit 1 }
            set i [expr {$c / $ny}]; set j [expr {$c % $ny}]
            lset bx 0 [expr {min([lindex $bx 0], [lindex $xs $i])}]
            lset bx 1 [expr {min([lindex $bx 1], [lindex $ys $j])}]
            lset bx 2 [expr {max([lindex $bx 2], [lindex $xs [expr {$i + 1}]])}]
            lset bx 3 [expr {max([lindex $bx 3], [lindex $ys [expr {$j + 1}]])}]
        }
        if {$hit} { incr nu }
        append report "$kind\tgate\t[um [lindex $bx 0]]\t[um [lindex $bx 1]]\t[um [lindex $bx 2]]\t[um [lindex $bx 3]]\t[expr {$hit ? {UNGUARDED} : {guarded}}]\n"
    }
    # rings: each ring component, with only itself as wall, flooded within its bounding box
    set nr 0
    foreach rc [components $grid $nx $ny 1] {
        set i0 $nx; set i1 -1; set j0 $ny; set j1 -1
        foreach c $rc {
            set i [expr {$c / $ny}]; set j [expr {$c % $ny}]
            set i0 [expr {min($i0, $i)}]; set i1 [expr {max($i1, $i)}]
            set j0 [expr {min($j0, $j)}]; set j1 [expr {max($j1, $j)}]
        }
        set i0 [expr {max(0, $i0 - 1)}]; set i1 [expr {min($nx - 1, $i1 + 1)}]
        set j0 [expr {max(0, $j0 - 1)}]; set j1 [expr {min($ny - 1, $j1 + 1)}]
        set mine [lrepeat [expr {$nx * $ny}] 0]
        foreach c $rc { lset mine $c 1 }
        set border {}
        for {set a $i0} {$a <= $i1} {incr a} { lappend border [expr {$a * $ny + $j0}] [expr {$a * $ny + $j1}] }
        for {set b $j0} {$b <= $j1} {incr b} { lappend border [expr {$i0 * $ny + $b}] [expr {$i1 * $ny + $b}] }
        set reach [flood $mine $nx $ny {1} $border $i0 $i1 $j0 $j1]
        set encl 0
        foreach g $gregions {
            set c [lindex $g 0]
            set i [expr {$c / $ny}]; set j [expr {$c % $ny}]
            if {$i > $i0 && $i < $i1 && $j > $j0 && $j < $j1 && ![lindex $reach $c]} { incr encl }
        }
        if {$encl > 0} {
            incr nr
            append report "$kind\tring\t[um [lindex $xs $i0+1]]\t[um [lindex $ys $j0+1]]\t[um [lindex $xs $i1]]\t[um [lindex $ys $j1]]\tcloses around $encl gate regions\n"
        }
    }
    dict set per $kind [dict create gates $ng unguarded $nu rings $nr]
    incr total_gates $ng; incr unguarded $nu; incr total_rings $nr
}
if {$total_gates == 0} { so::die "no transistor gate found in $cell (flat copy $flat)" }

set summary {}
dict for {k v} $per { lappend summary "$k [dict get $v rings]" }
set sumtsv "kind\tgate_regions\tunguarded\trings\n"
dict for {k v} $per { append sumtsv "$k\t[dict get $v gates]\t[dict get $v unguarded]\t[dict get $v rings]\n" }
if {$outer_found} { incr total_rings }
set fail [expr {$unguarded > 0 || ($expect ne "" && $total_rings < $expect) || ($outer && !$outer_found)}]
so::writefile [file join $out $cell.ring.tsv] \
    "verdict\t[expr {$fail ? {FAIL} : {PASS}}]\nrings\t$total_rings\nouter_ring\t[expr {$outer ? $outer_found : {-}}]\nexpected\t[expr {$expect eq {} ? {-} : $expect}]\nunguarded\t$unguarded\n$sumtsv$report"
set exp [expr {$expect eq "" ? "" : ", expected at least $expect rings"}]
if {$outer} { append exp [expr {$outer_found ? ", outer guard ring closed" : ", NO OUTER GUARD RING"}] }
puts "RING $cell: $total_rings rings ([join $summary { }]), unguarded devices: $unguarded (of $total_gates gate regions)$exp \[[so::elapsed] s\]"
exit $fail
