texfill residual offset and ripple at one corner
.include ../build/xschem/texfill.spice
.include timing.inc
.param fill_en=1 chop_en=1

* SOURCES
Vdd vdd 0 {vdd}
Vinput source 0 {vcm}
Rsource source inp 1k

* AMPLIFIER
Xamp vdd 0 inp out phi1 phi2 fill bias_en rrl_fast rrl_reset out texfill
Cload out 0 10p

* ANALYSIS
.options reltol=1e-5 vntol=10n abstol=1p method=gear
.control
save v(inp) v(out) v(phi1) v(phi2) v(fill) v(bias_en) v(rrl_fast) v(rrl_reset) v(xamp.xrrl.intp) v(xamp.xrrl.intn)
tran 10n 600u 0 90n
* For the review: the timing outputs from reset on, and the integrator across the fall of
* rrl_fast (written, not judged).
let integrator = v(xamp.xrrl.intp) - v(xamp.xrrl.intn)
wrdata residual_timing.txt v(phi1) v(phi2) v(fill) v(bias_en) v(rrl_fast) v(rrl_reset) integrator
let error = v(out) - v(inp)
linearize error
wrdata residual_error.txt error
.endc
.end
