# Turn a parameter file veriloga/params/<corner>.tsv into ngspice .model cards for the Verilog-A
# models (loaded through OSDI): gm_cell (one transconductor) and lpf3_elliptic (the filter).
# Sourced by tcl/agree.tcl, tcl/va_lpf3.tcl and the tests.
source [file join [file dirname [info script]] va_fit.tcl]

namespace eval vamodel {
    # parameters of gm_cell.va, in the order of the file (vcmg, gfit, gac are checks, not model)
    variable gm_params {vl0 gm0 gma1 gma2 gma3 dvl c3 c5 c7 vdmax e2 e4 i0 gc1 gc2 gc3 kv1 kv2 kv3 kv4 vcmax
                        io1 io2 io3 vomax gox fp fz cf ci cix co cox iq0 iqa1 iqa2 qe2 qe4 kq fq}
    # lpf3_elliptic.va takes the unit's parameters, its vdd current, the CM ground of the corner as
    # the level of its vcm output (vcm0 = vcmg) and the local-rail terms, plus the capacitors
    variable lpf_params {vl0 gm0 gma1 gma2 gma3 dvl c3 c5 c7 vdmax e2 e4 i0 gc1 gc2 gc3 kv1 kv2 kv3 kv4 vcmax
                         io1 io2 io3 vomax gox fp fz cf ci cix co cox iq0 iqa1 iqa2 idd0 qe2 qe4 kq fq
                         vcm0=vcmg irep0 grep crailu crailr gpass cfb cfbx}
}

proc vamodel::card {pfile name module {extra {}}} {
    set p [vafit::read_params $pfile]
    switch -- $module {
        gm_cell       { set names $vamodel::gm_params }
        lpf3_elliptic { set names $vamodel::lpf_params }
        default       { error "no parameter list for module '$module'" }
    }
    set kv {}
    foreach n $names {
        # "model=file": a model parameter taken from a differently named entry of the file
        lassign [split $n =] mn fn
        if {$fn eq ""} { set fn $mn }
        if {![dict exists $p $fn]} { error "$pfile: parameter '$fn' missing (re-run make va-extract)" }
        lappend kv "$mn=[dict get $p $fn]"
    }
    dict for {k v} $extra { lappend kv "$k=$v" }
    # ngspice continuation lines keep the card readable in the rendered decks
    set lines [list ".model $name $module"]
    for {set i 0} {$i < [llength $kv]} {incr i 6} { lappend lines "+ [join [lrange $kv $i [expr {$i + 5}]] { }]" }
    return [join $lines \n]
}
