#!/usr/bin/env tclsh
# The spec checker and the corner runner must fail loudly, naming what is wrong, and the checker
# must be able to pass: synthetic bench results (no simulation) under build/tests/checker.
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
cd $root
set tmp [file join build tests checker]
file delete -force $tmp
file mkdir $tmp
set fails 0
set corners {tt_27_1v80 ss_0_1v71}
# figures inside every limit, one file per bench as corner.tcl writes them
set good {
    gm_lock    {vl_lock 1.50 gm_lock 250}
    gm_iunit   {i_unit 200 i_replica 40 i_aux 20 i_out0 0 vcmg 0.5 vcmc 0.6}
    gm_hd3     {hd3 -50 hd2 -40 gm_dc0 250}
    gm_ac      {gm_lf 250 gm_f3db 1.5 gm_peak 0}
    gm_cmrr    {cmrr 50 gm_dm 250 gm_cm 1}
    gm_cmerr   {cm_err -5 vod 0}
    gm_untuned {gm_untuned 250 vl_fixed 1.2}
    gm_noise   {vn_unit 27 vn_unit_1m 28 gain_rl 0.5}
}
proc write_set {dir {override {}}} {
    global corners good
    foreach c $corners {
        file mkdir [file join $dir $c]
        dict for {b figs} $good {
            set f [open [file join $dir $c $b.tsv] w]
            dict for {k v} $figs {
                if {[dict exists $override $c $k]} { set v [dict get $override $c $k] }
                if {$v ne "DROP"} { puts $f "$k $v" }
            }
            close $f
        }
    }
}
proc run {args} {
    set rc [catch {exec tclsh tcl/check_spec.tcl {*}$args} out]
    return [list $rc $out]
}
proc expect {name cond msg} {
    if {[uplevel 1 [list expr $cond]]} { puts "PASS $name" } else { puts "FAIL $name: $msg"; incr ::fails }
}
proc status_of {file id} {
    set f [open $file]; set t [read $f]; close $f
    if {[regexp -line "^$id\t(\[A-Za-z\]+)\t" $t -> s]} { return $s }
    return ""
}

# 1. good data passes; pending rows stay pending; the derived lock-rail row is held
write_set $tmp/good
lassign [run -dir $tmp/good -corners $corners -status $tmp/good.st -md $tmp/good.md] rc out
expect checker_passes_good_data {$rc == 0 && [status_of $tmp/good.st hd3] eq "PASS"} "exit $rc: $out"
expect checker_pending_not_passed {[status_of $tmp/good.st gm_locked] eq "pending" && [status_of $tmp/good.st fc] eq "pending"} \
    "gm_locked '[status_of $tmp/good.st gm_locked]', fc '[status_of $tmp/good.st fc]'"
expect checker_writes_markdown {[file exists $tmp/good.md] && [regexp {\| hd3 \|} [read [open $tmp/good.md]]]} "no markdown table"

# 2. one figure beyond its limit at one corner fails that row and the exit
write_set $tmp/hd3 {ss_0_1v71 {hd3 -35}}
lassign [run -dir $tmp/hd3 -corners $corners -status $tmp/hd3.st] rc out
expect checker_fails_value_beyond_limit {$rc != 0 && [status_of $tmp/hd3.st hd3] eq "FAIL" && [status_of $tmp/hd3.st i_unit] eq "PASS"} "exit $rc: $out"

# 3. lock rail above VDD - dropout: 1.66 V fails at 1.71 V, passes at 1.80 V
write_set $tmp/rail {ss_0_1v71 {vl_lock 1.66} tt_27_1v80 {vl_lock 1.66}}
lassign [run -dir $tmp/rail -corners ss_0_1v71 -status $tmp/rail1.st] rc1 out
lassign [run -dir $tmp/rail -corners tt_27_1v80 -status $tmp/rail2.st] rc2 out2
expect checker_lock_rail_headroom {$rc1 != 0 && [status_of $tmp/rail1.st vl_lock] eq "FAIL" && $rc2 == 0} "1v71 exit $rc1, 1v80 exit $rc2: $out $out2"

# 4. CM error is held as a magnitude
write_set $tmp/cme {tt_27_1v80 {cm_err -31}}
lassign [run -dir $tmp/cme -corners $corners -status $tmp/cme.st] rc out
expect checker_cm_err_magnitude {$rc != 0 && [status_of $tmp/cme.st cm_err] eq "FAIL"} "exit $rc: $out"

