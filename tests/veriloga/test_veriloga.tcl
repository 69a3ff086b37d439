#!/usr/bin/env tclsh
# Test group veriloga: the Verilog-A views compile (and a compile error is an error), the extracted
# parameter files are complete, the behavioural filter meets its figures, the two views agree at
# the CI corners, and a planted fault (the gm model with its cubic term's sign flipped) makes the
# agreement fail on the sign rows, although its HD3 in dB stays within the limit.
# Prints "PASS name" / "FAIL name: why"; exits non-zero if any failed.
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
cd $root
source [file join $root tcl va_model.tcl]
set tmp [file normalize [file join build tests veriloga]]
file delete -force $tmp; file mkdir $tmp
set fails 0
proc check {name ok why} {
    if {$ok} { puts "PASS $name" } else { puts "FAIL $name: $why"; incr ::fails }
}
proc run {args} {
    set rc [catch {exec {*}$args 2>@1} out]
    return [list $rc $out]
}
set ci_corners {tt_27_1v80 ss_0_1v71 fs_70_1v89}

# 1. the models compile; a broken copy does not
foreach m {gm_cell lpf3_elliptic} {
    lassign [run openvaf -I veriloga veriloga/$m.va -o $tmp/$m.osdi] rc out
    check va_compiles_$m [expr {$rc == 0 && [file exists $tmp/$m.osdi]}] "openvaf: $out"
}
set f [open veriloga/gm_cell.va]; set src [read $f]; close $f
set broken [string map {"vd  = V(inp, inn);" "vd  = V(inp, inn)"} $src]
check va_broken_copy_made [expr {$broken ne $src}] "the statement to break was not found in gm_cell.va"
set f [open $tmp/broken.va w]; puts -nonewline $f $broken; close $f
lassign [run openvaf -I veriloga $tmp/broken.va -o $tmp/broken.osdi] rc out
check va_compile_error_fails [expr {$rc != 0 && ![file exists $tmp/broken.osdi]}] "openvaf exit $rc on a missing semicolon"

# 2. parameter files of the CI corners: every model parameter present and finite, gm at the lock
#    rail on target, the netlists they came from recorded
foreach c $ci_corners {
    set pf veriloga/params/$c.tsv
    if {[catch {vafit::read_params $pf} p]} { check va_params_$c 0 $p; continue }
    set miss [lmap n $vamodel::gm_params { expr {[dict exists $p $n] ? [continue] : $n} }]
    set hashes [vafit::read_hashes $pf]
    check va_params_$c [expr {![llength $miss] && abs([dict get $p gm0] / 250e-6 - 1) <= 0.01 && [llength $hashes] == 10}] \
        "missing: $miss; gm0 [expr {[dict exists $p gm0] ? [dict get $p gm0] : {?}}]; hashes: $hashes"
}

# 3. the planted fault is the model with one code line changed: the sign of c3
set f [open tests/cases/gm_cell_cubic_flipped.va]; set flip [read $f]; close $f
proc code_lines {text} {
    lmap l [split $text \n] { set t [string trim [regsub {//.*$} $l ""]]; expr {$t eq "" ? [continue] : $t} }
}
set a [code_lines $src]; set b [code_lines $flip]
set diffs {}
if {[llength $a] == [llength $b]} {
    foreach x $a y $b { if {$x ne $y} { lappend diffs "$x -> $y" } }
} else { lappend diffs "line count [llength $a] against [llength $b]" }
check planted_fault_is_the_model_with_c3_flipped \
    [expr {[llength $diffs] == 1 && [string match "*gm_odd(vd, -c3,*" [lindex $diffs 0]]}] "differences: $diffs"

# 4. behavioural filter: ideal-cell reproduction of the hand analysis, spec figures at typical,
#    common-mode loop at the CI corners (the check prints its own PASS/FAIL lines)
lassign [run tclsh tcl/va_lpf3_check.tcl -corners $ci_corners -out $tmp/lpf3] rc out
puts $out
if {$rc != 0} {
    if {[regexp -line {^FAIL } $out]} { incr fails } else { check lpf3_check_ran 0 "exit $rc without a FAIL line" }
}

# 5. agreement at the CI corners: every cell row and every filter row (behavioural lpf3_elliptic.va
#    against the transistor block, each powered up at its corner) passes
lassign [run tclsh tcl/agree.tcl -corners $ci_corners -out $tmp/agree] rc out
puts $out
foreach c $ci_corners {
    set rows [lsearch -all -inline -regexp [split $out \n] "^$c "]
    set cell [lsearch -all -inline -regexp $rows "^$c +(?!filter)"]
    set filt [lsearch -all -inline -regexp $rows "^$c +filter"]
    set np [llength [lsearch -all -regexp $cell { pass$}]]
    set nf [llength [lsearch -all -regexp $cell { FAIL$}]]
    check agreement_cell_rows_$c [expr {$np >= 11 && $nf == 0}] "$np rows pass, $nf fail (see $tmp/agree)"
    set np [llength [lsearch -all -regexp $filt { pass$}]]
    set nf [llength [lsearch -all -regexp $filt { FAIL$}]]
    check agreement_filter_rows_$c [expr {$np == 4 && $nf == 0}] \
        "$np of 4 filter rows (passband, fc, HD3, cubic sign) pass, $nf fail (see $tmp/agree)"
}
check agreement_exit_code [expr {$rc == 0}] "agree.tcl exited $rc"

# 6. planted fault: the flipped cubic must fail the agreement, on the cell's two sign rows (the
#    filter rows run lpf3_elliptic.va, which the gm_cell copy does not touch, and must still pass)
lassign [run tclsh tcl/agree.tcl -corners tt_27_1v80 -model tests/cases/gm_cell_cubic_flipped.va -out $tmp/agree_fault] rc out
puts $out
set lines [split $out \n]
set signfail [llength [lsearch -all -regexp $lines {cubic sign: .* FAIL$}]]
set hd3row [lsearch -inline -regexp $lines {^tt_27_1v80 +HD3 i\(outp\)}]
set otherfail [llength [lsearch -all -regexp $lines {^tt_27_1v80 (?!.*cubic sign).* FAIL$}]]
check planted_cubic_flip_fails_agreement [expr {$rc != 0}] "agree.tcl exited 0 with the flipped model"
check planted_cubic_flip_caught_by_sign [expr {$signfail == 2 && $otherfail == 0}] \
    "$signfail sign rows failed, $otherfail other rows failed"
check planted_cubic_flip_hd3_db_blind [string match "* pass" $hd3row] \
    "HD3 row did not pass with the flipped model ('$hd3row'): the sign rows are then not what caught it"

exit [expr {$fails > 0}]
