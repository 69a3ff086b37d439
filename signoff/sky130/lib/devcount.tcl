# Device classes of a SPICE netlist, counted independently of netgen: per kit model, the number of
# gates (fingers) and the total width. Extraction can drop a whole class without a word (the native
# nfet_03v3_nvt and the res_xhigh_po vanished from one test cell), and netgen, given the same loss
# on a matching pair, cannot see it; the count against the schematic does.
#   schematic: one line per device, n = m*nf, W = w*m (w is the total width when nf > 1 under the
#              kit's ngbehavior=hsa; nf and m default to 1)
#   layout:    ext2spice writes one line per finger with that finger's w (ad/as/pd/ps beside it),
#              so the same formulas hold (nf absent, m absent or 1)
#   sizes are read as written: both sides in um (the kit lib's scale=1u); a side in SI units
#   (w=2u) would differ and fail, loudly
# Hierarchy is expanded from the top cell: an instance of a .subckt of the file counts its devices
# times its m. A reference to neither a .subckt of the file nor a kit model is an error.

namespace eval dev {}

# SPICE number with its scale suffix (1.5u, 10meg, 2e-6); "" when not a number.
proc dev::num {s} {
    set s [string tolower [string trim $s "{}'\" "]]
    if {[regexp {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*$} $s -> v suf]} {
        set mult [dict get {"" 1 t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18} $suf]
        return [expr {$v * $mult}]
    }
    return ""
}

# Logical lines of a netlist (continuations joined, comments dropped, lower case), .include
# followed relative to the including file.
proc dev::lines {file} {
    if {![file readable $file]} { error "netlist not found: $file" }
    set h [open $file]; set text [read $h]; close $h
    set out {}
    foreach raw [split $text \n] {
        set l [string trim $raw]
        if {$l eq "" || [string index $l 0] eq "*"} continue
        regsub {\s(\$|;).*$} $l "" l
        set l [string tolower $l]
        if {[string index $l 0] eq "+"} {
            if {[llength $out]} { lset out end "[lindex $out end] [string range $l 1 end]" }
            continue
        }
        if {[regexp {^\.inc(lude)?\s+(\S+)} $l -> - inc]} {
            set inc [string trim $inc "\"'"]
            if {[file pathtype $inc] ne "absolute"} { set inc [file join [file dirname $file] $inc] }
            lappend out {*}[dev::lines $inc]
            continue
        }
        lappend out $l
    }
    return $out
}

# dict subckt -> list of {kind target params}; kind X (instance or kit device) or M (mosfet line);
# other element letters (R C L D V I E G F H B ...) are counted under "other" (parasitics in PEX).
proc dev::parse {file} {
    set cells [dict create]
    set cur ""
    foreach l [dev::lines $file] {
        regsub -all {\s*=\s*} $l "=" l
        set tok [regexp -all -inline {\S+} $l]
        set first [lindex $tok 0]
        if {$first eq ".subckt"} { set cur [lindex $tok 1]; dict set cells $cur {}; continue }
        if {$first eq ".ends"} { set cur ""; continue }
        if {$cur eq "" || [string index $first 0] eq "."} continue
        set pos {}; set par [dict create]
        foreach t [lrange $tok 1 end] {
            if {[regexp {^([a-z_][a-z0-9_]*)=(.*)$} $t -> k v]} { dict set par $k $v } else { lappend pos $t }
        }
        switch -- [string index $first 0] {
            x { dict lappend cells $cur [list X [lindex $pos end] $par $first] }
            m { dict lappend cells $cur [list X [lindex $pos 4] $par $first] }
            default { dict lappend cells $cur [list O [string index $first 0] $par $first] }
        }
    }
    return $cells
}

proc dev::param {par k default} {
    if {![dict exists $par $k]} { return $default }
    set v [dev::num [dict get $par $k]]
    if {$v eq ""} { error "parameter $k='[dict get $par $k]' is not a number" }
    return $v
}

proc dev::is_mos {model} { return [regexp {fet} $model] }

# dict model -> {n N w W l L hasw hasl}; other elements (R, C, ...) under "other_<letter>".
# MODELS: the kit device names (those of the netgen setup, dev::tolerances); a reference to a
# name that is neither among them nor a .subckt of the file is an error (a misspelt model must
# not be counted as a class of its own).
proc dev::count {file top models} {
    set cells [dev::parse $file]
    set top [string tolower $top]
    if {![dict exists $cells $top]} { error "$file has no .subckt $top" }
    set acc [dict create]
    dev::walk $cells $top 1 acc {} $file $models
    return $acc
}

