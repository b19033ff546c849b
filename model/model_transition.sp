texfill model: Gm1 and Gm2 output current through two chop transitions, held vm
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.param tb=390.625n
.param vhold=1.0
.param iref1=1u iref2=1u
.param vd_step=10m
.param slope=2e4
.param level=0.6
.param rstage=3k cstage=10p

* SUPPLIES AND BIAS
* The bias block runs on its own, and every case takes its measured output current, so that
* the references follow the corner.
Vdd vdd 0 {vdd}
Xbias vdd 0 ib1 ib2 ib3 ib4 texfill_bias
Vib1 ib1 ib1_load 0
Vib2 ib2 ib2_load 0
XMLOAD1 ib1_load ib1_load 0 0 sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLOAD2 ib2_load ib2_load 0 0 sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLOAD3 ib3 ib3 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLOAD4 ib4 ib4 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* VM LEVEL
* A PMOS diode at the output device's length and current density sets where vm rests.
Irep rep 0 1u
XMREP rep rep vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* CONTROLS
* Windows open at 16 T and 40 T, half-periods of 24 T, with the timing of every transition.
Vphi1 phi1_src 0 PWL(0 {vdd} {16.5*tb} {vdd} {16.5*tb+2n} 0 {41*tb} 0 {41*tb+2n} {vdd})
Vphi2 phi2_src 0 PWL(0 0 {17*tb} 0 {17*tb+2n} {vdd} {40.5*tb} {vdd} {40.5*tb+2n} 0)
Vfill fill_src 0 PWL(0 0 {16*tb} 0 {16*tb+2n} {vdd} {18*tb} {vdd} {18*tb+2n} 0
+ {40*tb} 0 {40*tb+2n} {vdd} {42*tb} {vdd} {42*tb+2n} 0)
Vbias_en bias_en_src 0 PWL(0 0 {5*tb} 0 {5*tb+2n} {vdd} {18*tb} {vdd} {18*tb+2n} 0
+ {29*tb} 0 {29*tb+2n} {vdd} {42*tb} {vdd} {42*tb+2n} 0)
Rphi1 phi1_src phi1 1k
Rphi2 phi2_src phi2 1k
Rfill fill_src fill 1k
Rbias_en bias_en_src bias_en 1k
Vlow low 0 0

* GM1 CASE
* Static inputs cm +- vd/2 plus a triangle of the given slope that passes cm at each window
* opening, rising at the first transition and falling at the second.
.subckt gm1_case vdd ib phi1 phi2 fill cm=0.6 vd=0 rate=0
Iref vdd ib {iref1}
Vp inp 0 PWL(0 {cm+vd/2-12*tb*rate} {4*tb} {cm+vd/2-12*tb*rate} {28*tb} {cm+vd/2+12*tb*rate}
+ {52*tb} {cm+vd/2-12*tb*rate})
Vn inn 0 PWL(0 {cm-vd/2-12*tb*rate} {4*tb} {cm-vd/2-12*tb*rate} {28*tb} {cm-vd/2+12*tb*rate}
+ {52*tb} {cm-vd/2-12*tb*rate})
Vvm vm 0 {vhold}
Vdump dump 0 {vhold}
Icorp vdd corp 50n
Icorn vdd corn 50n
Xdut vdd 0 inp inn vm dump corp corn ib phi1 phi2 fill texfill_gm1
.ends

* GM2 CASE
.subckt gm2_case vdd ib bias_en fill cm=0.6 vd=0
Iref vdd ib {iref2}
Vp inp 0 {cm+vd/2}
Vn inn 0 {cm-vd/2}
Vvm vm 0 {vhold}
Vdump dump 0 {vhold}
Xdut vdd 0 inp inn vm dump ib bias_en fill low texfill_gm2
.ends

* INPUT CHARGE CASES
* The inputs come through the 1 kOhm source and a stand-in of the buffer's out node (10 pF and
* the output stage's 1/gm near 3 kOhm), because the charge that the input chopper draws depends
* on the impedance that it meets. vm is held, and only the input nodes are kept.
.subckt gm1_kick vdd ib phi1 phi2 fill cm=0.6 vd=0 rate=0
Iref vdd ib {iref1}
Vp inp_src 0 PWL(0 {cm+vd/2-12*tb*rate} {4*tb} {cm+vd/2-12*tb*rate} {28*tb} {cm+vd/2+12*tb*rate}
+ {52*tb} {cm+vd/2-12*tb*rate})
Vn inn_src 0 PWL(0 {cm-vd/2-12*tb*rate} {4*tb} {cm-vd/2-12*tb*rate} {28*tb} {cm-vd/2+12*tb*rate}
+ {52*tb} {cm-vd/2-12*tb*rate})
Rp inp_src inp 1k
Rn inn_src inn {rstage}
Cn inn 0 {cstage}
Vvm vm 0 {vhold}
Vdump dump 0 {vhold}
Icorp vdd corp 50n
Icorn vdd corn 50n
Xdut vdd 0 inp inn vm dump corp corn ib phi1 phi2 fill texfill_gm1
.ends

