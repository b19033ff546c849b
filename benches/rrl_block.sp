texfill_rrl block testbench
.include ../circuit/texfill_rrl.spice
.include ../circuit/texfill_bias.spice
.include ../circuit/texfill_gm1.spice
.include ../circuit/texfill_out.spice

.param tbit=390.625n
.param half=25u

* SUPPLIES
* The references come from the bias block, so they follow the corner. Only the block under
* test draws from vdd.
Vdd vdd 0 {vdd}
Vdd_bias vdd_bias 0 {vdd}
Xbias vdd_bias 0 spare1 spare2 spare3 ib texfill_bias
Vspare1 spare1 0 0.6
Vspare2 spare2 0 0.6
Vspare3 spare3 0 0.6

* INPUT
* inp - inn is amplitude x sign, and the sign follows phi1 and flips in the middle of the
* non-overlap, as Gm1's offset does at the amplifier's input.
Vsign sign 0 PULSE(1 -1 {half+0.75*tbit} 1n 1n {half-1n} {2*half})
Vamplitude amplitude 0 PWL(0 1m 150u 1m 150.1u -1m 300u -1m 300.1u 3m 387.5u 3m 387.6u 0 2112.5u 0 2112.6u -3m
+ 2287.5u -3m 2287.6u 0 4012.5u 0 4012.6u 1m 4200u 1m)
Binp inp_src 0 V = {vcm} + 0.5 * v(amplitude) * v(sign)
Binn inn_src 0 V = {vcm} - 0.5 * v(amplitude) * v(sign)
Rinp inp_src inp 1k
Rinn inn_src inn 1k

* CONTROLS
* rrl_fast is high from reset to 912.5 us and again from 2112.5 to 2812.5 us, each time
* falling in the middle of a half-period.
Vphi1 phi1_src 0 PULSE({vdd} 0 {half+tbit/2} 2n 2n {half+tbit/2-2n} {2*half})
Vphi2 phi2_src 0 PULSE(0 {vdd} {half+tbit} 2n 2n {half-tbit/2-2n} {2*half})
Vreset reset_src 0 PWL(0 {vdd} 4u {vdd} 4.002u 0)
Vfast fast_src 0 PWL(0 {vdd} 912.5u {vdd} 912.502u 0 2112.5u 0 2112.502u {vdd} 2812.5u {vdd} 2812.502u 0)
Rphi1 phi1_src phi1 1k
Rphi2 phi2_src phi2 1k
Rreset reset_src reset 1k
Rfast fast_src fast 1k

* CORRECTION NODES
Vcorp corp 0 0.3
Vcorn corn 0 0.3

* DUT
Xdut vdd 0 inp inn corp corn ib phi1 phi2 fast reset texfill_rrl

* STATIC LOOP
* Gm1, the output stage and a second RRL, all held in phi1, as a unity-gain buffer. Vos
* stands in for Gm1's offset, and the RRL must cancel it through Gm1's own folding nodes.
Vdd_static vdd_static 0 {vdd}
Xbias_static vdd_static 0 ib_gm1 spare4 ib_out ib_rrl texfill_bias
Vspare4 spare4 0 0.6
Vhigh high 0 {vdd}
Vinput_static input_static 0 {vcm}
Rinput_static input_static inp_static 1k
Vos inp_gm1 inp_static 0
Xgm1 vdd_static 0 inp_gm1 out_static vm dump corp_gm1 corn_gm1 ib_gm1 high 0 0 texfill_gm1
Xout vdd_static 0 vm out_static dump ib_out texfill_out
Cload out_static 0 10p
Xstatic vdd_static 0 inp_static out_static corp_rrl corn_rrl ib_rrl high 0 0 0 texfill_rrl
Vcorp_static corp_rrl corp_gm1 0
Vcorn_static corn_rrl corn_gm1 0
* With phi1 held the ripple loop's sample-and-hold never refreshes the level GmRRL reads, so
* for the DC sweep GmRRL's gates are tied to the followers.
Vtie_p xstatic.gp xstatic.gpr 0
Vtie_n xstatic.gn xstatic.gnr 0

