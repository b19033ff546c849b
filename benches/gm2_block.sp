texfill Gm2 alone, full and idle bias, bias step settling
.include ../circuit/texfill_gm2.spice
.param bias_level=0

* SOURCES
Vdd vdd 0 {vdd}
Ibias vdd ib 1u
Vinp source_p 0 {vcm} ac 0.5
Vinn source_n 0 {vcm} ac -0.5
Rsource_p source_p inp 1k
Rsource_n source_n inn 1k
Vfill fill 0 {vdd}

* GM2 INTO A HELD VM
* vm and dump sit at vdd - 1.0 V, near the quiescent level of the output stage's gate.
Xgm2 vdd 0 inp inn vm dump ib bias_en fill texfill_gm2
Vvm vm 0 {vdd-1.0}
Vdump dump 0 {vdd-1.0}
Vbias_en bias_en 0 PULSE({bias_level*vdd} {vdd} 20u 2n 2n 40u 100u)

* ANALYSIS
.control
save i(Vvm) i(Vdd) v(xgm2.bpf) v(xgm2.fl)
op
ac lin 1 1k 1k
let gm_idle_us = abs(i(Vvm)) * 1e6
echo "gm_idle_us = $&gm_idle_us"
set gm_idle = "$&gm_idle_us"
tran 5n 45u
meas tran idd_idle avg i(Vdd) from=15u to=19u
meas tran idd_full avg i(Vdd) from=35u to=39u
meas tran bias_idle find v(xgm2.bpf) at=19.9u
meas tran bias_full find v(xgm2.bpf) at=39u
let bias_settled = bias_full + 0.05 * (bias_idle - bias_full)
meas tran settle_time when v(xgm2.bpf)=bias_settled fall=1
let bias_settle_ns = (settle_time - 20u) * 1e9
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
let t_away = time * fl_away * (time gt 20u) * (time lt 39u)
let t_last = vecmax(t_away)
let core_settle_ns = (t_last - 20u) * 1e9
* A node that never leaves the band has settled at once.
if t_last lt 20u
  let core_settle_ns = 0
end
echo "core_settle_ns = $&core_settle_ns"
alterparam bias_level=1
reset
op
ac lin 1 1k 1k
let gm_full_us = abs(i(Vvm)) * 1e6
let gm_step = gm_full_us / $gm_idle
echo "gm_full_us = $&gm_full_us"
echo "gm_step = $&gm_step"
.endc
.end
