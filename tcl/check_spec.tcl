#!/usr/bin/env tclsh
# Hold the measured figures of the gm_unit benches against the spec table, corner by corner.
# Prints one table: parameter, brief figure, limit in force, measured value per corner, worst-case
# margin (with its corner) and the status of the row, and writes a markdown copy.
#   PASS/FAIL  rows measured here; FAIL if any corner asked for misses the limit or lacks the figure
#   pending    rows that need the tuning loop, the filter or the layout (shown, never passed)
#   report     report rows (no limit)
# Exit 1 on any FAIL row, a missing bench result or figure, a bad corner name or a malformed row.
#
# usage: check_spec.tcl -dir DIR ?-corners all|ci|"c1 c2 .."? ?-md FILE? ?-status FILE? ?-figs FILE?
#                       ?-spec spec/sky130.tsv? ?-conditions spec/conditions.tsv?
# -status: "id status worst-margin corner" a row; -figs: "id how limit corner value margin" a row and
# corner (value MISSING, margin - where none), for tcl/check_pex.tcl's side-by-side table.
#        check_spec.tcl -list all|ci|typ ?-conditions FILE?      (print the corner names, for make)
# DIR holds one folder per corner (DIR/<corner>/<bench>.tsv, "name value" lines, from corner.tcl).
source [file join [file dirname [info script]] lib spice.tcl]
set root [file dirname [file dirname [file normalize [info script]]]]

set opt [dict create -dir "" -corners all -md "" -status "" -figs "" -list "" \
             -spec [file join $root spec sky130.tsv] -conditions [file join $root spec conditions.tsv]]
set args $argv
while {[llength $args]} {
    set args [lassign $args k]
    if {![dict exists $opt $k]} { spice::die "unknown option '$k'" }
    if {![llength $args]} { spice::die "option $k needs a value" }
    set args [lassign $args v]; dict set opt $k $v
}

# ---- tables -----------------------------------------------------------------------------------
proc read_tsv {file ncols} {
    if {![file readable $file]} { spice::die "table $file not readable" }
    set f [open $file]; set lines [split [string trimright [read $f] \n] \n]; close $f
    set rows {}; set n 0
    foreach l $lines {
        incr n
        if {$n == 1 || [string trim $l] eq "" || [string match #* $l]} { continue }
        set r [split $l \t]
        if {[llength $r] != $ncols} {
            spice::die "$file line $n: malformed row ([llength $r] tab-separated fields, expected $ncols): '$l'"
        }
        lappend rows [concat $n $r]
    }
    return $rows
}

set cond [dict create]
foreach r [read_tsv [dict get $opt -conditions] 4] {
    lassign $r n key value; dict set cond $key $value
}
foreach k {corner_set corner_typ ci_corners vdd_local_max supply} {
    if {![dict exists $cond $k]} { spice::die "[dict get $opt -conditions]: no '$k' row" }
}
# corner_set "{tt ss ff sf fs} x {0, 27, 70 C} x {1.71, 1.80, 1.89 V}" -> tt_0_1v71 ...
proc corner_set {text} {
    if {![regexp {^\{([^\}]*)\} x \{([^\}]*)\} x \{([^\}]*)\}$} $text -> secs temps sups]} {
        spice::die "conditions corner_set '$text' is not '{sections} x {temps C} x {supplies V}'"
    }
    set temps [regsub -all {[^-0-9 ]} [string map {, " "} $temps] ""]
    set sups [regsub -all {[^0-9. ]} [string map {, " "} $sups] ""]
    set out {}
    foreach s $secs { foreach t $temps { foreach v $sups { lappend out ${s}_${t}_[string map {. v} [format %.2f $v]] } } }
    return $out
}
set all_corners [corner_set [dict get $cond corner_set]]
set typ [dict get $cond corner_typ]
if {[dict get $opt -list] ne ""} {
    switch -- [dict get $opt -list] {
        all { puts [join $all_corners " "] }
        ci  { puts [dict get $cond ci_corners] }
        typ { puts $typ }
        default { spice::die "-list takes all, ci or typ" }
    }
    exit 0
}
switch -- [dict get $opt -corners] {
    all { set corners $all_corners }
    ci  { set corners [dict get $cond ci_corners] }
    default { set corners [dict get $opt -corners] }
}
foreach c $corners { spice::parse_corner $c }
if {[dict get $opt -dir] eq ""} { spice::die "usage: check_spec.tcl -dir DIR ?-corners all|ci|LIST? ?-md FILE?" }
set dir [dict get $opt -dir]

