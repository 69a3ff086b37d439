#!/usr/bin/env tclsh
# Datasheet of the filter block (CACE style: one row per parameter with its conditions, the brief's
# figure, the limit in force, min / typ / max over the corners that were run and the status), from
# the main job's results, plus the magnitude plots:
#   cell rows      build/sky130/<corner>/gm_*.tsv        (make corners)
#   tuning rows    build/sky130_tune/<corner>/tune_*.tsv  (make tune)
#   filter rows    build/sky130_lpf3/<corner>/lpf3.tsv, build/sky130_lpf3_mc (make lpf3)
#   agreement rows build/veriloga/agree_rows.tsv, agree_report.txt (tcl/agree.tcl -full -tsv, main job)
# Writes OUTDIR/lpf3_elliptic.md, OUTDIR/lpf3_magnitude.svg, OUTDIR/lpf3_passband.svg.
# A figure that is missing is shown as "not run", never guessed.
# usage: datasheet.tcl OUTDIR "MOS corners" "R/C sections"
source [file join [file dirname [info script]] lib lpf3.tcl]
source [file join [file dirname [info script]] lib svg.tcl]
lassign $argv outdir corners rcs
if {$outdir eq "" || $corners eq ""} { spice::die "usage: datasheet.tcl OUTDIR \"MOS corners\" \"R/C sections\"" }
set b [file join $lpf3::root build]
set typ tt_27_1v80
proc val {file key} {
    if {![file readable $file]} { return "" }
    set d [lpf3::read_tsv $file]
    return [expr {[dict exists $d $key] ? [dict get $d $key] : ""}]
}
# list of {corner value} for a figure; FN maps a corner to {file key} or a value
proc collect {cs script} {
    set out {}
    foreach c $cs { set v [uplevel 1 [list apply [list {c} $script] $c]]; if {$v ne ""} { lappend out [list $c $v] } }
    return $out
}
proc fmt {v} { set a [expr {abs($v)}]; if {$a >= 100} { format %.1f $v } elseif {$a >= 1} { format %.2f $v } else { format %.3f $v } }
# row: id, values list, typ value, transform for status
set rows {}
proc row {id label unit pairs {cond ""}} {
    global typ rows
    set s [lpf3::spec_row $id]
    set sense [dict get $s sense]; set lim [dict get $s limit]
    if {![llength $pairs]} { lappend rows [list $label $cond [dict get $s brief] [expr {$sense eq "range" ? [join $lim ..] : $lim}] "not run" "" "" "-"]; return }
    set vs [lmap p $pairs {lindex $p 1}]
    set mn [tcl::mathfunc::min {*}$vs]; set mx [tcl::mathfunc::max {*}$vs]
    set ty ""; foreach p $pairs { if {[lindex $p 0] eq $typ} { set ty [lindex $p 1] } }
    set nbad 0
    foreach v $vs {
        switch -- $sense {
            min   { if {$v < $lim} { incr nbad } }
            max   { if {$v > $lim} { incr nbad } }
            range { if {$v < [lindex $lim 0] || $v > [lindex $lim 1]} { incr nbad } }
        }
    }
    set st [expr {$sense ni {min max range} ? "report" : ($nbad ? "FAIL at $nbad of" : "PASS")}]
    lappend rows [list "$label ($unit)" $cond [dict get $s brief] [expr {$sense eq "range" ? [join $lim ..] : $lim}] \
        [fmt $mn] [expr {$ty eq "" ? "-" : [fmt $ty]}] [fmt $mx] "$st [llength $pairs]"]
}
set all [concat $corners]
row gm_locked "locked gm, tuning loop's served cell" uA/V [collect $all {val [file join $::b sky130_tune $c tune_lock.tsv] gm_locked}] "served rail, loop closed"
row gm_locked "locked gm, filter units in situ" uA/V [collect $all {
    set f [file join $::b sky130_lpf3 $c lpf3.tsv]; if {![file readable $f]} { return "" }
    set d [lpf3::read_tsv $f]; set w ""
    foreach k {gm_a1 gm_a3 gm_b1 gm_b3} { set v [dict get $d $k]; if {$w eq "" || abs($v-250) > abs($w-250)} { set w $v } }
    return $w }] "ga1 ga3 gb1 gb3 of the block, the unit furthest from 250"
