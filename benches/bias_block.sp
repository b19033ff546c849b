bias block at dc, and its start from the zero-current state
.include ../circuit/texfill_bias.spice

VDD vdd 0 {vdd}
XDUT vdd 0 gm1 gm2 out rrl texfill_bias

* CONSUMER DIODES
* Each reference runs into a diode like its consumer's: the strong-inversion ib diodes of
* Gm1 and Gm2, the output stage's 4/2 and the ripple loop's ten 8/2 units.
VS1 gm1 d1 0
VS2 gm2 d2 0
VS3 out d3 0
VS4 rrl d4 0
XD1 d1 d1 d1m 0 sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD1B d1m d1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD2 d2 d2 d2m 0 sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD2B d2m d2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD3 d3 d3 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD4 d4 d4 0 0 sky130_fd_pr__nfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58

* ZERO-CURRENT START
* pb is held at vdd and nb at 0 for the operating point of the transient, then released.
* Gear integration avoids trapezoidal ringing in the current read through VS1.
.ic v(xdut.pb)={vdd} v(xdut.nb)=0 v(xdut.st)=0
.option method=gear

.control
op
let ib_gm1_ua = i(VS1)*1e6
let ib_gm2_ua = i(VS2)*1e6
let ib_out_ua = i(VS3)*1e6
let ib_rrl_ua = i(VS4)*1e6
let idd_ua = -i(VDD)*1e6
let nb_mv = v(xdut.nb)*1e3
let pb_mv = v(xdut.pb)*1e3
let st_mv = v(xdut.st)*1e3
let istart_ua = @m.xdut.xms1a.msky130_fd_pr__pfet_01v8[id]*1e6
let vsd_out_mv = 1000*(v(vdd) - v(gm1))
echo "ib_gm1_ua = $&ib_gm1_ua"
echo "ib_gm2_ua = $&ib_gm2_ua"
echo "ib_out_ua = $&ib_out_ua"
echo "ib_rrl_ua = $&ib_rrl_ua"
echo "idd_ua = $&idd_ua"
echo "nb_mv = $&nb_mv"
echo "pb_mv = $&pb_mv"
echo "st_mv = $&st_mv"
echo "istart_ua = $&istart_ua"
echo "vsd_out_mv = $&vsd_out_mv"
set ib_live = "$&ib_gm1_ua"

* From the zero-current state the reference must reach its live value; a core that stays
* off never crosses the band and the measure fails.
tran 0.1u 200u
let ratio = i(VS1)*1e6/$ib_live
meas tran t_start when ratio=0.95 rise=1
let zero_start_us = t_start*1e6
let ib_end_ua = i(VS1)[length(i(VS1)) - 1]*1e6
echo "zero_start_us = $&zero_start_us"
echo "ib_end_ua = $&ib_end_ua"
.endc
.end
