* Mismatch of the native input NMOS in its finger forms (tt_mm, 27 C, M2's bias in gm_unit at tt:
* Vgs 0.095 V, Vds 0.351 V, body on gnd). The kit draws the native's Vth mismatch once per instance
* with sigma ~ 1/sqrt(l*w*mult), and mult is a subckt parameter of its own, not the instance m=:
*   a  w=16 nf=16            one instance, sigma of a 16 um gate
*   b  w=1 m=16              one instance, sigma of a 1 um gate, the same draw in all 16 fingers
*   d  w=1 m=16 mult=16      as b, sigma of 16 um (mult only enters the mismatch term)
*   c  sixteen w=1 instances the extracted form: sixteen independent draws
* Writes finger_forms_mc.tsv: one line a draw, the four drain currents (A). 100 draws, seed 42.
* Run: tclsh tcl/run_deck.tcl benches/sky130/finger_forms_mc.spice build/fingers
.lib "@PDKLIB@" tt_mm
.temp 27
Vv1 v1 0 0.9701
Vv2 v2 0 0.6192
Vgv gv 0 0.7143
Va v1 da 0
Vb v1 db 0
Vc v1 dc 0
Vd v1 dd 0
XVa da gv v2 0 sky130_fd_pr__nfet_03v3_nvt w=16 l=0.6 nf=16
XVb db gv v2 0 sky130_fd_pr__nfet_03v3_nvt w=1 l=0.6 m=16
XVd dd gv v2 0 sky130_fd_pr__nfet_03v3_nvt w=1 l=0.6 m=16 mult=16
XVc1 dc gv v2 0 sky130_fd_pr__nfet_03v3_nvt w=1 l=0.6
XVc2 dc gv v2 0 sky130_fd_pr__nfet_03v3_nvt w=1 l=0.6
XVc3 dc gv v2 0 sky130_fd_pr__nfet_03v3_nvt w=1 l=0.6
XVc4 dc gv v2 0 sky130_fd_pr__nfet_03v3_nvt w=1 l=0.6
XVc5 dc gv v2 0 sky130_fd_pr__nfet_03v3_nvt w=1 l=0.6
XVc6 dc gv v2 0 sky130_fd_pr__nfet_03v3_nvt w=1 l=0.6
XVc7 dc gv v2 0 sky130_fd_pr__nfet_03v3_nvt w=1 l=0.6
XVc8 dc gv v2 0 sky130_fd_pr__nfet_03v3_nvt w=1 l=0.6
XVc9 dc gv v2 0 sky130_fd_pr__nfet_03v3_nvt w=1 l=0.6
XVc10 dc gv v2 0 sky130_fd_pr__nfet_03v3_nvt w=1 l=0.6
XVc11 dc gv v2 0 sky130_fd_pr__nfet_03v3_nvt w=1 l=0.6
XVc12 dc gv v2 0 sky130_fd_pr__nfet_03v3_nvt w=1 l=0.6
XVc13 dc gv v2 0 sky130_fd_pr__nfet_03v3_nvt w=1 l=0.6
XVc14 dc gv v2 0 sky130_fd_pr__nfet_03v3_nvt w=1 l=0.6
XVc15 dc gv v2 0 sky130_fd_pr__nfet_03v3_nvt w=1 l=0.6
XVc16 dc gv v2 0 sky130_fd_pr__nfet_03v3_nvt w=1 l=0.6
.control
setseed 42
echo "# run ia ib ic id" > finger_forms_mc.tsv
let run = 0
dowhile run < 100
  mc_source
  op
  let ia = abs(i(Va))
  let ib = abs(i(Vb))
  let ic = abs(i(Vc))
  let idd = abs(i(Vd))
  let rn = run
  echo "$&rn $&ia $&ib $&ic $&idd" >> finger_forms_mc.tsv
  let run = run + 1
end
quit
.endc
.end
