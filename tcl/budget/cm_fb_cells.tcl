#!/usr/bin/env tclsh
# Write the node CM loop (cm_fb) that goes with a budget variant of the unit into OUTDIR/cm_fb.spice,
# by command from cells/sky130/cm_fb.spice. The committed cm_fb raises vcmc when the node's CM
# rises, right for units whose CM control sinks current at the outputs (M11/M12). A unit whose CM
# control acts on its sources' bias (tcl/budget/unit_cells.tcl "vbp ctl": vcmc sinks from vbp,
# so a higher vcmc means more source current) needs the opposite sign: the sense pair and the
# reference pair exchange their gates (N7a/N7b on vcm, N8 on the node). The loop's compensation
# is the committed cell's. Not a signed-off cell.
# usage: cm_fb_cells.tcl OUTDIR same|inverted
source [file join [file dirname [file dirname [info script]]] lib netedit.tcl]
namespace import netedit::body netedit::plant
lassign $argv outdir sign
if {$outdir eq "" || $sign ni {same inverted}} { puts stderr "usage: cm_fb_cells.tcl OUTDIR same|inverted"; exit 2 }
set b [body cm_fb]
if {$sign eq "inverted"} {
    # N7a/N7b sense the node; N8 the reference: exchange them (the node's two halves on N8 as one
    # half each is not possible with one device, so N8 takes the mean through two halves)
    set b [plant $b {(?n)^XN7a a outp tail tail } {XN7a a vcm tail tail } 1]
    set b [plant $b {(?n)^XN7b a outn tail tail } {XN7b a vcm tail tail } 1]
    set b [plant $b {(?n)^XN8  vcmc vcm tail tail sky130_fd_pr__pfet_01v8_lvt w=5.6 l=1 m=2 mult=2$} \
        "XN8a vcmc outp tail tail sky130_fd_pr__pfet_01v8_lvt w=5.6 l=1 nf=1\nXN8b vcmc outn tail tail sky130_fd_pr__pfet_01v8_lvt w=5.6 l=1 nf=1" 1]
}
netedit::write [file join $outdir cm_fb.spice] "* cm_fb for a budget variant (tcl/budget/cm_fb_cells.tcl $sign); not signed off" [list $b]
puts "cm_fb_cells: $outdir/cm_fb.spice ($sign)"
