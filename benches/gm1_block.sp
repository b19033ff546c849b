texfill Gm1 alone, operating point, gm, gain, offset, gm across the common mode
.include ../circuit/texfill_gm1.spice
.param vcm=0.6
.param vhold=0.78
.param vdiff=0

* SUPPLIES
Vdd vdd 0 {vdd}
Vaux aux 0 {vdd}
Ibias aux ib 1u

* INPUTS
Vinp sp 0 dc {vcm+vdiff/2} ac 0.5
Vinn sn 0 dc {vcm-vdiff/2} ac 0.5 180
Rinp sp inp 1k
Rinn sn inn 1k

* OUTPUT HOLD
Vvm vm 0 dc {vhold} ac 0
Vdump dump 0 dc {vhold}

* RIPPLE LOOP CURRENTS
Icorp aux corp dc 50n ac 0
Icorn aux corn dc 50n

* CONTROLS
Vphi1 phi1 0 {vdd}
Vphi2 phi2 0 0
Vfill fill 0 0

* OUTPUT DEVICE REPLICA
* Sets the level vm would rest at, a PMOS diode at the output device's L and current density.
Irep rep 0 1u
XMREP rep rep aux aux sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

XDUT vdd 0 inp inn vm dump corp corn ib phi1 phi2 fill texfill_gm1

.control

* HOLD VM AT THE DIODE LEVEL
op
let vsupply = v(vdd)
set vsup = "$&vsupply"
let vg = v(xdut.g)
repeat 3
  alter vvm dc = vg
  alter vdump dc = vg
  op
  let vg = v(xdut.g)
end
let idd_ua = -i(vdd)*1e6
let fold_bottom_mv = 500*(v(corp) + v(corn))
let diode_minus_vm_mv = 1000*(v(xdut.g) - v(rep))
let diode_mv = 1000*v(xdut.g)
let top_fold_mv = 1000*v(xdut.tl)
echo "idd_ua = $&idd_ua"
echo "fold_bottom_mv = $&fold_bottom_mv"
echo "diode_minus_vm_mv = $&diode_minus_vm_mv"
echo "diode_mv = $&diode_mv"
echo "top_fold_mv = $&top_fold_mv"

* GM AND MIRROR POLE IN PHI1
ac dec 20 1k 1g
let gm_us = mag(i(vvm)[0])*1e6
let gm_signed = real(i(vvm)[0])
let in_phi1 = gm_signed/abs(gm_signed)
set gm1 = "$&gm_us"
set gms1 = "$&gm_signed"
set sign1 = "$&in_phi1"
let gdb = db(v(xdut.g))
let gdb_ref = gdb[0] - 3
meas ac mirror_pole when gdb=gdb_ref fall=1
let mirror_pole_mhz = mirror_pole/1e6
echo "gm_us = $&gm_us"
echo "out_sign = $&in_phi1"
echo "mirror_pole_mhz = $&mirror_pole_mhz"

* OUTPUT CONDUCTANCE
alter @vinp[acmag] = 0
alter @vinn[acmag] = 0
alter @vvm[acmag] = 1
ac lin 1 0.1 0.1
let gout = -real(i(vvm))
let a1_db = 20*log10($gm1*1e-6/gout)
let rout_gohm = 1e-9/gout
echo "a1_db = $&a1_db"
echo "rout_gohm = $&rout_gohm"
alter @vvm[acmag] = 0

* CORP SIGN IN PHI1
alter @icorp[acmag] = 1
ac lin 1 1k 1k
let corp_sign_phi1 = $sign1*real(i(vvm))/abs(real(i(vvm)))
echo "corp_sign_phi1 = $&corp_sign_phi1"
alter @icorp[acmag] = 0
alter @vinp[acmag] = 0.5
alter @vinn[acmag] = 0.5

* INPUT OFFSET IN PHI1
* The differential input that nulls the current into the held vm, found by three Newton steps
* on the dc current with the small-signal gm.
op
set vos_text = 0
repeat 3
  let vos = $vos_text - i(vvm)/($gms1)
  set vos_text = "$&vos"
  alterparam vdiff = $vos_text
  reset
  op
  let vg = v(xdut.g)
  alter vvm dc = vg
  alter vdump dc = vg
  op
