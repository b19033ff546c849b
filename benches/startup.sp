texfill bias start-up with every consumer, supply ramps and a start from zero current
.include ../circuit/texfill_bias.spice
.include ../circuit/texfill_gm1.spice
.include ../circuit/texfill_gm2.spice
.include ../circuit/texfill_out.spice
.include ../circuit/texfill_rrl.spice
.param tramp=100u supply_start=0 core_start=0
.csparam tramp={tramp}

* Gear integration avoids trapezoidal ringing in the sensed branch currents after a fast ramp.
.options method=gear reltol=1e-4

* SUPPLY AND INPUT
* supply_start = 1 holds the supply at its full value from t = 0.
Vdd vdd 0 PWL(0 {supply_start*vdd} {tramp} {vdd})
Vinput source 0 {vcm}
Rsource source inp 1k

* CONTROLS IN THE RESET STATE
* The timing generator holds phi1, rrl_fast and rrl_reset high and the rest low while the
* supply comes up, so they follow the supply here.
Rphi1 vdd phi1 1k
Rphi2 phi2 0 1k
Rfill fill 0 1k
Rbias_en bias_en 0 1k
Rrrl_fast vdd rrl_fast 1k
Rrrl_reset vdd rrl_reset 1k

* AMPLIFIER FROM ITS BLOCKS
* The top level's nets, with a sense source in each reference line.
Xbias vdd 0 ib_gm1 ib_gm2 ib_out ib_rrl texfill_bias
Vsense_gm1 ib_gm1 ib_gm1_in 0
Vsense_gm2 ib_gm2 ib_gm2_in 0
Vsense_out ib_out ib_out_in 0
Vsense_rrl ib_rrl ib_rrl_in 0
Xgm1 vdd 0 inp out vm dump corp corn ib_gm1_in phi1 phi2 fill texfill_gm1
Xgm2 vdd 0 inp out vm dump ib_gm2_in bias_en fill rrl_fast texfill_gm2
Xout vdd 0 vm out dump ib_out_in texfill_out
Xrrl vdd 0 inp out corp corn ib_rrl_in phi1 phi2 rrl_fast rrl_reset texfill_rrl
Cwire_vm vm 0 20f
Cwire_dump dump 0 20f
Cwire_corp corp 0 10f
Cwire_corn corn 0 10f
Cload out 0 10p

* ZERO-CURRENT STATE
* core_start = 1 starts the core with its PMOS gates at the supply and its NMOS gates at
* ground, where no current flows; with core_start = 0 every node starts at 0 V.
.ic v(xbias.pb)={core_start*vdd} v(xbias.nb)=0

.control
save i(Vsense_gm1) i(Vsense_gm2) i(Vsense_out) i(Vsense_rrl)

* LIVE CURRENT AT THIS CORNER
alterparam supply_start=1
reset
op
let live_gm1 = i(Vsense_gm1)
let live_gm2 = i(Vsense_gm2)
let live_out = i(Vsense_out)
let live_rrl = i(Vsense_rrl)
set live_gm1 = "$&live_gm1"
set live_gm2 = "$&live_gm2"
set live_out = "$&live_out"
set live_rrl = "$&live_rrl"
let live_low_ua = 1e6 * min(min(live_gm1, live_gm2), min(live_out, live_rrl))
let live_high_ua = 1e6 * max(max(live_gm1, live_gm2), max(live_out, live_rrl))
let ib_live_ua = 1e6 * live_gm1
echo "ib_live_ua = $&ib_live_ua"
* A reference far from its design value means that the operating point is not the live
* state, so there is nothing to settle to and the bench must give no figure.
if live_low_ua < 0.5 or live_high_ua > 2
  echo "startup: the operating point holds $&live_low_ua to $&live_high_ua uA, not a live reference"
  let no_live_reference = missing_vector
end

* RAMPS AND THE ZERO-CURRENT START
* Each run gives the time from the end of its ramp until every reference has stayed
* within 5 % of its live value. A reference still outside the band at the end of the run
* gives the whole time after the ramp, so a core that never starts fails the limit.
set ramps = ( 1e-6 100e-6 1e-3 1e-9 )
set starts = ( 0 0 0 1 )
set tags = ( ramp_1us ramp_100us ramp_1ms zero_current )
set worst = 0
set index = 1
foreach tag $tags
  set ramp_now = $ramps[$index]
  set start_now = $starts[$index]
  alterparam tramp = $ramp_now
  alterparam supply_start = $start_now
  alterparam core_start = $start_now
  reset
  let stop_now = $ramp_now + 200u
  tran 0.1u $&stop_now 0 0.5u uic
  let out_gm1 = abs(i(Vsense_gm1) / $live_gm1 - 1) gt 0.05
  let out_gm2 = abs(i(Vsense_gm2) / $live_gm2 - 1) gt 0.05
  let out_out = abs(i(Vsense_out) / $live_out - 1) gt 0.05
  let out_rrl = abs(i(Vsense_rrl) / $live_rrl - 1) gt 0.05
  let outside = time * ((out_gm1 + out_gm2 + out_out + out_rrl) gt 0)
  let settle = 1e6 * (vecmax(outside) - $ramp_now)
  if settle < 0
    let settle = 0
  end
  let end_ua = 1e6 * i(Vsense_gm1)[length(time) - 1]
  echo "settle_{$tag}_us = $&settle"
  echo "end_{$tag}_ua = $&end_ua"
  let worst = $worst
  if settle > worst
    set worst = "$&settle"
  end
  let next = $index + 1
  set index = "$&next"
end
let settle_us = $worst
echo "settle_us = $&settle_us"
.endc
.end