# Local-rail headroom (derived row): the highest lock rail is the lowest supply less the pass-device
# dropout; both from conditions.tsv (vdd_local_max "1.65 V", supply "... (1.71, 1.80, 1.89 V) ...").
if {![regexp {^([0-9.]+) V} [dict get $cond vdd_local_max] -> vlmax]} {
    spice::die "conditions vdd_local_max '[dict get $cond vdd_local_max]' is not 'N V'"
}
if {![regexp {\(([0-9., ]+) V\)} [dict get $cond supply] -> supl]} {
    spice::die "conditions supply '[dict get $cond supply]' lists no supplies in '(a, b, c V)'"
}
set vsmin [tcl::mathfunc::min {*}[string map {, " "} $supl]]
set dropout [expr {$vsmin - $vlmax}]

# ---- spec rows and how each is measured ----------------------------------------------------------
# fig: the bench figure; how: check | pending | report; xf: transform of the figure before the limit
set pend_tune  "needs tune_loop"
set pend_filt  "held by tcl/check_lpf3.tcl (make lpf3): the filter block"
set rowmap [dict create \
    gm_locked         [list fig gm_lock how pending note "held by tcl/check_tune.tcl (make tune): real tune_loop; here the ideal-lock emulation"] \
    gm_R_track        [list how pending note "held by tcl/check_tune.tcl (make tune, R/C sections)"] \
    gm_untuned_spread [list fig gm_untuned how report xf spread note "fixed rail = $typ lock rail; % from $typ"] \
    i_unit            [list fig i_unit how check] \
    gm_f3db           [list fig gm_f3db how check] \
    hd3               [list fig hd3 how check] \
    cmrr              [list fig cmrr how check note "per output, i(outp)"] \
    cm_err            [list fig cm_err how check xf abs note "|output CM - CM ground|"] \
    fc                [list how pending note $pend_filt] \
    ripple            [list how pending note $pend_filt] \
    rej_2fc           [list how pending note $pend_filt] \
    psrr              [list how pending note "$pend_filt (corners and Monte Carlo)"] \
    noise             [list how pending note $pend_filt] \
    area              [list how pending note "needs the layout"] \
    agree_passband    [list how pending note "held by tcl/agree.tcl (make va-agree)"] \
    agree_fc          [list how pending note "held by tcl/agree.tcl (make va-agree)"] \
    agree_hd3         [list how pending note "held by tcl/agree.tcl (make va-agree)"]]
# rows not in the spec table: the lock-rail headroom is held (a limit from conditions.tsv), the
# others are reported beside it
set extra [list \
    [list vl_lock "lock rail (local rail at gm = 250 uA/V)" V max "[format %.2f $vlmax] at [format %.2f $vsmin] V" vsup "" \
         [list fig vl_lock how check note "limit VDD - dropout; [format %.2f $vlmax] V at [format %.2f $vsmin] V (conditions vdd_local_max)"]] \
    [list gm_rail "gm at the rail in force (own lock; a planted fault: the good cell's lock)" uA/V range "(gm_locked)" "(gm_locked)" "" \
         [list fig gm_lf how check note "gm_locked limits; in the planted-fault runs the cell sits on the good cell's lock rail"]] \
    [list f3db_in_sweep "-3 dB point inside the 20 GHz sweep (0: gm_f3db is the lower bound 20)" - report - report "" [list fig f3db_in_sweep how report]] \
    [list gm_cm "CM transconductance per output" uA/V report - report "" [list fig gm_cm how report note "1 MHz"]] \
    [list hd2 "HD2 of i(outp)" dBc report - report "" [list fig hd2 how report]] \
    [list i_replica "CM replica current from the local rail" uA report - report "" [list fig i_replica how report note "one per filter"]] \
    [list vcmg "CM ground" V report - report "" [list fig vcmg how report]] \
    [list i_nin "input NMOS M2 current at vid = 0" uA report - report "" [list fig i_nin how report]] \
    [list i_pin "input PMOS M3 current at vid = 0" uA report - report "" [list fig i_pin how report]] \
    [list vn_unit "input-referred noise of one unit, 10 MHz" nV/rtHz report - report "" [list fig vn_unit how report note "the filter's noise row: lpf3"]]]

