* Shared bench environment of the gm_unit benches (ideal sources live here, never in a cell).
* Expects .param vrail (local rail, V), vsup (outer rail, V), ibias (aux-amp tail, A).
*   vl     the local rail as the tuning loop will set it; unit, CM-ground generator and CM replica
*          each take it through a 0 V ammeter so the unit current is the unit's own
*   vcmg   CM ground = balance point of the input pair (below); Vofs (0 V) is where a bench
*          may shift it
*   cmo    a buffered copy of vcmg (ideal E) that absorbs output currents held at the CM ground,
*          so that they do not load the generator
*   vcmc   CM control from cm_replica (loop closed), tail bias sunk from ibias by an ideal source
Vl vl 0 {vrail}
Vlu vl vlu 0
Vlg vl vlg 0
Vlc vl vlc 0
Vdd vdd 0 {vsup}
Vddu vdd vddu 0
Ib ibias 0 {ibias}
* CM ground generator: the input common mode at which the branch current of the cell is least
* sensitive to the input common mode (dI0/dVcm = 0, the thesis's point where the NMOS and PMOS
* inputs cancel: best CMRR). Two quarter-size replica half branches have their inputs at vbal+0.1 V
* (A) and vbal-0.1 V (B); the amplifier Ebal drives vbal until their NMOS diode voltages, and so
* their branch currents, are equal, which puts vbal midway across the minimum of I0(Vcm). The step
* 0.1 V (about the 75 mV single-ended peak of the 0.3 Vpp test signal) was chosen over 0.05 V by
* measurement: per-output CMRR 27..51 dB against 21..40 dB over tt/ss0/sf0/fs70/ff70. Ideal
* amplifier (Ebal; Rbal/Cbal its output pole) until the bias block builds it from devices (#4).
XA1 a1 a1 vlg vlg sky130_fd_pr__pfet_01v8_lvt w=8.4 l=0.35 m=4 mult=4
XA2 a1 vhi a2 0 sky130_fd_pr__nfet_03v3_nvt w=1 l=0.6 m=4 mult=4
XA3 a2 vhi a1 a1 sky130_fd_pr__pfet_01v8_lvt w=8.4 l=0.35 m=4 mult=4
XA4 a2 a2 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.875 l=0.35 m=2 mult=2
XB1 b1 b1 vlg vlg sky130_fd_pr__pfet_01v8_lvt w=8.4 l=0.35 m=4 mult=4
XB2 b1 vlo b2 0 sky130_fd_pr__nfet_03v3_nvt w=1 l=0.6 m=4 mult=4
XB3 b2 vlo b1 b1 sky130_fd_pr__pfet_01v8_lvt w=8.4 l=0.35 m=4 mult=4
XB4 b2 b2 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.875 l=0.35 m=2 mult=2
Vdh vhi vbal 0.1
Vdl vbal vlo 0.1
Ebal vbx 0 b2 a2 100
Rbal vbx vbal 1k
Cbal vbal 0 10p
Vofs vcmg vbal 0
Ecmo cmo 0 vcmg 0 1
Xcm vcmg vcmc vbs vlc vdd ibias 0 cm_replica
