bias block at dc
.include ../circuit/texfill_bias.spice

VDD vdd 0 {vdd}
XDUT vdd 0 gm1 gm2 out rrl texfill_bias

* CONSUMER DIODES
VS1 gm1 d1 0
VS2 gm2 d2 0
VS3 out d3 0
VS4 rrl d4 0
XD1 d1 d1 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XD2 d2 d2 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XD3 d3 d3 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XD4 d4 d4 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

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
echo "ib_gm1_ua = $&ib_gm1_ua"
echo "ib_gm2_ua = $&ib_gm2_ua"
echo "ib_out_ua = $&ib_out_ua"
echo "ib_rrl_ua = $&ib_rrl_ua"
echo "idd_ua = $&idd_ua"
echo "nb_mv = $&nb_mv"
echo "pb_mv = $&pb_mv"
echo "st_mv = $&st_mv"
echo "istart_ua = $&istart_ua"
.endc
.end
