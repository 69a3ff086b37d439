# Shared helpers of the filter (lpf3_elliptic) scripts: the cell files of the block, the capacitor
# parameters written in its netlist, the MIM model fitted by the filter stage, corner names.
source [file join [file dirname [info script]] spice.tcl]

namespace eval lpf3 {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    # cell files of the block, by the placeholder that benches/sky130/lpf3_cells.inc includes them with
    variable cellmap {C_GMUNIT gm_unit C_CMREPLICA cm_replica C_CMFB cm_fb C_INTEGRATOR integrator C_INPUTGM input_gm
                      C_RAILPASS rail_pass C_IBIASREF ibias_ref C_TUNELOOP tune_loop C_VCMGEN vcm_gen
                      C_BIASTOP bias_top C_LPF3 lpf3_elliptic}
}

# Render the cell include into DIR; OVERRIDES is a dict cellname -> file (a planted-fault copy).
proc lpf3::cells {dir {overrides {}}} {
    set subs [dict create]
    foreach {key cell} $lpf3::cellmap {
        set f [file join $lpf3::root cells sky130 $cell.spice]
        if {[dict exists $overrides $cell]} { set f [file normalize [dict get $overrides $cell]] }
        if {![file readable $f]} { spice::die "cell netlist $f not readable" }
        dict set subs $key $f
    }
    dict for {cell f} $overrides {
        if {$cell ni [dict values $lpf3::cellmap]} { spice::die "no cell '$cell' in the block (one of: [dict values $lpf3::cellmap])" }
    }
    set out [file join $dir lpf3_cells.inc]
    spice::render [file join $lpf3::root benches sky130 lpf3_cells.inc] $subs $out
    return $out
}

# Capacitor parameters of the block's netlist: nu/wt of Xi1, XiL, Xi3, the subckt each of them
# instantiates (integrator, or a planted-fault copy) and m/w of the C2 parts.
# Returns a dict NU1 WT1 SUB1 NUL WTL SUBL NU3 WT3 SUB3 NU2 WT2.
proc lpf3::netlist_caps {file} {
    set f [open $file]; set t [read $f]; close $f
    set d [dict create]
    foreach {inst tag} {Xi1 1 XiL L Xi3 3} {
        if {![regexp -line "^$inst\\s.*\\s(integrator\\w*)\\s+nu=(\\d+)\\s+wt=(\[0-9.\]+)\\s*$" $t -> sub nu wt]} {
            spice::die "$file: no '$inst ... integrator nu=N wt=W' line"
        }
        dict set d NU$tag $nu; dict set d WT$tag $wt; dict set d SUB$tag $sub
    }
    if {![regexp -line {^XC2p\s+n1p\s+outp\s+sky130_fd_pr__cap_mim_m3_1\s+w=5\s+l=5\s+m=(\d+)\s*$} $t -> nu2]
        || ![regexp -line {^XC2tp\s+n1p\s+outp\s+sky130_fd_pr__cap_mim_m3_1\s+w=([0-9.]+)\s+l=([0-9.]+)\s*$} $t -> w2 l2]
        || $w2 != $l2} {
        spice::die "$file: C2 lines (XC2p m=N units of 5x5, XC2tp square trim) not found"
    }
    dict set d NU2 $nu2; dict set d WT2 $w2
    return $d
}

# MIM model of the filter stage (build/analysis/elliptic.tsv: C = ca w l + cp 2(w + l) + c0, fF, um).
proc lpf3::mim_fit {} {
    set f [file join $lpf3::root build analysis elliptic.tsv]
    if {![file readable $f]} { spice::die "$f missing (make filter)" }
    set fh [open $f]; set d [dict create]
    foreach line [split [read $fh] \n] {
        if {[llength $line] >= 2 && ![string match "#*" $line]} { dict set d [lindex $line 0] [lindex $line 1] }
    }
    close $fh
    foreach k {mim_ca mim_cp mim_c0 C1_pF C2_pF C3_pF CL_pF} {
        if {![dict exists $d $k]} { spice::die "$f: $k missing" }
    }
    return $d
}
proc lpf3::mim {fit w l} {
    expr {[dict get $fit mim_ca]*$w*$l + [dict get $fit mim_cp]*2*($w + $l) + [dict get $fit mim_c0]}
}

# Corners of the filter runs: the MOS corners of the gm benches (SECTION_TEMP_SUPPLY) and the R/C
# sections ll hh hl lh at tt MOS, 27 C, 1.80 V. Returns {section temp supply rc_only}.
proc lpf3::parse_corner {name} {
    if {[regexp {^(ll|hh|hl|lh)_27_1v80$} $name -> sec]} { return [list $sec 27 1.80 1] }
    return [concat [spice::parse_corner $name] 0]
}