set rows {}
foreach r [read_tsv [dict get $opt -spec] 8] {
    lassign $r n id par unit sense brief limit conds reason
    if {![dict exists $rowmap $id]} {
        spice::die "[dict get $opt -spec] line $n: row '$id' has no bench or pending entry in check_spec.tcl"
    }
    set m [dict get $rowmap $id]
    if {[dict get $m how] eq "check"} {
        switch -- $sense {
            min - max { if {![string is double -strict $limit]} { spice::die "[dict get $opt -spec] line $n: malformed row '$id': limit '$limit' is not a number" } }
            range { if {![regexp {^(-?[0-9.]+)\.\.(-?[0-9.]+)$} $limit]} { spice::die "[dict get $opt -spec] line $n: malformed row '$id': limit '$limit' is not LO..HI" } }
            default { spice::die "[dict get $opt -spec] line $n: malformed row '$id': sense '$sense' cannot be checked" }
        }
    }
    lappend rows [list $id $par $unit $sense $brief $limit $m]
}
foreach e $extra {
    lassign $e id par unit sense brief limit - m
    # gm_rail is held to the gm_locked limit of the spec table, not to a number of its own
    if {$id eq "gm_rail"} {
        foreach r $rows { if {[lindex $r 0] eq "gm_locked"} { set limit [lindex $r 5]; set brief [lindex $r 4] } }
    }
    lappend rows [list $id $par $unit $sense $brief $limit $m]
}

# ---- measured figures ------------------------------------------------------------------------------
set benches {gm_lock gm_iunit gm_hd3 gm_ac gm_cmrr gm_cmerr gm_untuned gm_noise}
set errors {}
proc read_results {file} {
    set f [open $file]; set res [dict create]; set n 0
    foreach l [split [read $f] \n] {
        incr n
        if {[string trim $l] eq ""} { continue }
        if {[llength $l] != 2 || ![spice::finite [lindex $l 1]]} {
            close $f; spice::die "$file line $n: malformed result row '$l' (expected 'name number')"
        }
        dict set res [lindex $l 0] [lindex $l 1]
    }
    close $f
    return $res
}
proc load_corner {c} {
    global dir benches errors
    set res [dict create]
    foreach b $benches {
        set file [file join $dir $c $b.tsv]
        if {![file exists $file]} {
            lappend errors "missing bench result $file (corner $c, bench $b)"; continue
        }
        set res [dict merge $res [read_results $file]]
    }
    return $res
}
set meas [dict create]
foreach c $corners { dict set meas $c [load_corner $c] }
if {[dict exists $meas $typ]} { set typres [dict get $meas $typ] } else { set typres [load_corner $typ] }
set gtyp ""
if {[dict exists $typres gm_untuned]} { set gtyp [dict get $typres gm_untuned] }

