#!/usr/bin/env tclsh
# Gate edges of the side-by-side checker tcl/check_pex.tcl, on synthetic figures (no simulation):
# a schematic and an extracted result folder at two corners, every figure from
# tests/cases/pex_figs_good.tsv, then per case of tests/cases/pex_gate_edges.tsv one figure of one
# view replaced. Values are relative to the row's limit, read here from the spec table (lim; lo/hi
# of a range; gm_rail holds gm_locked's range; vl_lock's limit is VDD - dropout from
# conditions.tsv): just past it (x(1 -+ 1e-3)) must fail and just inside pass; a missing figure, a
# NaN and a figure 2x off must fail, each for the reason expected and on that row alone.
# A failing schematic row with a passing extracted one passes (the extracted view is what is held).
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
cd $root
set tmp [file join build tests pex_checker]
file delete -force $tmp
set corners {tt_27_1v80 ss_0_1v71}
set fails 0
proc expect {name cond msg} {
    if {[uplevel 1 [list expr $cond]]} { puts "PASS $name" } else { puts "FAIL $name: $msg"; incr ::fails }
}
proc rows {file} {
    set f [open $file]; set l [lrange [split [string trim [read $f]] \n] 1 end]; close $f
    return [lmap x $l { split $x \t }]
}
# limits: spec rows by id; gm_rail = gm_locked; vl_lock = VDD - (lowest supply - vdd_local_max)
foreach r [rows spec/sky130.tsv] { set lim([lindex $r 0]) [lindex $r 5] }
set lim(gm_rail) $lim(gm_locked)
foreach r [rows spec/conditions.tsv] { set cond([lindex $r 0]) [lindex $r 1] }
regexp {^([0-9.]+) V} $cond(vdd_local_max) -> vlmax
regexp {\(([0-9., ]+) V\)} $cond(supply) -> sups
set dropout [expr {[tcl::mathfunc::min {*}[string map {, " "} $sups]] - $vlmax}]
proc value {spec row corner} {
    global lim dropout
    if {$spec eq "missing"} { return DROP }
    if {$spec eq "nan"} { return nan }
    if {![regexp {^(lim|lo|hi)\*(-?[0-9.]+)$} $spec -> base k]} { error "case value '$spec' is not lim|lo|hi*K, missing or nan" }
    if {$row eq "vl_lock"} {
        regexp {_([0-9])v([0-9]+)$} $corner -> a b; set l [expr {"$a.$b" - $dropout}]
    } elseif {[regexp {^(-?[0-9.]+)\.\.(-?[0-9.]+)$} $lim($row) -> lo hi]} {
        if {$base eq "lim"} { error "row $row is a range: use lo or hi" }
        set l [set $base]
    } else { set l $lim($row) }
    return [expr {$l * $k}]
}
set good [rows tests/cases/pex_figs_good.tsv]
# DIR/<corner>/<bench>.tsv as corner.tcl writes them, with figure FIG at CORNER set to VAL
proc write_set {dir {corner ""} {fig ""} {val ""}} {
    global corners good
    foreach c $corners {
        file mkdir [file join $dir $c]
        foreach r $good {
            lassign $r b k v
            if {$c eq $corner && $k eq $fig} { set v $val }
            if {$v eq "DROP"} { continue }
            set f [open [file join $dir $c $b.tsv] a]; puts $f "$k $v"; close $f
        }
    }
}
proc check {dir} {
    file delete -force $dir/st.tsv
    set rc [catch {exec tclsh tcl/check_pex.tcl -sch $dir/sch -pex $dir/pex -corners $::corners -status $dir/st.tsv -md $dir/pex_report.md} out]
    set st [dict create]
    if {[file exists $dir/st.tsv]} {
        set f [open $dir/st.tsv]
        foreach l [split [string trim [read $f]] \n] { dict set st [lindex [split $l \t] 0] [lrange [split $l \t] 1 end] }
        close $f
    }
    return [list $rc $st $out]
}
foreach r [rows tests/cases/pex_gate_edges.tsv] {
    lassign $r case row view corner bench fig spec exp
    set v [value $spec $row $corner]
    set dir [file join $tmp $case]
    foreach w {sch pex} { if {$w eq $view} { write_set $dir/$w $corner $fig $v } else { write_set $dir/$w } }
    lassign [check $dir] rc st out
    set rs [expr {[dict exists $st $row] ? [lindex [dict get $st $row] 0] : "none"}]
    set nfail [llength [lsearch -all -index 0 [dict values $st] FAIL]]
    set what "$view $fig=$v at $corner: exit $rc, row $row '$rs', $nfail failing rows"
    if {$exp eq "PASS"} {
        set ok [expr {$rc == 0 && $rs eq "PASS" && $nfail == 0}]
    } elseif {$spec eq "nan"} {
        set ok [expr {$rc != 0 && [regexp "[expr {$view eq {pex} ? {extracted} : {schematic}}] check .*malformed result row '$fig nan'" $out]}]
    } elseif {$spec eq "missing"} {
        set ok [expr {$rc != 0 && $rs eq "FAIL" && $nfail == 1 && [regexp "row $row: figure missing at $corner in the [expr {$view eq {pex} ? {extracted} : {schematic}}] view" $out]}]
    } else {
        set ok [expr {$rc != 0 && $rs eq "FAIL" && $nfail == 1}]
    }
    expect pex_gate_$case $ok "$what (expected $exp)\n$out"
    # the side-by-side figures themselves, on the case that passes just inside the gm_f3db limit
    if {$case eq "f3db_inside"} {
        lassign [dict get $st gm_f3db] - pw pwc sw lost
        expect pex_margin_lost {abs($pw - ($v - $lim(gm_f3db))) < 1e-9 && abs($lost - ($pw - $sw)) < 1e-9 && $lost < 0} \
            "extracted worst margin $pw at $pwc, schematic $sw, lost $lost"
        expect pex_markdown {[file exists $dir/pex_report.md] && [regexp {\| gm_f3db \| worst \|} [read [open $dir/pex_report.md]]]} "no markdown row"
    }
    if {$case eq "sch_hd3_past"} {
        expect pex_schematic_fail_shown {[regexp -line {^hd3 +worst .*PASS \(schematic FAIL\)} $out]} "no '(schematic FAIL)' on the hd3 worst line:\n$out"
    }
}
exit [expr {$fails > 0}]
