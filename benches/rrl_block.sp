texfill_rrl block testbench
.include ../circuit/texfill_rrl.spice

.param tbit=390.625n
.param half=25u

* SUPPLIES
Vdd vdd 0 {vdd}
Vref_supply vdd_ref 0 {vdd}
Iib vdd_ref ib 1u
Vdd_static vdd_static 0 {vdd}
Iib_static vdd_static ib_static 1u

* INPUT
* The differential step of +-1 mV follows phi1 and flips in the middle of the non-overlap.
Vinp inp_src 0 PULSE({vcm+0.5m} {vcm-0.5m} {half+0.75*tbit} 1n 1n {half-1n} {2*half})
Vinn inn_src 0 PULSE({vcm-0.5m} {vcm+0.5m} {half+0.75*tbit} 1n 1n {half-1n} {2*half})
Rinp inp_src inp 1k
Rinn inn_src inn 1k
Vinp_static inp_static_src 0 DC {vcm} AC 0.5
Vinn_static inn_static_src 0 DC {vcm} AC -0.5
Rinp_static inp_static_src inp_static 1k
Rinn_static inn_static_src inn_static 1k

* CONTROLS
Vphi1 phi1 0 PULSE({vdd} 0 {half+tbit/2} 2n 2n {half+tbit/2-2n} {2*half})
Vphi2 phi2 0 PULSE(0 {vdd} {half+tbit} 2n 2n {half-tbit/2-2n} {2*half})
Vreset reset 0 PULSE({vdd} 0 4u 2n 2n 1 2)
Vfast fast 0 PULSE({vdd} 0 37.5u 2n 2n 1 2)
Vhigh high 0 {vdd}

* CORRECTION NODES
Vcorp corp 0 0.3
Vcorn corn 0 0.3
Vcorp_static corp_static 0 0.3
Vcorn_static corn_static 0 0.3

* DUT
Xdut vdd 0 inp inn corp corn ib phi1 phi2 fast reset texfill_rrl

* STATIC COPY FOR THE SMALL-SIGNAL FIGURES
* phi1 held, reset and fast low, so the integrator is open and only its own output resistance limits the gain.
Xstatic vdd_static 0 inp_static inn_static corp_static corn_static ib_static high 0 0 0 texfill_rrl

.control
save vdd#branch vcorp#branch vcorn#branch vcorp_static#branch vcorn_static#branch xdut.intp xdut.intn xstatic.intp xstatic.intn

* SMALL SIGNAL
op
ac dec 1 1u 10u
let vint = xstatic.intp - xstatic.intn
let a_int = mag(vint[0])
let gm_rrl_us = 1e6 * mag(vcorp_static#branch[0] - vcorn_static#branch[0]) / mag(vint[0])
echo "a_int = $&a_int"
echo "gm_rrl_us = $&gm_rrl_us"

* TRANSIENT
* Each slope is taken inside one half-period, because every chop transition shares the
* charge of the Gm3 output nodes between the two integrator nodes.
tran 20n 280u 0 100n
let idd = -vdd#branch
let icor = vcorp#branch - vcorn#branch
let vint_mv = 1000 * (xdut.intp - xdut.intn)
meas tran idd_fast_avg avg idd from=5u to=24u
meas tran idd_avg avg idd from=251u to=274u
meas tran reset_raw find vint_mv at=3.9u
meas tran icor_f1 find icor at=6u
meas tran icor_f2 find icor at=24u
meas tran icor_n1 find icor at=252.5u
meas tran icor_n2 find icor at=272.5u
let idd_fast_ua = 1e6 * idd_fast_avg
let idd_ua = 1e6 * idd_avg
let reset_mv = abs(reset_raw)
let slope_fast = (icor_f2 - icor_f1) / 18u
let slope_norm = (icor_n2 - icor_n1) / 20u
let fu_fast_hz = slope_fast / 1m / (2 * pi * 40u)
let fu_hz = slope_norm / 1m / (2 * pi * 40u)
let sign = slope_fast / abs(slope_fast)
echo "idd_ua = $&idd_ua"
echo "idd_fast_ua = $&idd_fast_ua"
echo "fu_hz = $&fu_hz"
echo "fu_fast_hz = $&fu_fast_hz"
echo "reset_mv = $&reset_mv"
echo "sign = $&sign"
.endc
.end