set rtt [val [file join $b sky130_tune $typ tune_lock.tsv] gm_rt]
row gm_R_track "gm*R against tt" % [collect $rcs {set v [val [file join $::b sky130_tune $c tune_lock.tsv] gm_rt]; if {$v eq "" || $::rtt eq ""} { return "" }; expr {100*($v/$::rtt - 1)}}] "R/C sections ll hh hl lh"
row gm_untuned_spread "untuned gm" uA/V [collect $all {val [file join $::b sky130 $c gm_untuned.tsv] gm_untuned}] "tt lock rail held fixed"
row i_unit "unit current (local + outer rail)" uA [collect $all {val [file join $::b sky130 $c gm_iunit.tsv] i_unit}]
row gm_f3db "gm -3 dB frequency" GHz [collect $all {val [file join $::b sky130 $c gm_ac.tsv] gm_f3db}]
row hd3 "HD3 of the unit's output current" dBc [collect $all {val [file join $::b sky130 $c gm_hd3.tsv] hd3}] "0.3 Vpp, 5 MHz"
row cmrr "CMRR per output" dB [collect $all {val [file join $::b sky130 $c gm_cmrr.tsv] cmrr}] "1 MHz"
row cm_err "output CM error, unit as termination" mV [collect $all {set v [val [file join $::b sky130 $c gm_cmerr.tsv] cm_err]; if {$v eq ""} { return "" }; expr {abs($v)}}]
proc lpf {c k} { val [file join $::b sky130_lpf3 $c lpf3.tsv] $k }
row cm_err "filter node CM error (nodes 1, L, 3)" mV [collect $all {
    set f [file join $::b sky130_lpf3 $c lpf3.tsv]; if {![file readable $f]} { return "" }
    set d [lpf3::read_tsv $f]; tcl::mathfunc::max {*}[lmap k {cm_n1 cm_nl cm_out} {expr {abs([dict get $d $k])}}] }] "power-up state"