# Last point of an ascii raw file: dict name -> value of every vector.
proc lpf3::raw_last {raw} {
    if {![file readable $raw]} { spice::die "raw file $raw missing (the startup run did not finish)" }
    set f [open $raw]; set lines [split [read $f] \n]; close $f
    set i [lsearch -exact $lines "Variables:"]; set j [lsearch -exact $lines "Values:"]
    if {$i < 0 || $j < 0} { spice::die "$raw: not an ascii raw file" }
    set names {}
    foreach l [lrange $lines [expr {$i + 1}] [expr {$j - 1}]] { lappend names [lindex $l 1] }
    set vals [lsearch -all -inline -not -exact [lrange $lines [expr {$j + 1}] end] ""]
    set n [llength $names]
    if {$n == 0 || [llength $vals] < $n || [llength $vals] % $n} { spice::die "$raw: truncated" }
    set last [lrange $vals end-[expr {$n - 1}] end]
    set last [lreplace $last 0 0 [lindex [lindex $last 0] 1]]
    set d [dict create]
    foreach nm $names v $last {
        if {![spice::finite $v]} { spice::die "$raw: $nm = $v at the end of the run" }
        dict set d $nm $v
    }
    return $d
}

# Power the block up at CORNER in DIR (benches/sky130/lpf3_startup.spice with the cell include
# CELLS), write DIR/lpf3_nodeset.inc (.nodeset of every node at the end, named as the filter
# benches see them: the block is X1 (lpf3_dut) there, Xf inside it) and return the state: dict of
# the key figures (V; i_vdd in uA) read from it.
proc lpf3::startup {corner dir cells {short 0}} {
    lassign [lpf3::parse_corner $corner] sec temp vsup
    file mkdir $dir; set dir [file normalize $dir]
    set raw [file join $dir lpf3_startup.raw]; file delete -force $raw
    set settle [file join $dir lpf3_settle.tsv]; file delete -force $settle
    set deck [file join $dir lpf3_startup.spice]
    set tstop [expr {$short ? 18 : 25}]
    spice::render [file join $lpf3::root benches sky130 lpf3_startup.spice] [dict create SECTION $sec TEMP $temp \
        VSUP $vsup CELLS $cells RAW $raw TSTOP ${tstop}u TMAX 10n TSET [expr {$tstop - 3}]u SETTLE $settle] $deck
    spice::run $deck
    # settling: the largest peak-to-peak (mV) over the last 3 us of the power-up, and where
    set pp [spice::read_results $settle {vg vlr vl_gi vl_1 vl_L vl_3 vcm n1p nlp outp}]
    set worst ""
    dict for {k v} $pp {
        if {![spice::finite $v]} { spice::die "$deck: settling figure $k = '$v' is not finite" }
        if {$worst eq "" || $v > [dict get $pp $worst]} { set worst $k }
    }
    set d [lpf3::raw_last $raw]
    set ns [open [file join $dir lpf3_nodeset.inc] w]
    puts $ns "* state of the block at the end of its power-up ($corner), written by tcl/lib/lpf3.tcl"
    dict for {k v} $d {
        if {![regexp {^v\((.+)\)$} $k -> node]} continue
        if {[string match xf.* $node]} { puts $ns ".nodeset v(x1.$node)=$v" }
        if {$node in {outp outn vcm}} { puts $ns ".nodeset v($node)=$v" }
    }
    close $ns
    set st [dict create]
    foreach {key node} {vcm vcm vg xf.vg vlr xf.vlr vl_gi xf.xgi.vl vl_1 xf.xi1.vl vl_L xf.xil.vl vl_3 xf.xi3.vl
                        n1p xf.n1p n1n xf.n1n nlp xf.nlp nln xf.nln outp outp outn outn} {
        if {![dict exists $d v($node)]} { spice::die "$raw: v($node) not in the run" }
        dict set st $key [dict get $d v($node)]
    }
    dict set st i_vdd [expr {-[dict get $d i(vdd)] * 1e6}]
    dict set st settle_pp [expr {1e3 * [dict get $pp $worst]}]
    dict set st settle_node $worst
    # a state no chip can be in (the simulator's, not the circuit's) stops the run here, by name
    set bad {}
    if {[dict get $st vcm] < 0.3 || [dict get $st vcm] > 1.2} { lappend bad "vcm [dict get $st vcm] V" }
    foreach k {vg vlr vl_gi vl_1 vl_L vl_3} {
        if {[dict get $st $k] < 0 || [dict get $st $k] > $vsup + 0.01} { lappend bad "$k [dict get $st $k] V" }
    }
    if {[dict get $st i_vdd] <= 0 || [dict get $st i_vdd] > 10000} { lappend bad "supply current [dict get $st i_vdd] uA" }
    if {[llength $bad]} { spice::die "$deck: the power-up ended outside any physical state ([join $bad {, }])" }
    return $st
}

