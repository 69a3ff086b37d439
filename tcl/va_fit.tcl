# Least-squares helpers for the Verilog-A parameter extraction (tcl/va_extract.tcl) and the
# parameter files it writes (veriloga/params/<corner>.tsv). Plain Tcl: the fits are small (a few
# unknowns, a few hundred points), solved by normal equations with column scaling.

namespace eval vafit {}

# Solve the square system M x = r by Gaussian elimination with partial pivoting.
proc vafit::solve {M r} {
    set n [llength $r]
    for {set i 0} {$i < $n} {incr i} { lset M $i [concat [lindex $M $i] [lindex $r $i]] }
    for {set c 0} {$c < $n} {incr c} {
        set p $c
        for {set i [expr {$c + 1}]} {$i < $n} {incr i} {
            if {abs([lindex $M $i $c]) > abs([lindex $M $p $c])} { set p $i }
        }
        if {abs([lindex $M $p $c]) < 1e-300} { error "singular least-squares system (column $c)" }
        if {$p != $c} { set t [lindex $M $p]; lset M $p [lindex $M $c]; lset M $c $t }
        set piv [lindex $M $c $c]
        for {set i 0} {$i < $n} {incr i} {
            if {$i == $c} continue
            set f [expr {[lindex $M $i $c] / $piv}]
            if {$f == 0} continue
            set row [lindex $M $i]
            for {set j $c} {$j <= $n} {incr j} {
                lset row $j [expr {[lindex $row $j] - $f * [lindex $M $c $j]}]
            }
            lset M $i $row
        }
    }
    set x {}
    for {set i 0} {$i < $n} {incr i} { lappend x [expr {[lindex $M $i $n] / [lindex $M $i $i]}] }
    return $x
}

# Linear least squares: rows is a list of {a1 .. an}, b the right-hand sides, w optional weights.
# Columns are scaled to unit RMS before the normal equations so that mixed units (V, V^3, V^5,
# Hz, Hz^2) do not ruin the conditioning.
proc vafit::lsq {rows b {w {}}} {
    set n [llength [lindex $rows 0]]
    if {$w eq ""} { set w [lrepeat [llength $b] 1.0] }
    set sc {}
    for {set j 0} {$j < $n} {incr j} {
        set s 0.0
        foreach row $rows { set s [expr {$s + [lindex $row $j] ** 2}] }
        lappend sc [expr {$s > 0 ? sqrt($s / [llength $rows]) : 1.0}]
    }
    set M [lrepeat $n [lrepeat $n 0.0]]; set r [lrepeat $n 0.0]
    foreach row $rows bi $b wi $w {
        set a {}
        foreach x $row s $sc { lappend a [expr {$x / $s}] }
        for {set i 0} {$i < $n} {incr i} {
            set ai [expr {$wi * [lindex $a $i]}]
            lset r $i [expr {[lindex $r $i] + $ai * $bi}]
            for {set j 0} {$j < $n} {incr j} {
                lset M $i $j [expr {[lindex $M $i $j] + $ai * [lindex $a $j]}]
            }
        }
    }
    set x [vafit::solve $M $r]
    return [lmap xi $x s $sc { expr {$xi / $s} }]
}

# Polynomial with the given powers, fitted to (xs, ys): returns the coefficients in power order.
proc vafit::poly {xs ys powers} {
    set rows [lmap x $xs { lmap p $powers { expr {double($x) ** $p} } }]
    return [vafit::lsq $rows $ys]
}

proc vafit::polyval {coef powers x} {
    set y 0.0
    foreach c $coef p $powers { set y [expr {$y + $c * double($x) ** $p}] }
    return $y
}

# Largest absolute residual of a polynomial fit.
proc vafit::maxres {xs ys coef powers} {
    set m 0.0
    foreach x $xs y $ys { set m [expr {max($m, abs($y - [vafit::polyval $coef $powers $x]))}] }
    return $m
}

