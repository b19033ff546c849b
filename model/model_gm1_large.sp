texfill model: Gm1 output current against Vd, choppers static, held vm
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.param vhold=1.0
.param iref1=1u
.param level=0.6

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Xbias vdd 0 ib1 ib2 ib3 ib4 texfill_bias
Vib1 ib1 ib1_load 0
XMLOAD1 ib1_load ib1_load 0 0 sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLOAD2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLOAD3 ib3 ib3 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLOAD4 ib4 ib4 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* VM LEVEL
Irep rep 0 1u
XMREP rep rep vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* GM1 IN ONE CHOPPER PHASE
* Vd is split evenly about the level, so the common mode stays put along the sweep. The two
* phases gave the same curve to 2 nA at every corner, so one is run.
Vlevel cm 0 {level}
Vvd vd 0 0
Ep inp cm vd 0 0.5
En inn cm vd 0 -0.5
Vphi1 phi1 0 {vdd}
Vphi2 phi2 0 0
Iref vdd ib {iref1}
Vvm vm 0 {vhold}
Vdump dump 0 {vhold}
Icorp vdd corp 50n
Icorn vdd corn 50n
Xdut vdd 0 inp inn vm dump corp corn ib phi1 phi2 0 texfill_gm1

.options reltol=1e-5 vntol=1n abstol=1p
.control
op
let iref1 = i(vib1)
let vrep = v(rep)
echo "vhold_v = $&vrep"
alterparam iref1 = $&iref1
alterparam vhold = $&vrep
save vvm#branch
foreach level 0.4 0.6 0.8
  alterparam level = $level
  reset
  dc vvd -0.3 0.3 0.01
  wrdata large_$level vvm#branch
  echo "written level $level"
end
.endc
.end