.options reltol=1e-5 vntol=10n abstol=1p method=gear
.control
save vdd#branch v(xdut.intp) v(xdut.intn) v(xstatic.intp) v(xstatic.intn) v(inp_gm1) v(out_static) v(inp_static)
+ vcorp_static#branch vcorn_static#branch v(vdd_static) v(xstatic.rrl_tail)

* STATIC LOOP
* Vx is Vos plus the buffer's input error, all that Gm1 sees. k = -dVx/dVint is GmRRL/gm1
* as the loop sees it.
dc Vos -6m 6m 0.25m
let vint = v(xstatic.intp) - v(xstatic.intn)
let vx = v(inp_gm1) - v(out_static)
let residual = v(inp_static) - v(out_static)
let icor = vcorp_static#branch - vcorn_static#branch
let tail_vsd = v(vdd_static) - v(xstatic.rrl_tail)
let cm_int = 0.5 * (v(xstatic.intp) + v(xstatic.intn))
meas dc vint_lo find vint at=-0.25m
meas dc vint_hi find vint at=0.25m
meas dc vx_lo find vx at=-0.25m
meas dc vx_hi find vx at=0.25m
meas dc icor_lo find icor at=-0.25m
meas dc icor_hi find icor at=0.25m
let gm_rrl_us = 1e6 * (icor_hi - icor_lo) / (vint_hi - vint_lo)
let k = -(vx_hi - vx_lo) / (vint_hi - vint_lo)
let gm1_us = gm_rrl_us / k
echo "gm_rrl_us = $&gm_rrl_us"
echo "gm1_us = $&gm1_us"
echo "gmrrl_over_gm1 = $&k"
set k_loop = "$&k"

* RANGE AT 4 SIGMA OF GM1'S OFFSET
* 4 sigma(Vos1) is 5.5 mV. Unsaturated means that GmRRL's slope there is still near its
* middle value and the residual is still a small share of 5.5 mV.
meas dc vint_e1 find vint at=-5.5m
meas dc vint_e2 find vint at=-5.25m
meas dc vint_e3 find vint at=5.25m
meas dc vint_e4 find vint at=5.5m
meas dc icor_e1 find icor at=-5.5m
meas dc icor_e2 find icor at=-5.25m
meas dc icor_e3 find icor at=5.25m
meas dc icor_e4 find icor at=5.5m
meas dc res_e1 find residual at=-5.5m
meas dc res_e4 find residual at=5.5m
meas dc vsd_e1 find tail_vsd at=-5.5m
meas dc vsd_e4 find tail_vsd at=5.5m
meas dc cm_mid find cm_int at=0
let gm_e1 = 1e6 * (icor_e2 - icor_e1) / (vint_e2 - vint_e1)
let gm_e4 = 1e6 * (icor_e4 - icor_e3) / (vint_e4 - vint_e3)
let range_gm_ratio = min(gm_e1, gm_e4) / gm_rrl_us
let range_res_uv = 1e6 * max(abs(res_e1), abs(res_e4))
let range_vint_mv = 1000 * max(abs(vint_e1), abs(vint_e4))
let range_icor_na = 1e9 * min(abs(icor_e1), abs(icor_e4))
let tail_vsd_mv = 1000 * min(vsd_e1, vsd_e4)
let int_cm_mv = 1000 * cm_mid
echo "range_gm_ratio = $&range_gm_ratio"
echo "range_res_uv = $&range_res_uv"
echo "range_vint_mv = $&range_vint_mv"
echo "range_icor_na = $&range_icor_na"
echo "tail_vsd_mv = $&tail_vsd_mv"
echo "int_cm_mv = $&int_cm_mv"