# Transadmittance Y(jw) = g0 (1 + s/wz) / (1 + s/wp) + s cf, fitted to complex samples
# (f, yre, yim). Linear in (g0, d1 = g0/wz + cf, d2 = cf/wp, a = 1/wp) after multiplying by
# (1 + s a) (Levy); Sanathanan-Koerner iterations reweight by 1/|1 + s a_prev| so that the fit
# minimises the true error. Returns a dict g0 fp fz cf (Hz, F); fz < 0 is a right-half-plane zero.
proc vafit::pz {fs yr yi {iter 6}} {
    set a 0.0
    for {set k 0} {$k < $iter} {incr k} {
        set rows {}; set b {}; set w {}
        foreach f $fs re $yr im $yi {
            set om [expr {2 * acos(-1) * $f}]
            set wt [expr {1.0 / (1.0 + ($om * $a) ** 2)}]
            # real part:  re - om*a*(-im)... : Y (1 + j om a) = g0 + j om d1 - om^2 d2
            #   Re: re - om a im = g0 - om^2 d2   ->  g0 - om^2 d2 + om im a = re
            #   Im: im + om a re = om d1          ->  om d1 - om re a = im
            lappend rows [list 1.0 0.0 [expr {-$om * $om}] [expr {$om * $im}]]
            lappend b $re; lappend w $wt
            lappend rows [list 0.0 $om 0.0 [expr {-$om * $re}]]
            lappend b $im; lappend w $wt
        }
        lassign [vafit::lsq $rows $b $w] g0 d1 d2 a
    }
    if {$a <= 0} { error "pole/zero fit: no left-half-plane pole (1/wp = $a)" }
    set wp [expr {1.0 / $a}]
    set cf [expr {$d2 * $wp}]
    set gz [expr {$d1 - $cf}]
    set fz [expr {$gz == 0 ? 1e30 : $g0 / $gz / (2 * acos(-1))}]
    return [dict create g0 $g0 fp [expr {$wp / (2 * acos(-1))}] fz $fz cf $cf]
}

# Evaluate the fitted transadmittance at f: returns {re im}.
proc vafit::pzval {m f} {
    set s [expr {2 * acos(-1) * $f}]
    set wp [expr {2 * acos(-1) * [dict get $m fp]}]
    set wz [expr {2 * acos(-1) * [dict get $m fz]}]
    # (1 + j s/wz) / (1 + j s/wp) = (1 + j x)(1 - j y) / (1 + y^2)
    set x [expr {$s / $wz}]; set y [expr {$s / $wp}]
    set d [expr {1 + $y * $y}]
    set g0 [dict get $m g0]
    set re [expr {$g0 * (1 + $x * $y) / $d}]
    set im [expr {$g0 * ($x - $y) / $d + $s * [dict get $m cf]}]
    return [list $re $im]
}

# Read a wrdata file written with wr_singlescale and wr_vecnames: returns a list of columns.
proc vafit::read_cols {file ncol} {
    if {![file exists $file]} { error "data file $file missing" }
    set f [open $file]; set lines [split [string trim [read $f]] \n]; close $f
    set cols [lrepeat $ncol {}]
    foreach l [lrange $lines 1 end] {
        if {[llength $l] != $ncol} { error "$file: line '$l' has [llength $l] columns, expected $ncol" }
        for {set j 0} {$j < $ncol} {incr j} {
            set v [lindex $l $j]
            if {![string is double -strict $v]} { error "$file: '$v' is not a number" }
            lset cols $j [concat [lindex $cols $j] [list $v]]
        }
    }
    if {[llength [lindex $cols 0]] < 3} { error "$file: fewer than 3 data rows" }
    return $cols
}

# Parameter files: lines "name<TAB>value<TAB>unit<TAB>meaning", '#' comments. Returns a dict.
proc vafit::read_params {file} {
    if {![file readable $file]} { error "parameter file $file not found (run make va-extract)" }
    set f [open $file]; set d [dict create]
    foreach line [split [read $f] \n] {
        if {[string match "#*" $line] || [string trim $line] eq ""} continue
        set fields [split $line \t]
        set v [lindex $fields 1]
        if {![string is double -strict $v]} { close $f; error "$file: '[lindex $fields 0]' = '$v' is not a number" }
        dict set d [lindex $fields 0] $v
    }
    close $f
    return $d
}