set rctt ""
if {[lpf $typ ac_r_unit] ne ""} { set rctt [expr {[lpf $typ ac_r_unit]*[lpf $typ ac_c_unit]}] }
row fc "cut-off (ripple-band edge)" MHz [collect $all {lpf $c ac_fc}] "MOS corners"
row fc "fc*R*C against tt" MHz [collect $rcs {set v [lpf $c ac_fc]; if {$v eq "" || $::rctt eq ""} { return "" }; expr {$v*[lpf $c ac_r_unit]*[lpf $c ac_c_unit]/$::rctt}}] "R/C sections"
row ripple "passband ripple" dB [collect $all {lpf $c ac_ripple}] "1 MHz..fc"
row rej_2fc "rejection at 80 MHz" dB [collect $all {lpf $c ac_rej_2fc}]
row psrr "PSRR at 1 MHz, nominal devices" dB [collect $all {lpf $c ps_psrr}] "symmetric: a bound"
set ms [file join $b sky130_lpf3_mc lpf3_mc_summary.tsv]
if {[file readable $ms]} {
    set m [lpf3::read_tsv $ms]
    # the limits in force are the corner rows' own (spec/sky130.tsv psrr and fc)
    set sp [lpf3::spec_row psrr]; set sf [lpf3::spec_row fc]
    lassign [dict get $sf limit] flo fhi
    set mcrows [list [list "PSRR at 1 MHz under mismatch (dB)" "tt_mm, [dict get $m runs] draws" [dict get $sp brief] [dict get $sp limit] \
        [fmt [dict get $m psrr_worst]] [fmt [dict get $m psrr_mean]] "-" \
        [expr {[dict get $m psrr_worst] >= [dict get $sp limit] ? "PASS" : "FAIL"}]]]
    if {[dict exists $m fc_min]} {
        lappend mcrows [list "fc under mismatch (MHz)" "tt_mm, [dict get $m runs] draws, sigma [fmt [dict get $m fc_sigma]]" [dict get $sf brief] $flo..$fhi \
            [fmt [dict get $m fc_min]] [fmt [dict get $m fc_mean]] [fmt [dict get $m fc_max]] \
            [expr {[dict get $m fc_none] == 0 && [dict get $m fc_min] >= $flo && [dict get $m fc_max] <= $fhi ? "PASS" : "FAIL"}]]
    }
    lappend mcrows [list "input-referred offset (uV)" "tt_mm, sigma [fmt [dict get $m offset_sigma]]" - - "-" [fmt [dict get $m offset_mean]] "[fmt [dict get $m offset_worst]] (worst magnitude)" report]
    lappend mcrows [list "tuning-loop lock rail (V)" "tt_mm, sigma [fmt [dict get $m vlr_sigma_mV]] mV" - - "-" [fmt [dict get $m vlr_mean]] "-" report]
    lappend mcrows [list "node CM per volt of differential output (V/V)" "tt_mm, nodes 1, L, 3, 1..20 MHz" - - "-" [fmt [dict get $m cm_dm_mean]] "[fmt [dict get $m cm_dm_max]] (largest)" report]
} else { set mcrows [list [list "Monte Carlo" "" "" "" "not run" "" "" "-"]] }
set us [file join $b sky130_gm_mc gm_mc_summary.tsv]
if {[file readable $us]} {
    set u [lpf3::read_tsv $us]
    lappend mcrows [list "gm_unit input offset (mV)" "tt_mm, [dict get $u runs] draws, sigma [fmt [dict get $u vos_sigma]]" - - "-" [fmt [dict get $u vos_mean]] "[fmt [dict get $u vos_worst]] (worst magnitude)" report]
    lappend mcrows [list "gm_unit gm at a fixed rail (uA/V)" "tt_mm, sigma [fmt [dict get $u gm_sigma_pct]] %" - - [fmt [dict get $u gm_min]] [fmt [dict get $u gm_mean]] [fmt [dict get $u gm_max]] report]
}
row noise "input-referred noise" uVrms [collect $all {lpf $c nz_noise_in}] "1 kHz..40 MHz"
row area "area of filter plus bias" mm2 {} "no layout yet"
# agreement rows: the spec rows agree.tcl -tsv wrote (|difference| per corner)
set ag [file join $b veriloga agree_report.txt]
set agt [file join $b veriloga agree_rows.tsv]
set agv [dict create agree_passband {} agree_fc {} agree_hd3 {}]
if {[file readable $agt]} {
    set fh [open $agt]
    foreach l [lrange [split [string trim [read $fh]] \n] 1 end] {
        lassign [split $l \t] c id d
        if {![dict exists $agv $id] || ![spice::finite $d]} { spice::die "$agt: bad line '$l'" }
        dict lappend agv $id [list $c $d]
    }
    close $fh
}
foreach {id label} {agree_passband "passband, behavioural vs transistor" agree_fc "fc, behavioural vs transistor" agree_hd3 "HD3, behavioural vs transistor"} {
    row $id $label [dict get [lpf3::spec_row $id] unit] [dict get $agv $id] "tt and the extremes"
}
# report-only figures of the block
set rep {}
foreach {k label unit} {ac_gain_dc "passband gain" dB ac_f3db "-3 dB frequency" MHz ac_f_notch "notch" MHz hd_hd3 "filter HD3, 0.3 Vpp at 5 MHz" dBc
                        hd_cm_exc "output CM excursion in that run" mV nz_vn_1m "input noise density at 1 MHz" nV/rtHz} {
    set p [collect $all [format {lpf $c %s} $k]]
    if {![llength $p]} continue
    set vs [lmap x $p {lindex $x 1}]
    lappend rep [list "$label ($unit)" [fmt [tcl::mathfunc::min {*}$vs]] [fmt [lpf $typ $k]] [fmt [tcl::mathfunc::max {*}$vs]]]
}
# settling of the power-up (check_lpf3 row settle, designer's limit 1 mV), in uV: it is tiny when the loops are still
set p [collect $all {set v [lpf $c st_settle_pp]; if {$v eq ""} { return "" }; expr {$v*1e3}}]
if {[llength $p]} { set vs [lmap x $p {lindex $x 1}]
    lappend rep [list "power-up end: largest p-p over its last 3 us (uV; designer's limit 1 mV)" [format %.3g [tcl::mathfunc::min {*}$vs]] [format %.3g [expr {[lpf $typ st_settle_pp]*1e3}]] [format %.3g [tcl::mathfunc::max {*}$vs]]] }
