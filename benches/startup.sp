bias start-up on a supply ramp
.include ../circuit/texfill_bias.spice
.param tramp=100u
.csparam tramp={tramp}

* Gear integration avoids trapezoidal ringing in the sensed branch current after a fast ramp.
.option method=gear

VDD vdd 0 PWL(0 0 {tramp} {vdd})
XDUT vdd 0 gm1 gm2 out rrl texfill_bias

* CONSUMER DIODES
VS1 gm1 d1 0
XD1 d1 d1 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XD2 gm2 gm2 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XD3 out out 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XD4 rrl rrl 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
save i(VS1) vdd
tran 0.1u 300u
let ifinal = i(VS1)[length(i(VS1)) - 1]
let band = abs(i(VS1) / ifinal - 1)
meas tran tlast when band=0.05 cross=last
let settle_us = (tlast - tramp) * 1e6
if settle_us < 0
  let settle_us = 0
end
let ib_final_ua = ifinal * 1e6
echo "settle_us = $&settle_us"
echo "ib_final_ua = $&ib_final_ua"
.endc
.end