# The header lines "# sha256 <file> <hash>" of a parameter file: {file hash ...}.
proc vafit::read_hashes {file} {
    set f [open $file]; set h {}
    foreach line [split [read $f] \n] {
        if {[regexp {^# sha256 (\S+) ([0-9a-f]+)} $line -> p x]} { lappend h $p $x }
    }
    close $f
    return $h
}

proc vafit::sha256 {file} { lindex [exec sha256sum $file] 0 }

# Linear least squares with equality constraints E x = d (rows of E, values d): the KKT system
# of the column-scaled normal equations (each constraint row scaled to unit length).
proc vafit::lsq_eq {rows b E d} {
    set n [llength [lindex $rows 0]]
    set sc {}
    for {set j 0} {$j < $n} {incr j} {
        set s 0.0
        foreach row $rows { set s [expr {$s + [lindex $row $j] ** 2}] }
        lappend sc [expr {$s > 0 ? sqrt($s / [llength $rows]) : 1.0}]
    }
    set N [expr {$n + [llength $E]}]
    set M [lrepeat $N [lrepeat $N 0.0]]; set r [lrepeat $N 0.0]
    foreach row $rows bi $b {
        set a [lmap x $row s $sc { expr {$x / $s} }]
        for {set i 0} {$i < $n} {incr i} {
            lset r $i [expr {[lindex $r $i] + [lindex $a $i] * $bi}]
            for {set j 0} {$j < $n} {incr j} {
                lset M $i $j [expr {[lindex $M $i $j] + [lindex $a $i] * [lindex $a $j]}]
            }
        }
    }
    set k $n
    foreach e $E di $d {
        set es [lmap x $e s $sc { expr {$x / $s} }]
        set nn [expr {sqrt([::tcl::mathop::+ {*}[lmap x $es { expr {$x * $x} }]])}]
        for {set j 0} {$j < $n} {incr j} {
            lset M $k $j [expr {[lindex $es $j] / $nn}]
            lset M $j $k [expr {[lindex $es $j] / $nn}]
        }
        lset r $k [expr {$di / $nn}]
        incr k
    }
    set x [vafit::solve $M $r]
    return [lmap xi [lrange $x 0 [expr {$n - 1}]] s $sc { expr {$xi / $s} }]
}

# Value at x of the curve through (xs, ys) (sorted xs): 4-point Lagrange interpolation.
proc vafit::interp {xs ys x} {
    set n [llength $xs]
    set i 0
    while {$i < $n - 2 && $x > [lindex $xs [expr {$i + 1}]]} { incr i }
    set i0 [expr {max(0, min($n - 4, $i - 1))}]
    set s 0.0
    for {set j $i0} {$j < $i0 + 4} {incr j} {
        set L 1.0
        for {set k $i0} {$k < $i0 + 4} {incr k} {
            if {$k != $j} { set L [expr {$L * ($x - [lindex $xs $k]) / ([lindex $xs $j] - [lindex $xs $k])}] }
        }
        set s [expr {$s + $L * [lindex $ys $j]}]
    }
    return $s
}

# Sine coefficient of the third harmonic of y(A sin t) for the curve (xs, ys): (1/pi) int y sin 3t.
proc vafit::h3 {xs ys A {n 720}} {
    set s 0.0
    for {set k 0} {$k < $n} {incr k} {
        set t [expr {2 * acos(-1) * $k / $n}]
        set s [expr {$s + [vafit::interp $xs $ys [expr {$A * sin($t)}]] * sin(3 * $t)}]
    }
    return [expr {2.0 * $s / $n}]
}

# Ratio r(f) = r0 + k (j f/fq)/(1 + j f/fq) with r0 given (the static ratio), fitted to complex
# samples (f, rr, ri) (Levy: with r' = r - r0, r' = j f c - j f b r', linear in b = 1/fq, c = k b).
# Returns a dict r0 k fq.
proc vafit::hp1 {fs rr ri r0} {
    set rows {}; set b {}
    foreach f $fs x $rr y $ri {
        set x [expr {$x - $r0}]
        # Re: x = f y b ; Im: y = f c - f x b
        lappend rows [list [expr {$f * $y}] 0.0]; lappend b $x
        lappend rows [list [expr {-$f * $x}] $f]; lappend b $y
    }
    lassign [vafit::lsq $rows $b] bb c
    if {$bb <= 0} { error "high-pass fit: no pole (1/fq = $bb)" }
    return [dict create r0 $r0 k [expr {$c / $bb}] fq [expr {1.0 / $bb}]]
}
proc vafit::hp1val {m f} {
    set x [expr {$f / [dict get $m fq]}]
    # j x / (1 + j x) = (x^2 + j x) / (1 + x^2)
    set d [expr {1 + $x * $x}]
    list [expr {[dict get $m r0] + [dict get $m k] * $x * $x / $d}] [expr {[dict get $m k] * $x / $d}]
}