# ---- evaluate ------------------------------------------------------------------------------------
proc fmt {v} {
    if {![string is double -strict $v]} { return $v }
    set a [expr {abs($v)}]
    if {$a >= 100} { return [format %.1f $v] } elseif {$a >= 1} { return [format %.2f $v] } \
    elseif {$a >= 0.01 || $a == 0} { return [format %.3f $v] } else { return [format %.2e $v] }
}
set table {}
set nfail 0; set npass 0
set status_lines {}; set fig_lines {}
foreach r $rows {
    lassign $r id par unit sense brief limit m
    set how [dict get $m how]
    set note [expr {[dict exists $m note] ? [dict get $m note] : ""}]
    set vals {}; set worst ""; set wc ""; set missing {}
    set limtxt [expr {$limit eq "vsup" ? "VDD-[format %.2f $dropout]" : $limit}]
    foreach c $corners {
        if {![dict exists $m fig]} { lappend vals "-"; continue }
        set fig [dict get $m fig]
        if {![dict exists $meas $c $fig]} { lappend vals "MISSING"; lappend missing $c; lappend fig_lines "$id\t$how\t$limtxt\t$c\tMISSING\t-"; continue }
        set v [dict get $meas $c $fig]
        if {[dict exists $m xf]} {
            switch -- [dict get $m xf] {
                abs { set v [expr {abs($v)}] }
                spread {
                    if {$gtyp eq ""} { lappend vals "MISSING"; lappend missing $c; lappend fig_lines "$id\t$how\t$limtxt\t$c\tMISSING\t-"; continue }
                    set v [expr {($v/$gtyp - 1)*100}]
                }
            }
        }
        lappend vals [fmt $v]
        if {$how ne "check"} { lappend fig_lines "$id\t$how\t$limtxt\t$c\t$v\t-"; continue }
        lassign [spice::parse_corner $c] - - vsup
        switch -- $sense {
            min { set mg [expr {$v - $limit}] }
            max { if {$limit eq "vsup"} { set lim [expr {$vsup - $dropout}] } else { set lim $limit }
                  set mg [expr {$lim - $v}] }
            range { regexp {^(-?[0-9.]+)\.\.(-?[0-9.]+)$} $limit -> lo hi
                    set mg [expr {min($v - $lo, $hi - $v)}] }
        }
        lappend fig_lines "$id\t$how\t$limtxt\t$c\t$v\t$mg"
        if {$worst eq "" || $mg < $worst} { set worst $mg; set wc $c }
    }
    switch -- $how {
        pending { set st pending }
        report  { set st report }
        check {
            if {[llength $missing]} { set st FAIL; lappend errors "row $id: figure '[dict get $m fig]' not measured at [join $missing {, }]" } \
            elseif {$worst < 0} { set st FAIL } else { set st PASS }
            if {$st eq "FAIL"} { incr nfail } else { incr npass }
        }
    }
    set wtxt [expr {$worst eq "" ? "-" : "[fmt $worst] ($wc)"}]
    lappend table [list $id $par $unit $brief $limtxt $vals $wtxt $st $note]
    lappend status_lines "$id\t$st\t[expr {$worst eq {} ? {-} : $worst}]\t$wc"
}

# ---- print -----------------------------------------------------------------------------------------
set hdr [concat {id parameter unit brief limit} $corners {worst-margin status note}]
set lines [list $hdr]
foreach t $table {
    lassign $t id par unit brief lim vals w st note
    lappend lines [concat [list $id $par $unit $brief $lim] $vals [list $w $st $note]]
}
# plain text: columns padded to their widest entry (parameter text cut to keep the table readable)
set widths {}
foreach l $lines {
    set i 0
    foreach x $l {
        set len [string length $x]
        if {$i == 1 && $len > 34} { set len 34 }
        if {$i >= [llength $widths]} { lappend widths $len } elseif {$len > [lindex $widths $i]} { lset widths $i $len }
        incr i
    }
}
foreach l $lines {
    set out {}; set i 0
    foreach x $l {
        if {$i == 1} { set x [string range $x 0 33] }
        if {$i == [llength $l] - 1} { lappend out $x } else { lappend out [format %-*s [lindex $widths $i] $x] }
        incr i
    }
    puts [string trimright [join $out " "]]
}
puts "corners: [join $corners { }]   (sf = n fast/p slow, fs = n slow/p fast in this lib)"
puts "checked rows: $npass pass, $nfail fail; pending rows are neither"

if {[dict get $opt -md] ne ""} {
    set f [open [dict get $opt -md] w]
    puts $f "# gm_unit spec check ([file normalize $dir])\n"
    puts $f "Generated by tcl/check_spec.tcl from [file tail [dict get $opt -spec]] and the bench results."
    puts $f "Corner names: section_temperature_supply; sf = n fast/p slow, fs = n slow/p fast in this lib."
    puts $f "Margins in the row's unit (positive = inside the limit); pending rows are shown, not passed.\n"
    puts $f "| [join $hdr { | }] |"
    puts $f "|[string repeat ---| [llength $hdr]]"
    foreach l [lrange $lines 1 end] { puts $f "| [join $l { | }] |" }
    puts $f "\nChecked rows: $npass pass, $nfail fail."
    foreach e $errors { puts $f "\nERROR: $e" }
    close $f
}
if {[dict get $opt -status] ne ""} {
    set f [open [dict get $opt -status] w]; puts $f [join $status_lines \n]; close $f
}
if {[dict get $opt -figs] ne ""} {
    set f [open [dict get $opt -figs] w]; puts $f [join $fig_lines \n]; close $f
}
foreach e $errors { puts stderr "ERROR: $e" }
if {$nfail || [llength $errors]} { exit 1 }
exit 0
