texfill Gm2 on the bias block next to Gm1, gm against Gm1, offset, bias step settling
.include ../circuit/texfill_bias.spice
.include ../circuit/texfill_gm1.spice
.include ../circuit/texfill_gm2.spice
.param bias_level=0
.param vdiff=0
.param tstep=20u
.param tbit=390.625n

* SOURCES
Vdd vdd 0 {vdd}
Vinp source_p 0 dc {vcm+vdiff/2} ac 0.5
Vinn source_n 0 dc {vcm-vdiff/2} ac -0.5
Rsource_p source_p inp 1k
Rsource_n source_n inn 1k
Vhigh high 0 {vdd}
Vlow low 0 0

* BLOCKS
* Gm1 is held in phi1 with its output on its own held vm. Gm2's output stays on vm (fill
* high), held near its own mirror diode level.
Xbias vdd 0 ib_gm1 ib_gm2 ib_out ib_rrl texfill_bias
Xgm1 vdd 0 inp inn vm1 dump1 corp corn ib_gm1 phi1 phi2 low texfill_gm1
Xgm2 vdd2 0 inp inn vm dump ib_gm2 bias_en high low texfill_gm2
Vdd2 vdd2 0 {vdd}
Vphi1 phi1 0 {vdd}
Vphi2 phi2 0 0
Vvm1 vm1 0 dc {vdd-1.0} ac 0
Vdump1 dump1 0 {vdd-1.0}
Vvm vm 0 dc {vdd-1.0} ac 0
Vdump dump 0 {vdd-1.0}
Icorp vdd corp 50n
Icorn vdd corn 50n
XMLOAD_OUT ib_out ib_out 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLOAD_RRL ib_rrl ib_rrl 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Vbias_en bias_en 0 PULSE({bias_level*vdd} {vdd} {tstep} 2n 2n 40u 100u)

* ANALYSIS
.control
save v(vdd) i(vvm) i(vvm1) i(vdd2) v(xgm2.bpf) v(xgm2.fl) v(xgm2.g) v(bias_en)

* IDLE GM
op
let vsupply = v(vdd)
set vsup = "$&vsupply"
let vg = v(xgm2.g)
alter vvm dc = vg
alter vdump dc = vg
op
ac lin 1 1k 1k
let gm_idle_us = abs(i(vvm)) * 1e6
echo "gm_idle_us = $&gm_idle_us"
set gm_idle = "$&gm_idle_us"

* FULL BIAS: GM2, GM1 IN BOTH PHASES, EPS
alterparam bias_level=1
reset
op
let vg = v(xgm2.g)
let vg1 = v(xgm1.g)
repeat 3
  alter vvm dc = vg
  alter vdump dc = vg
  alter vvm1 dc = vg1
  alter vdump1 dc = vg1
  op
  let vg = v(xgm2.g)
  let vg1 = v(xgm1.g)
end
set vg_full = "$&vg"
ac lin 1 1k 1k
let gm_full_us = abs(i(vvm)) * 1e6
let gm1_phi1_us = abs(i(vvm1)) * 1e6
set gm1_phi1_text = "$&gm1_phi1_us"
let sign2 = real(i(vvm)) / abs(real(i(vvm)))
let sign1 = real(i(vvm1)) / abs(real(i(vvm1)))
let same_sign = sign1 * sign2
set gm_full = "$&gm_full_us"
let gms2 = real(i(vvm))
set gms2_text = "$&gms2"
let gm_step = gm_full_us / $gm_idle
echo "gm_full_us = $&gm_full_us"
echo "gm_step = $&gm_step"
echo "out_same_sign = $&same_sign"
alter vphi1 dc = 0
alter vphi2 dc = $vsup
op
let vg1 = v(xgm1.g)
alter vvm1 dc = vg1
alter vdump1 dc = vg1
op
ac lin 1 1k 1k
let gm1_phi2_us = abs(i(vvm1)) * 1e6
let gm1_phi1_us = $gm1_phi1_text
let gm1_mean_us = (gm1_phi1_us + gm1_phi2_us) / 2
let eps_pct = 100 * ($gm_full / gm1_mean_us - 1)
let eps_phi1_pct = 100 * ($gm_full / gm1_phi1_us - 1)
let eps_phi2_pct = 100 * ($gm_full / gm1_phi2_us - 1)
echo "gm1_phi1_us = $&gm1_phi1_us"
echo "gm1_phi2_us = $&gm1_phi2_us"
echo "eps_pct = $&eps_pct"
echo "eps_phi1_pct = $&eps_phi1_pct"
echo "eps_phi2_pct = $&eps_phi2_pct"
alter vphi1 dc = $vsup
alter vphi2 dc = 0