set p [collect $all {set v [lpf $c ac_i_vdd]; if {$v eq ""} { return "" }; expr {$v*[lindex [lpf3::parse_corner $c] 2]/1e3}}]
if {[llength $p]} { set vs [lmap x $p {lindex $x 1}]; lappend rep [list "power of the block (mW)" [fmt [tcl::mathfunc::min {*}$vs]] [fmt [expr {[lpf $typ ac_i_vdd]*1.8/1e3}]] [fmt [tcl::mathfunc::max {*}$vs]]] }

file mkdir $outdir
set f [open [file join $outdir lpf3_elliptic.md] w]
puts $f "# lpf3_elliptic — third-order elliptic Gm-C low-pass, SKY130 (datasheet)\n"
puts $f "Generated by tcl/datasheet.tcl from the main job's runs (make datasheet); nothing here is typed in."
puts $f "Corners: [llength $corners] PVT points of spec/conditions.tsv (typ = $typ)[expr {[llength $rcs] ? " and the R/C sections [join $rcs {, }]" : ""}]."
puts $f "Pins: inp inn outp outn vcm vdd vss (vcm is the block's CM ground, an output). Each output loaded by 20 fF.\n"
puts $f "| parameter | conditions | brief | limit | min | typ | max | status, corners |"
puts $f "|---|---|---|---|---|---|---|---|"
foreach r [concat $rows $mcrows] { puts $f "| [join $r { | }] |" }
puts $f "\n## Reported figures (no limit)\n"
puts $f "| figure | min | typ | max |"
puts $f "|---|---|---|---|"
foreach r $rep { puts $f "| [join $r { | }] |" }
if {[file readable $ag]} {
    set fh [open $ag]; set t [read $fh]; close $fh
    puts $f "\n## View agreement (tcl/agree.tcl, full form)\n\n```\n[string trim $t]\n```"
}
puts $f "\n## Magnitude\n\n!\[magnitude\](lpf3_magnitude.svg)\n\n!\[passband\](lpf3_passband.svg)"
close $f

# plots: every corner in grey, tt and the two extremes in colour
set series {}; set pseries {}
set hl [dict create tt_27_1v80 black ss_0_1v71 blue fs_70_1v89 red]
foreach c $corners {
    set file [file join $b sky130_lpf3 $c lpf3_curve.dat]
    if {![file readable $file]} continue
    set fh [open $file]; set xs {}; set ys {}
    foreach l [split [read $fh] \n] { if {[llength $l] >= 2 && [string is double -strict [lindex $l 0]]} { lappend xs [lindex $l 0]; lappend ys [lindex $l 1] } }
    close $fh
    set px {}; set py {}; foreach x $xs y $ys { if {$x <= 60e6} { lappend px $x; lappend py $y } }
    if {[dict exists $hl $c]} { set col [dict get $hl $c]; set lab $c } else { set col "#bbbbbb"; set lab "" }
    set s1 [list $lab $col $xs $ys]; set s2 [list $lab $col $px $py]
    if {[dict exists $hl $c]} { lappend series $s1; lappend pseries $s2 } else { set series [linsert $series 0 $s1]; set pseries [linsert $pseries 0 $s2] }
}
if {[llength $series]} {
    svg::plot [file join $outdir lpf3_magnitude.svg] "lpf3_elliptic: |H| of the differential output, all corners (grey)" "frequency (Hz)" "|H| (dB)" $series 1 -70 0
    svg::plot [file join $outdir lpf3_passband.svg] "lpf3_elliptic: passband" "frequency (Hz)" "|H| (dB)" $pseries 1 -9 -6
}
puts "datasheet: [file join $outdir lpf3_elliptic.md]"
