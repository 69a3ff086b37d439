#!/usr/bin/env tclsh
# Hold the filter block's figures (tcl/lpf3_corner.tcl: DIR/<corner>/lpf3.tsv; tcl/lpf3_mc.tcl:
# MCDIR/lpf3_mc_summary.tsv) against spec/sky130.tsv and print the brief's figure beside each.
# One row per figure: limit, the value at every corner (or the worst and where), margin, status;
# then "PASS id" / "FAIL id: why" lines (the tests read them). Exit 1 on any FAIL or missing figure.
#   fc        MOS corners as measured; R/C sections (ll hh hl lh) as fc*R*C relative to tt:
#             fc * (r_unit c_unit)/(r_unit c_unit at tt_27_1v80) (conditions fc_within_5pct)
#   rej_2fc   MOS corners only: at the R/C sections the untrimmed response scales as a whole with
#             1/(R C) (the loop sets gm = 1/R), so a fixed 80 MHz means nothing there until the trim
#             (conditions fc_within_5pct) exists; the scaling itself is shown by fc*R*C and by
#             the notch frequency times R C against tt (report row notch_rc)
#   psrr      at the corners (a symmetric ladder: the figure is its symmetric bound) and, held where
#             it means something, the worst Monte Carlo draw (mismatch)
#   cm_err    the filter's ladder nodes 1, L and 3 in the power-up state (the cell row's limit)
#   gm_locked the four gyrator units of the block in situ (ga1 ga3 gb1 gb3, lpf3_node benches): the
#             worst of them; every unit must be locked, not only the tuning loop's replica
#   op_state  designer's check: the DC solution of the benches (from the power-up nodeset) is the
#             power-up state: output CM within 5 mV, supply current within 1 %
#   settle    designer's check: the power-up ends still, every rail, the tuning gate, the CM ground
#             and the ladder nodes within 1 mV peak-to-peak over its last 3 us. A block whose loops
#             ring or oscillate has a DC solution all the same, and its small-signal rows (fc,
#             ripple, PSRR, noise, the MC) would all read healthy about it
# usage: check_lpf3.tcl -dir DIR -corners "C ..." ?-mc MCDIR? ?-unitmc GMMCDIR? ?-md FILE?
source [file join [file dirname [info script]] lib lpf3.tcl]
set opt [dict create -dir "" -corners "" -mc "" -md "" -unitmc ""]
foreach {k v} $argv { if {![dict exists $opt $k]} { spice::die "unknown option '$k'" }; dict set opt $k $v }
if {[dict get $opt -dir] eq "" || [dict get $opt -corners] eq ""} { spice::die "usage: check_lpf3.tcl -dir DIR -corners \"C ...\" ?-mc MCDIR? ?-unitmc GMMCDIR? ?-md FILE?" }
set corners [dict get $opt -corners]
set meas [dict create]; set missing {}
foreach c $corners {
    lpf3::parse_corner $c
    set f [file join [dict get $opt -dir] $c lpf3.tsv]
    if {![file exists $f]} { lappend missing $c; continue }
    dict set meas $c [lpf3::read_tsv $f]
}
proc fmt {v} {
    set a [expr {abs($v)}]
    if {$a >= 100} { return [format %.1f $v] } elseif {$a >= 1} { return [format %.2f $v] } else { return [format %.3f $v] }
}
set rctt ""
if {[dict exists $meas tt_27_1v80]} { set rctt [expr {[dict get $meas tt_27_1v80 ac_r_unit]*[dict get $meas tt_27_1v80 ac_c_unit]}] }
# figure of a row at a corner ("" = not measured there)
proc fig {id c} {
    global meas rctt
    set m [dict get $meas $c]
    lassign [lpf3::parse_corner $c] - - - rc
    switch -- $id {
        fc { if {$rc} { if {$rctt eq ""} { return "" }; return [expr {[dict get $m ac_fc]*[dict get $m ac_r_unit]*[dict get $m ac_c_unit]/$rctt}] }
             return [dict get $m ac_fc] }
        ripple  { return [dict get $m ac_ripple] }
        rej_2fc { if {$rc} { return "" }; return [dict get $m ac_rej_2fc] }
        notch_rc { if {!$rc || $rctt eq ""} { return "" }
             set ftt [dict get $meas tt_27_1v80 ac_f_notch]
             return [expr {100*([dict get $m ac_f_notch]*[dict get $m ac_r_unit]*[dict get $m ac_c_unit]/$rctt/$ftt - 1)}] }
        psrr    { if {$rc || ![dict exists $m ps_psrr]} { return "" }; return [dict get $m ps_psrr] }
        noise   { if {$rc || ![dict exists $m nz_noise_in]} { return "" }; return [dict get $m nz_noise_in] }
        cm_err  { return [tcl::mathfunc::max {*}[lmap k {cm_n1 cm_nl cm_out} {expr {abs([dict get $m $k])}}]] }
        gm_locked { if {$rc || ![dict exists $m gm_a1]} { return "" }
             # the unit furthest from 250 uA/V
             set w ""; foreach k {gm_a1 gm_a3 gm_b1 gm_b3} { set v [dict get $m $k]; if {$w eq "" || abs($v - 250) > abs($w - 250)} { set w $v } }
             return $w }
        op_cm   { return [expr {abs([dict get $m op_dev_cm])}] }
        op_idd  { return [expr {abs([dict get $m op_dev_idd])}] }
        settle  { return [dict get $m st_settle_pp] }
        hd3     { if {$rc || ![dict exists $m hd_hd3]} { return "" }; return [dict get $m hd_hd3] }
        cm_exc  { if {$rc || ![dict exists $m hd_cm_exc]} { return "" }; return [dict get $m hd_cm_exc] }
        f_notch { return [dict get $m ac_f_notch] }
        f3db    { return [dict get $m ac_f3db] }
        gain_dc { return [dict get $m ac_gain_dc] }
        power   { return [expr {[dict get $m ac_i_vdd]*[lindex [lpf3::parse_corner $c] 2]/1e3}] }
    }
}
# rows: id, label, unit, sense, limit, brief (spec rows take theirs from the table)
set rows {}
foreach id {gm_locked fc ripple rej_2fc psrr noise cm_err} {
    set s [lpf3::spec_row $id]
    lappend rows [list $id [dict get $s parameter] [dict get $s unit] [dict get $s sense] [dict get $s limit] [dict get $s brief]]
}
lappend rows [list op_cm "op = power-up state: output CM" mV max 5 "-"] [list op_idd "op = power-up state: supply current" % max 1 "-"] \
    [list settle "power-up ends still (p-p, last 3 us)" mV max 1 "-"]