* INPUT OFFSET AT FULL BIAS
* The differential input that nulls Gm2's current into the held vm, by three Newton steps.
op
set vos_text = 0
repeat 3
  let vos = $vos_text - i(vvm)/($gms2_text)
  set vos_text = "$&vos"
  alterparam vdiff = $vos_text
  reset
  op
  let vg = v(xgm2.g)
  alter vvm dc = vg
  alter vdump dc = vg
  op
end
let vos = $vos_text
let vos2_mv = 1000 * vos
let vos2_residual_na = 1e9 * i(vvm)
echo "vos2_mv = $&vos2_mv"
echo "vos2_residual_na = $&vos2_residual_na"
alterparam vdiff = 0

* BIAS STEP
* bias_en rises at tstep and stays high 40 us. Two runs with the input 1 mV apart give gm
* over time: the window opens 11 T after bias_en rises, and gm there is set against gm late
* in the step.
* The step time and the clock period repeat the deck's tstep and tbit.
set tstep_text = 20e-6
let t_open = 20e-6 + 11 * 390.625e-9
let t_late = 42e-6
set t_open_text = "$&t_open"
set t_late_text = "$&t_late"
alterparam bias_level=0
alterparam vdiff=-0.5m
reset
alter vvm dc = $vg_full
alter vdump dc = $vg_full
tran 5n 45u
meas tran i_open_minus find i(vvm) at=$t_open_text
meas tran i_late_minus find i(vvm) at=$t_late_text
set i_open_minus_text = "$&i_open_minus"
set i_late_minus_text = "$&i_late_minus"
alterparam vdiff=0.5m
reset
alter vvm dc = $vg_full
alter vdump dc = $vg_full
tran 5n 45u
meas tran i_open_plus find i(vvm) at=$t_open_text
meas tran i_late_plus find i(vvm) at=$t_late_text
let gm_open_us = abs(i_open_plus - $i_open_minus_text) / 1m * 1e6
let gm_late_us = abs(i_late_plus - $i_late_minus_text) / 1m * 1e6
let gm_open_pct = 100 * gm_open_us / gm_late_us
echo "gm_open_us = $&gm_open_us"
echo "gm_late_us = $&gm_late_us"
echo "gm_open_pct = $&gm_open_pct"

* SUPPLY AND SETTLING
meas tran idd_idle avg i(vdd2) from=15u to=19u
meas tran idd_full avg i(vdd2) from=35u to=39u
meas tran bias_idle find v(xgm2.bpf) at=19.9u
meas tran bias_full find v(xgm2.bpf) at=39u
let bias_settled = bias_full + 0.05 * (bias_idle - bias_full)
meas tran settle_time when v(xgm2.bpf)=bias_settled fall=1
let bias_settle_ns = (settle_time - $tstep_text) * 1e9
let idd_full_ua = -idd_full * 1e6
let idd_idle_ua = -idd_idle * 1e6
echo "idd_full_ua = $&idd_full_ua"
echo "idd_idle_ua = $&idd_idle_ua"
echo "bias_settle_ns = $&bias_settle_ns"
* The core settles when its bottom folding node has come within 5 % of the step for good:
* a tail that lags the sinks shows as a dip of this node long after the bias has settled.
meas tran fl_idle find v(xgm2.fl) at=19.9u
meas tran fl_full find v(xgm2.fl) at=39u
let fl_band = 0.05 * abs(fl_full - fl_idle)
let fl_away = abs(v(xgm2.fl) - fl_full) gt fl_band
let t_away = time * fl_away * (time gt $tstep_text) * (time lt 39e-6)
let t_last = vecmax(t_away)
let core_settle_ns = (t_last - $tstep_text) * 1e9
* A node that never leaves the band has settled at once.
if t_last lt $tstep_text
  let core_settle_ns = 0
end
echo "core_settle_ns = $&core_settle_ns"
wrdata gm2_step.txt v(bias_en) v(xgm2.bpf) v(xgm2.fl) v(xgm2.g) i(vvm)
.endc
.end