# A row of spec/sky130.tsv: dict sense limit brief unit parameter (limit as {lo hi} for a range).
proc lpf3::spec_row {id} {
    set f [open [file join $lpf3::root spec sky130.tsv]]; set lines [split [read $f] \n]; close $f
    foreach l $lines {
        set c [split $l \t]
        if {[lindex $c 0] ne $id} continue
        lassign $c - par unit sense brief limit
        if {$sense eq "range"} {
            if {![regexp {^(-?[0-9.]+)\.\.(-?[0-9.]+)$} $limit -> lo hi]} { spice::die "spec row $id: limit '$limit' is not LO..HI" }
            set limit [list $lo $hi]
        } elseif {$sense in {min max}} {
            if {![string is double -strict $limit]} { spice::die "spec row $id: limit '$limit' is not a number" }
        }
        return [dict create sense $sense limit $limit brief $brief unit $unit parameter $par]
    }
    spice::die "spec/sky130.tsv: no row '$id'"
}

# Read a "name value" file into a dict (every value a finite number).
proc lpf3::read_tsv {file} {
    if {![file readable $file]} { spice::die "result file $file missing" }
    set f [open $file]; set d [dict create]
    foreach l [split [read $f] \n] {
        if {[string trim $l] eq ""} continue
        if {[llength $l] != 2 || ![spice::finite [lindex $l 1]]} { close $f; spice::die "$file: malformed row '$l'" }
        dict set d [lindex $l 0] [lindex $l 1]
    }
    close $f
    return $d
}

# Run the three node benches (benches/sky130/lpf3_node.spice with lpf3_node_<1|L|3>.inc) at CORNER in
# DIR, in parallel, for the block netlist LPF (the cells' include CELLS must define its subckts).
# NODESET: the block's power-up state (lpf3::startup); its nodes inside the instances a node bench
# also has (bias, integrators, input stage) guide that bench's DC solution ("" = none).
# Returns dict node -> results (c_node_f c_node_10 g_node gm_h1 gm_h2 gm_h3 vcm_x vcm).
proc lpf3::node_benches {corner dir cells lpf {nodeset ""}} {
    lassign [lpf3::parse_corner $corner] sec temp vsup
    set caps [lpf3::netlist_caps $lpf]
    set ns {}
    if {$nodeset ne ""} { set f [open $nodeset]; set ns [split [read $f] \n]; close $f }
    set jobs {}
    foreach {n insts} {1 {xbt xpr xgi xi1 xil} L {xbt xpr xi1 xil xi3} 3 {xbt xpr xil xi3}} {
        set nsf [file join $dir lpf3_node_${n}_nodeset.inc]
        set f [open $nsf w]; puts $f "* nodes of the block's power-up state inside this bench's instances"
        foreach l $ns {
            if {[regexp {^\.nodeset v\(x1\.xf\.(([a-z0-9_]+)\.[^)]+)\)=\s*(\S+)$} $l -> node inst v] && $inst in $insts} {
                puts $f ".nodeset v($node)=$v"
            }
        }
        close $f
        set nenv [file join $dir lpf3_node_$n.inc]
        spice::render [file join $lpf3::root benches sky130 lpf3_node_$n.inc] $caps $nenv
        set deck [file join $dir lpf3_node_$n.spice]
        file delete -force [file join $dir lpf3_node_$n.tsv]
        spice::render [file join $lpf3::root benches sky130 lpf3_node.spice] [dict create SECTION $sec TEMP $temp \
            VSUP $vsup CELLS $cells NODEENV $nenv NODESET $nsf OUT [file join $dir lpf3_node_$n.tsv]] $deck
        lappend jobs [spice::launch $deck]
    }
    foreach j $jobs { set e [spice::finish $j]; if {$e ne ""} { spice::die "ngspice failed on a node bench in $dir: $e" } }
    set res [dict create]
    foreach n {1 L 3} {
        spice::check_log [file join $dir lpf3_node_$n.log]
        dict set res $n [spice::read_results [file join $dir lpf3_node_$n.tsv] {c_node_f c_node_10 g_node gm_h1 gm_h2 gm_h3 vcm_x vcm}]
    }
    return $res
}