foreach {id label unit} {hd3 "filter HD3, 0.3 Vpp diff at 5 MHz" dBc cm_exc "output CM excursion during the HD3 run" mV
                         f_notch "notch frequency" MHz notch_rc "notch*R*C against tt (R/C sections)" % f3db "-3 dB frequency" MHz
                         gain_dc "passband (DC) gain" dB power "power of the whole block" mW} {
    lappend rows [list $id $label $unit report - -]
}
set lines {}; set fails {}; set passes {}
foreach r $rows {
    lassign $r id label unit sense limit brief
    set vals {}; set worst ""; set wc ""; set wm ""
    foreach c $corners {
        if {![dict exists $meas $c]} { lappend vals MISSING; continue }
        set v [fig $id $c]
        if {$v eq ""} { lappend vals "-"; continue }
        lappend vals [fmt $v]
        switch -- $sense {
            max   { set mg [expr {$limit - $v}] }
            min   { set mg [expr {$v - $limit}] }
            range { set mg [expr {min($v - [lindex $limit 0], [lindex $limit 1] - $v)}] }
            default { set mg "" }
        }
        if {$mg ne "" && ($wm eq "" || $mg < $wm)} { set wm $mg; set worst $v; set wc $c }
    }
    set lim [expr {$sense eq "range" ? [join $limit ..] : $limit}]
    if {$sense eq "report"} { set st report
    } elseif {[llength $missing]} { set st FAIL; lappend fails "$id: no figures at [join $missing { }]"
    } elseif {$wm eq ""} { set st "-"
    } elseif {$wm >= 0} { set st PASS; lappend passes $id
    } else { set st FAIL; lappend fails [format "%s: %s %s at %s against %s (margin %s)" $id [fmt $worst] $unit $wc $lim [fmt $wm]] }
    lappend lines [list $id $label $unit $brief $lim $vals [expr {$wm eq "" ? "-" : "[fmt $wm] ($wc)"}] $st]
}
# Monte Carlo rows
set mclines {}
if {[dict get $opt -mc] ne ""} {
    set ms [lpf3::read_tsv [file join [dict get $opt -mc] lpf3_mc_summary.tsv]]
    set fcs [lpf3::spec_row fc]; lassign [dict get $fcs limit] lo hi
    set n [dict get $ms runs]
    if {[dict get $ms fc_none] > 0} {
        lappend fails "mc_fc: [dict get $ms fc_none] of $n draws have no ripple-band edge below 70 MHz"
        set st FAIL
    } else {
        set mg [expr {min([dict get $ms fc_min] - $lo, $hi - [dict get $ms fc_max])}]
        set st [expr {$mg >= 0 ? "PASS" : "FAIL"}]
        if {$st eq "FAIL"} { lappend fails [format "mc_fc: draws span %s..%s MHz against %s..%s" [fmt [dict get $ms fc_min]] [fmt [dict get $ms fc_max]] $lo $hi] } else { lappend passes mc_fc }
    }
    lappend mclines [list mc_fc "fc under mismatch ($n draws)" MHz [dict get $fcs brief] "$lo..$hi" \
        [expr {[dict exists $ms fc_mean] ? [format "mean %s sigma %s min %s max %s" [fmt [dict get $ms fc_mean]] [fmt [dict get $ms fc_sigma]] [fmt [dict get $ms fc_min]] [fmt [dict get $ms fc_max]]] : "-"}] $st]
    set ps [lpf3::spec_row psrr]
    set st [expr {[dict get $ms psrr_worst] >= [dict get $ps limit] ? "PASS" : "FAIL"}]
    if {$st eq "FAIL"} { lappend fails [format "mc_psrr: worst draw %s dB against %s dB" [fmt [dict get $ms psrr_worst]] [dict get $ps limit]] } else { lappend passes mc_psrr }
    lappend mclines [list mc_psrr "PSRR under mismatch ($n draws)" dB [dict get $ps brief] [dict get $ps limit] \
        [format "mean %s sigma %s worst %s" [fmt [dict get $ms psrr_mean]] [fmt [dict get $ms psrr_sigma]] [fmt [dict get $ms psrr_worst]]] $st]
    lappend mclines [list mc_offset "input-referred offset ($n draws)" uV "-" report \
        [format "mean %s sigma %s worst |%s|" [fmt [dict get $ms offset_mean]] [fmt [dict get $ms offset_sigma]] [fmt [dict get $ms offset_worst]]] report]
    # where the fc spread comes from: the common part follows the tuning loop's lock rail
    lappend mclines [list mc_vlr "lock rail under mismatch ($n draws)" V "-" report \
        [format "mean %s sigma %s mV" [fmt [dict get $ms vlr_mean]] [fmt [dict get $ms vlr_sigma_mV]]] report]
    # the local part's mechanism: node CM per volt of differential output (1..20 MHz)
    lappend mclines [list mc_cm_dm "node CM per diff. output, 1..20 MHz ($n draws)" V/V "-" report \
        [format "mean %s largest %s" [fmt [dict get $ms cm_dm_mean]] [fmt [dict get $ms cm_dm_max]]] report]
}
# one gm_unit under mismatch (tcl/gm_mc.tcl): its offset against the loop's 39 mV test voltage and
# its gm spread are the two causes of the fc spread above
if {[dict get $opt -unitmc] ne ""} {
    set us [lpf3::read_tsv [file join [dict get $opt -unitmc] gm_mc_summary.tsv]]
    set n [dict get $us runs]
    lappend mclines [list mc_unit_vos "gm_unit input offset ($n draws)" mV "-" report \
        [format "mean %s sigma %s worst |%s|" [fmt [dict get $us vos_mean]] [fmt [dict get $us vos_sigma]] [fmt [dict get $us vos_worst]]] report]
    lappend mclines [list mc_unit_gm "gm_unit gm, fixed rail ($n draws)" uA/V "-" report \
        [format "mean %s sigma %s %% min %s max %s" [fmt [dict get $us gm_mean]] [fmt [dict get $us gm_sigma_pct]] [fmt [dict get $us gm_min]] [fmt [dict get $us gm_max]]] report]
}
set out {}
lappend out "Filter block lpf3_elliptic: figures against spec/sky130.tsv (brief's figure beside the limit in force)"
lappend out "corners: [join $corners { }]   (sf = n fast/p slow, fs = n slow/p fast in this lib)"
set fmtl "%-8s %-40s %-6s %-14s %-10s %-28s %s"
lappend out [format $fmtl id parameter unit brief limit "worst margin (corner)" status]
foreach l $lines {
    lassign $l id label unit brief lim vals wm st
    lappend out [format $fmtl $id $label $unit $brief $lim $wm $st]
    lappend out "         [join $vals { }]"
}
foreach l $mclines {
    lassign $l id label unit brief lim v st
    lappend out [format $fmtl $id $label $unit $brief $lim $v $st]
}
foreach p $passes { lappend out "PASS $p" }
foreach f $fails { lappend out "FAIL $f" }
puts [join $out \n]
if {[dict get $opt -md] ne ""} {
    set f [open [dict get $opt -md] w]
    puts $f "# Filter block (tcl/check_lpf3.tcl)\n"
    puts $f "Corners: [join $corners {, }]. Values per corner in that order; worst margin and where.\n"
    puts $f "| id | parameter | unit | brief | limit | values | worst margin | status |"
    puts $f "|---|---|---|---|---|---|---|---|"
    foreach l $lines { lassign $l id label unit brief lim vals wm st; puts $f "| $id | $label | $unit | $brief | $lim | [join $vals { }] | $wm | $st |" }
    foreach l $mclines { lassign $l id label unit brief lim v st; puts $f "| $id | $label | $unit | $brief | $lim | $v | - | $st |" }
    close $f
}
exit [expr {[llength $fails] > 0}]