end
let vos = $vos_text
let vos1_mv = 1000*vos
let vos1_residual_na = 1e9*i(vvm)
echo "vos1_mv = $&vos1_mv"
echo "vos1_residual_na = $&vos1_residual_na"
alterparam vdiff = 0
reset

* STEERING TO DUMP
op
let vg = v(xdut.g)
repeat 3
  alter vvm dc = vg
  alter vdump dc = vg
  op
  let vg = v(xdut.g)
end
alter vfill dc = $vsup
op
ac lin 1 1k 1k
let dump_steer_pct = 100*mag(i(vvm))/($gm1*1e-6)
echo "dump_steer_pct = $&dump_steer_pct"
alter vfill dc = 0

* PHI2 HELD
alter vphi1 dc = 0
alter vphi2 dc = $vsup
op
let vg = v(xdut.g)
repeat 3
  alter vvm dc = vg
  alter vdump dc = vg
  op
  let vg = v(xdut.g)
end
ac lin 1 1k 1k
let gm_phi2_us = mag(i(vvm))*1e6
let in_phi2 = real(i(vvm))/abs(real(i(vvm)))
set sign2 = "$&in_phi2"
let gm_phase_pct = 100*abs(gm_phi2_us - $gm1)/$gm1
echo "gm_phi2_us = $&gm_phi2_us"
echo "gm_phase_pct = $&gm_phase_pct"
alter @vinp[acmag] = 0
alter @vinn[acmag] = 0
alter @icorp[acmag] = 1
ac lin 1 1k 1k
let corp_sign_phi2 = $sign2*real(i(vvm))/abs(real(i(vvm)))
echo "corp_sign_phi2 = $&corp_sign_phi2"
alter @icorp[acmag] = 0
alter @vinp[acmag] = 0.5
alter @vinn[acmag] = 0.5
alter vphi1 dc = $vsup
alter vphi2 dc = 0

* COMMON-MODE SWEEP
* Node voltages and source currents only, so that the bench runs on the extracted netlist.
* The tails' headroom and the branch currents are in the common-mode sweep testbench.
set gm_min = 1
set gm_max = 0
set gm_sum = 0
set idd_max = 0
foreach cm 0.4 0.5 0.6 0.7 0.8
  alterparam vcm = $cm
  reset
  op
  let vg = v(xdut.g)
  repeat 3
    alter vvm dc = vg
    alter vdump dc = vg
    op
    let vg = v(xdut.g)
  end
  let idd_cm = -i(vdd)*1e6
  let idd_max = $idd_max
  if idd_cm > idd_max
    set idd_max = "$&idd_cm"
  end
  let psd_mv = 1000*(v(vdd) - v(xdut.ps))
  let nds_mv = 1000*v(xdut.ns)
  let g_mv = 1000*v(xdut.g)
  set sweep_op = "PMOS tail vsd $&psd_mv mV, NMOS tail vds $&nds_mv mV, g $&g_mv mV, idd $&idd_cm uA"
  ac lin 1 1k 1k
  let gm_cm = mag(i(vvm))
  let gm_sum = $gm_sum + gm_cm
  set gm_sum = "$&gm_sum"
  let gm_min = $gm_min
  let gm_max = $gm_max
  if gm_cm < gm_min
    set gm_min = "$&gm_cm"
  end
  if gm_cm > gm_max
    set gm_max = "$&gm_cm"
  end
  let gm_cm_us = gm_cm*1e6
  echo "sweep vcm $cm: gm $&gm_cm_us uS, $sweep_op"
end
let gm_spread_pct = 100*($gm_max - $gm_min)/($gm_sum/5)
let idd_max_ua = $idd_max
echo "gm_spread_pct = $&gm_spread_pct"
echo "idd_max_ua = $&idd_max_ua"
.endc
.end