* TRANSIENT WITH THE CHOPPERS RUNNING
* The integrator is charged to about +-0.2 V in fast mode and left with no input, first in
* fast mode and then in normal mode, so its leak comes from the running demodulator as well
* as from its output resistance. Each level is the mean over one chop period, which takes
* out the transition charge.
tran 20n 4200u 0 100n
let idd = -vdd#branch
let vint_t = xdut.intp - xdut.intn
let vint_mv = 1000 * vint_t
meas tran idd_fast_avg avg idd from=450u to=500u
meas tran idd_avg avg idd from=1050u to=1100u
meas tran reset_raw find vint_mv at=3.9u
meas tran plus_a avg vint_t from=50u to=100u
meas tran plus_b avg vint_t from=100u to=150u
meas tran minus_a avg vint_t from=200u to=250u
meas tran minus_b avg vint_t from=250u to=300u
meas tran fhigh_a avg vint_t from=450u to=500u
meas tran fhigh_b avg vint_t from=850u to=900u
meas tran high_a avg vint_t from=1050u to=1100u
meas tran high_b avg vint_t from=2050u to=2100u
meas tran flow_a avg vint_t from=2350u to=2400u
meas tran flow_b avg vint_t from=2750u to=2800u
meas tran low_a avg vint_t from=2950u to=3000u
meas tran low_b avg vint_t from=3950u to=4000u
meas tran in_a avg vint_t from=4050u to=4100u
meas tran in_b avg vint_t from=4150u to=4200u
* +-1 mV in fast mode, so Gm3's own offset and the floor drop out of the fast slope.
let slope_fast = ((plus_b - plus_a) - (minus_b - minus_a)) / 50u / 2m
let fslope_high = (fhigh_b - fhigh_a) / 400u
let fslope_low = (flow_b - flow_a) / 400u
let fv_high = (fhigh_a + fhigh_b) / 2
let fv_low = (flow_a + flow_b) / 2
let tau_fast_leak_ms = 1e3 * (fv_high - fv_low) / (fslope_low - fslope_high)
let a_int_fast = slope_fast * tau_fast_leak_ms / 1e3
let slope_high = (high_b - high_a) / 1m
let slope_low = (low_b - low_a) / 1m
let v_high = (high_a + high_b) / 2
let v_low = (low_a + low_b) / 2
let tau_leak_s = (v_high - v_low) / (slope_low - slope_high)
let drift = slope_high + v_high / tau_leak_s
let v_in = (in_a + in_b) / 2
let slope_norm = ((in_b - in_a) / 100u - drift + v_in / tau_leak_s) / 1m
let a_int = slope_norm * tau_leak_s
let floor_uv = -1e6 * drift / slope_norm
let k = $k_loop
let fu_hz = slope_norm * k / (2 * pi)
let fu_fast_hz = slope_fast * k / (2 * pi)
let tau_fast_us = 1e6 / (2 * pi * fu_fast_hz)
let idd_fast_ua = 1e6 * idd_fast_avg
let idd_ua = 1e6 * idd_avg
let reset_mv = abs(reset_raw)
let sign = slope_fast / abs(slope_fast)
echo "a_int = $&a_int"
echo "a_int_fast = $&a_int_fast"
echo "tau_leak_s = $&tau_leak_s"
echo "floor_uv = $&floor_uv"
echo "fu_hz = $&fu_hz"
echo "fu_fast_hz = $&fu_fast_hz"
echo "tau_fast_us = $&tau_fast_us"
echo "idd_ua = $&idd_ua"
echo "idd_fast_ua = $&idd_fast_ua"
echo "reset_mv = $&reset_mv"
echo "sign = $&sign"

* SLOW-MODE STEADY STATE
* The slow loop settles with tau_slow_ms to a residual of Vos1 / (1 + a_int k), plus the
* floor, here for a Vos1 of 2 mV.
let loop_gain = a_int * k
let tau_slow_ms = 1e3 / (slope_norm * k + 1 / tau_leak_s)
let residual_2mv_uv = 2000 / (1 + loop_gain)
echo "loop_gain = $&loop_gain"
echo "tau_slow_ms = $&tau_slow_ms"
echo "residual_2mv_uv = $&residual_2mv_uv"
.endc
.end