.subckt gm2_kick vdd ib bias_en fill cm=0.6 vd=0
Iref vdd ib {iref2}
Vp inp_src 0 {cm+vd/2}
Vn inn_src 0 {cm-vd/2}
Rp inp_src inp 1k
Rn inn_src inn {rstage}
Cn inn 0 {cstage}
Vvm vm 0 {vhold}
Vdump dump 0 {vhold}
Xdut vdd 0 inp inn vm dump ib bias_en fill low texfill_gm2
.ends

* CASES
Xoff_0 vdd i1 phi1 phi2 low gm1_case cm={level}
Xoff_d vdd i2 phi1 phi2 low gm1_case cm={level} vd={vd_step}
Xoff_s vdd i3 phi1 phi2 low gm1_case cm={level} rate={slope}
Xon_0 vdd i4 phi1 phi2 fill gm1_case cm={level}
Xon_d vdd i5 phi1 phi2 fill gm1_case cm={level} vd={vd_step}
Xon_s vdd i6 phi1 phi2 fill gm1_case cm={level} rate={slope}
Xgm2_0 vdd i7 bias_en fill gm2_case cm={level}
Xgm2_d vdd i8 bias_en fill gm2_case cm={level} vd={vd_step}
Xkick_0 vdd i9 phi1 phi2 low gm1_kick cm={level}
Xkick_d vdd i10 phi1 phi2 low gm1_kick cm={level} vd={vd_step}
Xkick_s vdd i11 phi1 phi2 low gm1_kick cm={level} rate={slope}
Xgkick_0 vdd i12 bias_en fill gm2_kick cm={level}
Xgkick_d vdd i13 bias_en fill gm2_kick cm={level} vd={vd_step}

* reltol is 1e-4 here, not the precision benches' 1e-5: at tt the model's glitch moved 0.4 dB and
* its tone at 4FCH-Fin 1 dB between the two, and the run is a third shorter.
.options reltol=1e-4 vntol=10n abstol=1p method=gear
.control
* REFERENCES AND VM LEVEL
op
let iref1 = i(vib1)
let iref2 = i(vib2)
let vrep = v(rep)
let iref1_ua = iref1 * 1e6
let iref2_ua = iref2 * 1e6
echo "iref1_ua = $&iref1_ua"
echo "iref2_ua = $&iref2_ua"
echo "vhold_v = $&vrep"
alterparam iref1 = $&iref1
alterparam iref2 = $&iref2
alterparam vhold = $&vrep

* TRANSIENT AT THREE LEVELS OF THE TONE
* Every vector is written on the model's own grid of T/128.
save v.xoff_0.vvm#branch v.xoff_d.vvm#branch v.xoff_s.vvm#branch v.xon_0.vvm#branch
+ v.xon_d.vvm#branch v.xon_s.vvm#branch v.xgm2_0.vvm#branch v.xgm2_d.vvm#branch v(xkick_0.inp)
+ v(xkick_0.inn) v(xkick_d.inp) v(xkick_d.inn) v(xkick_s.inp) v(xkick_s.inn) v(xgkick_0.inp)
+ v(xgkick_0.inn) v(xgkick_d.inp) v(xgkick_d.inn)
foreach level 0.4 0.6 0.8
  alterparam level = $level
  reset
  tran 3.0517578125n 21.09375u 0 6.103515625n
  linearize
  wrdata transition_$level v.xoff_0.vvm#branch v.xoff_d.vvm#branch v.xoff_s.vvm#branch
+ v.xon_0.vvm#branch v.xon_d.vvm#branch v.xon_s.vvm#branch v.xgm2_0.vvm#branch
+ v.xgm2_d.vvm#branch v(xkick_0.inp) v(xkick_0.inn) v(xkick_d.inp) v(xkick_d.inn) v(xkick_s.inp)
+ v(xkick_s.inn) v(xgkick_0.inp) v(xgkick_0.inn) v(xgkick_d.inp) v(xgkick_d.inn)
  echo "written level $level"
end
.endc
.end
