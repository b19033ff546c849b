texfill model: ripple loop unity-gain frequency and loop gain around Gm1, choppers held
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"

* STATIC LOOP
* Gm1, the output stage and the ripple loop, all held in phi1, as a unity-gain buffer. Vos
* stands in for Gm1's offset, and out - inp = Vos/(1 + L) gives the ripple loop's own gain L.
Vdd vdd 0 {vdd}
Xbias vdd 0 ib_gm1 spare ib_out ib_rrl texfill_bias
Vspare spare 0 0.6
Vhigh high 0 {vdd}
Vinput input 0 {vcm}
Rinput input inp 1k
Vos inp_gm1 inp 0 ac 1
Xgm1 vdd 0 inp_gm1 out vm dump corp_gm1 corn_gm1 ib_gm1 high 0 0 texfill_gm1
Xout vdd 0 vm out dump ib_out texfill_out
Cload out 0 10p
Xrrl vdd 0 inp out corp_rrl corn_rrl ib_rrl high 0 0 0 texfill_rrl
Vcorp corp_rrl corp_gm1 0
Vcorn corn_rrl corn_gm1 0
* With phi1 held the sample-and-hold never refreshes the level GmRRL reads, so GmRRL's gates
* are tied to the followers.
Vtie_p xrrl.gp xrrl.gpr 0
Vtie_n xrrl.gn xrrl.gnr 0

.control
op
let residual_dc_uv = 1e6 * (v(out) - v(inp))
echo "residual_dc_uv = $&residual_dc_uv"

* LOOP GAIN
* Below f_u the loop gain is the integrator's, so f x |L| gives f_u.
ac lin 1 1 1
let loop = 1 / (v(out) - v(inp)) - 1
let loop_1hz = mag(loop)
echo "loop_1hz = $&loop_1hz"
ac lin 1 0.01 0.01
let loop = 1 / (v(out) - v(inp)) - 1
let loop_10mhz = mag(loop)
echo "loop_10mhz = $&loop_10mhz"
ac lin 1 0.1 0.1
let loop = 1 / (v(out) - v(inp)) - 1
let loop_100mhz = mag(loop)
echo "loop_100mhz = $&loop_100mhz"
.endc
.end
