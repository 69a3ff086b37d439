# The drawing's own geometry of gm_unit, for the wiring model (make budget-floorplan): runs one of
# the layout scripts (layout/sky130/gm_half.tcl or gm_unit.tcl) unchanged inside Magic with its
# placement procedures wrapped, and writes what they placed, by net, into UTGMC_OUT/<cell>.geom.tsv:
#   row     region name share kind x0 y0 W L nf gate drain source x1 top below   (one device row)
#   region  region kind net x1 y1 x2 y2                       (its guard ring's outer box; n: well)
#   bus     net ya yb xright xtrunk                           (met2 bus: row/ring tie to its trunk)
#   trunk   net x y0 y1                                       (met3 trunk, width rows::TRW)
#   strap   net partner xl xr y                               (met4 strap of gm_unit, 0.34 um wide)
#   outer   x1 y1 x2 y2                                       (gm_unit's outer p-tap ring)
# All coordinates in 5 nm units of the cell (gm_half as drawn, x < 0; gm_unit: the left half).
# Run through layout/sky130/draw.tcl (one fresh Magic, env as the drawing scripts want):
#   tclsh layout/sky130/draw.tcl tcl/budget/wiring_geom.tcl OUT -cell gm_half  [-sch NETLIST]
#   tclsh layout/sky130/draw.tcl tcl/budget/wiring_geom.tcl OUT -cell gm_unit -in OUT
# The second needs the first's gm_half.mag / gm_half.geom in OUT. Nothing here changes what the
# drawing scripts paint: the wrappers only record the arguments and results of their procedures.
set lay [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] layout sky130]
set cell $::env(UTGMC_CELL)
if {$cell ni {gm_half gm_unit}} { error "wiring_geom.tcl: UTGMC_CELL must be gm_half or gm_unit, got '$cell'" }
set ::geomlog {}
proc geomlog {args} { lappend ::geomlog [join $args \t] }

# the drawing script ends with quit: keep the session to write the record afterwards
rename quit ::geom_quit
proc quit {args} {}
# the drawing script sources its libraries itself: wrap their procedures right after each source
rename source ::geom_source
proc source {args} {
    set r [uplevel 1 [list ::geom_source {*}$args]]
    switch -glob -- [lindex $args end] {
        *rows.tcl  { geom_wrap_rows }
        *paint.tcl { geom_wrap_paint }
    }
    return $r
}
proc geom_wrap_rows {} {
    rename rows::row ::rows::row_drawn
    proc rows::row {k x0 y0 W L nf g d s} {
        set r [rows::row_drawn $k $x0 $y0 $W $L $nf $g $d $s]
        geomlog row $::reg $::name $::share $k $x0 $y0 $W $L $nf $g $d $s \
            [dict get $r x1] [dict get $r top] [dict get $r below]
        return $r
    }
    rename rows::land ::rows::land_drawn
    proc rows::land {} {
        foreach b $rows::buses {
            lassign $b net ya yb xr
            geomlog bus $net $ya $yb $xr [dict get $rows::trunks $net]
        }
        rows::land_drawn
    }
}
proc geom_wrap_paint {} {
    rename paint::ring_cell ::paint::ring_cell_drawn
    proc paint::ring_cell {kind x1 y1 x2 y2 parent} {
        if {$parent eq "gm_half"} {
            geomlog region $::reg $kind $::rnet $x1 $y1 $x2 $y2
        } else {
            geomlog outer $x1 $y1 $x2 $y2
        }
        return [paint::ring_cell_drawn $kind $x1 $y1 $x2 $y2 $parent]
    }
}

source [file join $lay $cell.tcl]

if {$cell eq "gm_half"} {
    dict for {net t} $tr { lassign $t x y0 y1; geomlog trunk $net $x $y0 $y1 }
} else {
    # straps as gm_unit.tcl placed them: from the net's left trunk to its partner's mirrored trunk
    dict for {net t} $trunks {
        lassign $t xl
        set p [partner $net]
        set xr [expr {-[lindex [dict get $trunks $p] 0]}]
        geomlog strap $net $p [expr {$xl - 38}] [expr {$xr + 38}] [dict get $strapy $net]
    }
}
set f [open [file join $::env(UTGMC_OUT) $cell.geom.tsv] w]
puts $f [join $::geomlog \n]
close $f
# hand the session back as it was: draw.tcl's own wrapper quits
rename source {}
rename ::geom_source source
rename quit {}
rename ::geom_quit quit