proc dev::walk {cells name mult accvar stack file models} {
    upvar 1 $accvar acc
    if {$name in $stack} { error "$file: recursive subckt $name" }
    foreach e [dict get $cells $name] {
        lassign $e kind target par inst
        if {$kind eq "O"} {
            dict incr acc other_$target $mult
            continue
        }
        set m [expr {$mult * [dev::param $par m 1]}]
        if {[dict exists $cells $target]} {
            dev::walk $cells $target $m acc [concat $stack $name] $file $models
        } elseif {$target in $models} {
            set nf [dev::param $par nf 1]
            set n [expr {[dev::is_mos $target] ? $m * $nf : $m}]
            set w [dev::param $par w ""]
            set l [dev::param $par l ""]
            if {![dict exists $acc $target]} { dict set acc $target [dict create n 0 w 0.0 hasw 0 l 0.0 hasl 0] }
            dict set acc $target n [expr {[dict get $acc $target n] + $n}]
            if {$w ne ""} {
                dict set acc $target w [expr {[dict get $acc $target w] + $w * $m}]
                dict set acc $target hasw 1
            }
            if {$l ne ""} {
                dict set acc $target l [expr {[dict get $acc $target l] + $l * $m}]
                dict set acc $target hasl 1
            }
        } else {
            error "$file: $inst in $name refers to '$target', neither a .subckt of the file nor a kit device of the netgen setup"
        }
    }
}

# netgen's relative property tolerances from the kit setup file: dict model -> {w tol l tol ...}.
# The setup builds a device list (set devices {}; lappend devices NAME) and then sets
#   property "-circuit1 $dev" tolerance {w 0.01} {l 0.01}
# for each name of the list.
proc dev::tolerances {setup} {
    set h [open $setup]; set text [read $h]; close $h
    set tol [dict create]; set devs {}
    foreach l [split $text \n] {
        if {[regexp {^\s*set\s+devices\s+\{\}} $l]} { set devs {} }
        if {[regexp {^\s*lappend\s+devices\s+(.+)$} $l -> names]} { lappend devs {*}$names }
        if {[regexp {property\s+"-circuit1 \$dev"\s+tolerance\s+(.*)$} $l -> pairs]} {
            foreach d $devs { foreach p $pairs { dict set tol $d [lindex $p 0] [lindex $p 1] } }
        }
    }
    return $tol
}

# netgen's measure of a property difference: relative to the mean of the two values.
proc dev::delta {a b} {
    if {$a == $b} { return 0.0 }
    return [expr {2.0 * abs($a - $b) / (abs($a) + abs($b))}]
}

# Compare the kit classes of two counts. Rows {model nS nL WS WL verdict}; verdict ok, or what
# differs. The gate count must be equal; the total W (total L for resistors, which carry no w)
# within netgen's tolerance of that model in the kit setup, measured as netgen does, when both
# sides give it. Non-kit elements ("other_*", e.g. PEX parasitics) are not compared.
proc dev::compare {sch lay tols} {
    set rows {}
    set none {n 0 w 0.0 hasw 0 l 0.0 hasl 0}
    set models [lsort -unique [concat [dict keys $sch] [dict keys $lay]]]
    foreach mdl $models {
        if {[string match other_* $mdl]} continue
        set s [expr {[dict exists $sch $mdl] ? [dict get $sch $mdl] : $none}]
        set y [expr {[dict exists $lay $mdl] ? [dict get $lay $mdl] : $none}]
        set ns [dict get $s n]; set nl [dict get $y n]
        set size w
        if {![dict get $s hasw] && ![dict get $y hasw]} { set size l }
        set qs [dict get $s $size]; set ql [dict get $y $size]
        set t 0.0
        if {[dict exists $tols $mdl $size]} { set t [dict get $tols $mdl $size] }
        set v ok
        if {![dict exists $sch $mdl]} {
            set v "not in the schematic"
        } elseif {![dict exists $lay $mdl]} {
            set v "missing from the layout"
        } elseif {$ns != $nl} {
            set v "gates differ"
        } elseif {[dict get $s has$size] && [dict get $y has$size] && [dev::delta $qs $ql] > $t + 1e-12} {
            set v [format "total %s differs by %.3g %% (tolerance %g %%)" [string toupper $size] \
                [expr {100.0 * [dev::delta $qs $ql]}] [expr {100.0 * $t}]]
        } elseif {[dict get $s has$size] != [dict get $y has$size]} {
            set v "[string toupper $size] given on one side only"
        }
        lappend rows [list $mdl [dev::fmt $ns] [dev::fmt $nl] [string toupper $size] [dev::fmt $qs] [dev::fmt $ql] $v]
    }
    return $rows
}
proc dev::fmt {x} { return [string trimright [string trimright [format %.6f $x] 0] .] }

# The class check of a layout netlist against its schematic: {ok reason rows}.
proc dev::check {cell layout schematic setup} {
    set tols [dev::tolerances $setup]
    set lay [dev::count $layout $cell [dict keys $tols]]
    set sch [dev::count $schematic $cell [dict keys $tols]]
    set rows [dev::compare $sch $lay $tols]
    set bad {}
    foreach r $rows {
        if {[lindex $r end] ne "ok"} { lappend bad "[lindex $r 0] [lindex $r end] (schematic [lindex $r 1] gates, layout [lindex $r 2])" }
    }
    if {[llength $rows] == 0} { lappend bad "no kit device on either side" }
    set ok [expr {[llength $bad] == 0}]
    set reason [expr {$ok ? "[llength $rows] device classes equal" : [join $bad "; "]}]
    return [list $ok $reason $rows]
}

# Table lines of a check: class, gates and size of both sides, verdict.
proc dev::tsv {rows} {
    set t "class\tgates_schematic\tgates_layout\tsize\tsize_schematic\tsize_layout\tverdict\n"
    foreach r $rows { append t "[join $r \t]\n" }
    return $t
}