# 5. a missing bench result is an error that names the file
write_set $tmp/miss
file delete $tmp/miss/ss_0_1v71/gm_ac.tsv
lassign [run -dir $tmp/miss -corners $corners -status $tmp/miss.st] rc out
expect checker_missing_result_named {$rc != 0 && [regexp {missing bench result \S*ss_0_1v71/gm_ac.tsv} $out] && [status_of $tmp/miss.st gm_f3db] eq "FAIL"} "exit $rc: $out"

# 6. a figure missing inside a result file fails its row, naming figure and corner
write_set $tmp/fig {tt_27_1v80 {cm_err DROP}}
lassign [run -dir $tmp/fig -corners $corners -status $tmp/fig.st] rc out
expect checker_missing_figure_fails {$rc != 0 && [regexp {cm_err' not measured at tt_27_1v80} $out] && [status_of $tmp/fig.st cm_err] eq "FAIL"} "exit $rc: $out"

# 7. a bad corner name is refused by name
lassign [run -dir $tmp/good -corners "tt_27_1v8x"] rc out
expect checker_bad_corner_named {$rc != 0 && [regexp {bad corner name 'tt_27_1v8x'} $out]} "exit $rc: $out"
lassign [run -dir $tmp/good -corners "xx_27_1v80"] rc out
expect checker_bad_section_named {$rc != 0 && [regexp {bad corner name 'xx_27_1v80'} $out]} "exit $rc: $out"

# 8. a malformed spec row is refused with file and line
set f [open spec/sky130.tsv]; set lines [split [string trimright [read $f] \n] \n]; close $f
set bad [lreplace $lines 4 4 [join [lrange [split [lindex $lines 4] \t] 0 3] \t]]
set f [open $tmp/spec_bad.tsv w]; puts $f [join $bad \n]; close $f
lassign [run -dir $tmp/good -corners $corners -spec $tmp/spec_bad.tsv] rc out
expect checker_malformed_spec_row {$rc != 0 && [regexp {spec_bad.tsv line 5: malformed row} $out]} "exit $rc: $out"
# a limit that is not a number in a checked row
set cols [split [lindex $lines [lsearch -glob $lines "hd3\t*"]] \t]
set bad [lreplace $lines [lsearch -glob $lines "hd3\t*"] [lsearch -glob $lines "hd3\t*"] [join [lreplace $cols 5 5 "minus40"] \t]]
set f [open $tmp/spec_badlim.tsv w]; puts $f [join $bad \n]; close $f
lassign [run -dir $tmp/good -corners $corners -spec $tmp/spec_badlim.tsv] rc out
expect checker_malformed_limit {$rc != 0 && [regexp {malformed row 'hd3': limit 'minus40'} $out]} "exit $rc: $out"

# 9. a malformed result row is refused with file and line
write_set $tmp/mal {tt_27_1v80 {hd3 abc}}
lassign [run -dir $tmp/mal -corners $corners] rc out
expect checker_malformed_result_row {$rc != 0 && [regexp {tt_27_1v80/gm_hd3.tsv line 1: malformed result row 'hd3 abc'} $out]} "exit $rc: $out"
write_set $tmp/nan {tt_27_1v80 {hd3 nan}}
lassign [run -dir $tmp/nan -corners $corners] rc out
expect checker_nan_result_refused {$rc != 0 && [regexp {malformed result row 'hd3 nan'} $out]} "exit $rc: $out"

# 10. the corner runner and make sim refuse a bad corner by name, before running anything
set rc [catch {exec tclsh tcl/corner.tcl tx_27_1v80 $tmp/run_bad} out]
expect runner_bad_corner_named {$rc && [regexp {bad corner name 'tx_27_1v80'} $out] && ![file exists $tmp/run_bad]} "exit $rc: $out"
set rc [catch {exec tclsh tcl/corner.tcl tt_27_1.8 $tmp/run_bad} out]
expect runner_bad_supply_named {$rc && [regexp {bad corner name 'tt_27_1.8'} $out]} "exit $rc: $out"
set rc [catch {exec make --no-print-directory sim CORNER=tt_hot_1v80} out]
expect make_sim_bad_corner_named {$rc && [regexp {bad corner name 'tt_hot_1v80'} $out]} "exit $rc: $out"
set rc [catch {exec tclsh tcl/corner.tcl tt_27_1v80 $tmp/run_nocell -gmcell $tmp/none.spice} out]
expect runner_missing_cell_named {$rc && [regexp {none.spice not readable} $out]} "exit $rc: $out"
exit [expr {$fails > 0}]
