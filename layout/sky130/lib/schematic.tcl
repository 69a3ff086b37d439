# Device sizes of a cell, read from its schematic netlist (cells/sky130/<cell>.spice), so that the
# layout takes its finger counts, finger widths and lengths from the same lines that the
# simulations use: a resized cell is a rerun of the drawing script, never a second copy of sizes.
#   schematic::devices FILE CELL -> dict name -> {model M w W l L fingers N fw FW} (um)
# Finger width FW: W/nf for nf > 1 (ngbehavior=hsa: W is the total width), W when the line gives
# m (one finger a multiple). N = nf * m. A line with nf and m both above 1, a non-kit model or a
# missing w/l is an error: the drawing must not guess.
namespace eval schematic {}

proc schematic::devices {file cell} {
    if {![file readable $file]} { error "schematic $file not readable" }
    set f [open $file]; set text [read $f]; close $f
    # join continuation lines
    regsub -all {\n\+} $text { } text
    set in 0; set devs [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} { continue }
        set w0 [string tolower [lindex $line 0]]
        if {$w0 eq ".subckt"} { set in [expr {[lindex $line 1] eq $cell}]; continue }
        if {$w0 eq ".ends"} { set in 0; continue }
        if {!$in || ![string match x* $w0]} { continue }
        set model ""; set p [dict create nf 1 m 1]
        foreach tok [lrange $line 1 end] {
            if {[regexp {^([A-Za-z]+)=(.*)$} $tok -> k v]} {
                dict set p [string tolower $k] $v
            } elseif {[string match sky130_fd_pr__* $tok]} { set model $tok }
        }
        if {$model eq ""} { error "$file: [lindex $line 0]: no kit model on the line" }
        foreach k {w l} {
            if {![dict exists $p $k]} { error "$file: [lindex $line 0]: no $k=" }
        }
        set nf [dict get $p nf]; set m [dict get $p m]
        if {$nf > 1 && $m > 1} { error "$file: [lindex $line 0]: both nf and m above 1" }
        set w [dict get $p w]
        set fw [expr {$nf > 1 ? double($w) / $nf : double($w)}]
        dict set devs [lindex $line 0] [dict create model $model w $w l [dict get $p l] \
            fingers [expr {$nf * $m}] fw $fw]
    }
    if {[dict size $devs] == 0} { error "$file: no devices in subckt $cell" }
    return $devs
}

# um -> 5 nm grid units; a size off the grid is an error, not a rounding
proc schematic::units {v} {
    set u [expr {$v / 0.005}]
    if {abs($u - round($u)) > 1e-6} { error "size $v um is not on the 5 nm grid" }
    return [expr {int(round($u))}]
}
