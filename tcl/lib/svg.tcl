# Small SVG line plots for the datasheet (no plotting package on the machine): log-x or linear-x,
# linear y, a grid, a legend, one polyline per series.
namespace eval svg {}

# svg::plot FILE TITLE XLABEL YLABEL SERIES ?LOGX? ?YMIN YMAX? ?MARKS?
#   SERIES: list of {label colour xs ys}; MARKS: list of {x y label} points drawn as small circles
proc svg::plot {file title xlabel ylabel series {logx 1} {ymin ""} {ymax ""} {marks {}}} {
    set W 720; set H 440; set l 70; set r 20; set t 40; set b 60
    set pw [expr {$W - $l - $r}]; set ph [expr {$H - $t - $b}]
    set xs {}; set ys {}
    foreach s $series { lassign $s - - sx sy; lappend xs {*}$sx; lappend ys {*}$sy }
    set x0 [tcl::mathfunc::min {*}$xs]; set x1 [tcl::mathfunc::max {*}$xs]
    if {$ymin eq ""} { set ymin [expr {floor([tcl::mathfunc::min {*}$ys])}] }
    if {$ymax eq ""} { set ymax [expr {ceil([tcl::mathfunc::max {*}$ys])}] }
    proc ::svg::X {x} [list expr [format {%s + %s*(%s)} $l $pw [expr {$logx ? "(log10(\$x) - log10($x0))/(log10($x1) - log10($x0))" : "(\$x - $x0)/($x1 - $x0)"}]]]
    proc ::svg::Y {y} [list expr [format {%s + %s*(1 - (min(max($y, %s), %s) - %s)/(%s - %s))} $t $ph $ymin $ymax $ymin $ymax $ymin]]
    set o {}
    lappend o "<svg xmlns='http://www.w3.org/2000/svg' width='$W' height='$H' font-family='DejaVu Sans, sans-serif' font-size='12'>"
    lappend o "<rect width='$W' height='$H' fill='white'/>"
    lappend o "<text x='[expr {$W/2}]' y='22' text-anchor='middle' font-size='14'>$title</text>"
    # grid: decades (log) or 10 divisions, y every nice step
    if {$logx} {
        for {set e [expr {int(floor(log10($x0)))}]} {$e <= int(ceil(log10($x1)))} {incr e} {
            foreach m {1 2 5} {
                set x [expr {$m * 10.0**$e}]
                if {$x < $x0 || $x > $x1} continue
                set px [format %.1f [X $x]]
                lappend o "<line x1='$px' y1='$t' x2='$px' y2='[expr {$t + $ph}]' stroke='#ddd'/>"
                lappend o "<text x='$px' y='[expr {$t + $ph + 16}]' text-anchor='middle'>[svg::eng $x]</text>"
            }
        }
    } else {
        for {set i 0} {$i <= 10} {incr i} {
            set x [expr {$x0 + ($x1 - $x0)*$i/10.0}]; set px [format %.1f [X $x]]
            lappend o "<line x1='$px' y1='$t' x2='$px' y2='[expr {$t + $ph}]' stroke='#ddd'/>"
            lappend o "<text x='$px' y='[expr {$t + $ph + 16}]' text-anchor='middle'>[svg::eng $x]</text>"
        }
    }
    set span [expr {$ymax - $ymin}]
    set step [expr {$span > 60 ? 10 : ($span > 20 ? 5 : ($span > 4 ? 1 : ($span > 1 ? 0.2 : 0.05)))}]
    for {set y [expr {ceil($ymin/$step)*$step}]} {$y <= $ymax + 1e-9} {set y [expr {$y + $step}]} {
        set py [format %.1f [Y $y]]
        lappend o "<line x1='$l' y1='$py' x2='[expr {$l + $pw}]' y2='$py' stroke='#ddd'/>"
        lappend o "<text x='[expr {$l - 6}]' y='[expr {$py + 4}]' text-anchor='end'>[format %g [expr {round($y/$step)*$step}]]</text>"
    }
    lappend o "<rect x='$l' y='$t' width='$pw' height='$ph' fill='none' stroke='black'/>"
    lappend o "<text x='[expr {$l + $pw/2}]' y='[expr {$H - 18}]' text-anchor='middle'>$xlabel</text>"
    lappend o "<text x='16' y='[expr {$t + $ph/2}]' text-anchor='middle' transform='rotate(-90 16 [expr {$t + $ph/2}])'>$ylabel</text>"
    set ly [expr {$t + 14}]
    foreach s $series {
        lassign $s label colour sx sy
        set pts {}
        foreach x $sx y $sy { lappend pts "[format %.1f [X $x]] [format %.1f [Y $y]]" }
        lappend o "<path fill='none' stroke='$colour' stroke-width='1.5' d='M [join $pts { L }]'/>"
        # unlabelled series (the grey background corners) get no legend entry
        if {$label eq ""} continue
        lappend o "<line x1='[expr {$l + $pw - 150}]' y1='[expr {$ly - 4}]' x2='[expr {$l + $pw - 130}]' y2='[expr {$ly - 4}]' stroke='$colour' stroke-width='2'/>"
        lappend o "<text x='[expr {$l + $pw - 125}]' y='$ly'>$label</text>"
        incr ly 15
    }
    foreach m $marks {
        lassign $m mx my mlabel
        lappend o "<circle cx='[format %.1f [X $mx]]' cy='[format %.1f [Y $my]]' r='3' fill='black'/>"
        lappend o "<text x='[format %.1f [expr {[X $mx] + 5}]]' y='[format %.1f [expr {[Y $my] - 5}]]'>$mlabel</text>"
    }
    lappend o "</svg>"
    set f [open $file w]; puts $f [join $o \n]; close $f
}
proc svg::eng {x} {
    foreach {m s} {1e9 G 1e6 M 1e3 k} { if {abs($x) >= $m} { return "[format %g [expr {$x/$m}]]$s" } }
    return [format %g $x]
}
