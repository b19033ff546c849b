output stage in unity gain with an ideal first stage
.include ../circuit/texfill_out.spice

VDD vdd 0 {vdd}
VINP inp 0 {vcm}
IB vdd ib 1u
XDUT vdd 0 vm out dump ib texfill_out
CL out 0 10p

* IDEAL FIRST STAGE
* The loop is broken for .ac at the control input of G1. LB and CB hold fb at out for DC and pass
* the test signal from VT above a millihertz.
G1 0 vm fb inp 40u
RM vm 0 1g
CM vm 0 50f
LB out fb 1e12
CB fb t 1e6
VT t 0 dc 0 ac 1

.csparam vtop={vdd - 0.1}

.control
save v(out) v(vm) v(fb) v(dump) v(ib) i(VDD) @m.xdut.xmp1.msky130_fd_pr__pfet_01v8[gm] @m.xdut.xmp1.msky130_fd_pr__pfet_01v8[gds] @m.xdut.xmn1.msky130_fd_pr__nfet_01v8[gds]
op
let vm_mv = v(vm) * 1e3
let dump_minus_vm_mv = (v(dump) - v(vm)) * 1e3
let idd_ua = -i(VDD) * 1e6
let gm_sum = 0
let gm_sum = gm_sum + @m.xdut.xmp1.msky130_fd_pr__pfet_01v8[gm]
let gm_sum = gm_sum + @m.xdut.xmp2.msky130_fd_pr__pfet_01v8[gm]
let gm_sum = gm_sum + @m.xdut.xmp3.msky130_fd_pr__pfet_01v8[gm]
let gm_sum = gm_sum + @m.xdut.xmp4.msky130_fd_pr__pfet_01v8[gm]
let gm_sum = gm_sum + @m.xdut.xmp5.msky130_fd_pr__pfet_01v8[gm]
let gm_sum = gm_sum + @m.xdut.xmp6.msky130_fd_pr__pfet_01v8[gm]
let gm_sum = gm_sum + @m.xdut.xmp7.msky130_fd_pr__pfet_01v8[gm]
let gm_sum = gm_sum + @m.xdut.xmp8.msky130_fd_pr__pfet_01v8[gm]
let gm_sum = gm_sum + @m.xdut.xmp9.msky130_fd_pr__pfet_01v8[gm]
let gm_sum = gm_sum + @m.xdut.xmp10.msky130_fd_pr__pfet_01v8[gm]
let gm_sum = gm_sum + @m.xdut.xmp11.msky130_fd_pr__pfet_01v8[gm]
let gm_sum = gm_sum + @m.xdut.xmp12.msky130_fd_pr__pfet_01v8[gm]
let gm_sum = gm_sum + @m.xdut.xmp13.msky130_fd_pr__pfet_01v8[gm]
let gm_sum = gm_sum + @m.xdut.xmp14.msky130_fd_pr__pfet_01v8[gm]
let gm_sum = gm_sum + @m.xdut.xmp15.msky130_fd_pr__pfet_01v8[gm]
let gm_sum = gm_sum + @m.xdut.xmp16.msky130_fd_pr__pfet_01v8[gm]
let gm_sum = gm_sum + @m.xdut.xmp17.msky130_fd_pr__pfet_01v8[gm]
let gm_sum = gm_sum + @m.xdut.xmp18.msky130_fd_pr__pfet_01v8[gm]
let gm_sum = gm_sum + @m.xdut.xmp19.msky130_fd_pr__pfet_01v8[gm]
let gm_sum = gm_sum + @m.xdut.xmp20.msky130_fd_pr__pfet_01v8[gm]
let gm_out_us = gm_sum * 1e6
set vm_mv = "$&vm_mv"
set dump_minus_vm_mv = "$&dump_minus_vm_mv"
set idd_ua = "$&idd_ua"
set gm_out_us = "$&gm_out_us"
let out_mv = v(out) * 1e3
let ib_mv = v(ib) * 1e3
set out_mv = "$&out_mv"
set ib_mv = "$&ib_mv"

* OUTPUT RANGE
* Every output unit sees the same voltages as XMP1 and XMN1, so the stage gain is one unit's
* gm over gds, and the loop gain follows it with the ideal first stage held fixed.
dc VINP 0.05 $&vtop 0.005
let gain_db = db(@m.xdut.xmp1.msky130_fd_pr__pfet_01v8[gm] / (@m.xdut.xmp1.msky130_fd_pr__pfet_01v8[gds] + @m.xdut.xmn1.msky130_fd_pr__nfet_01v8[gds]))
let limit_db = vecmax(gain_db) - 6
let last = length(gain_db) - 1
let out_low_mv = 50
let out_high_mv = vtop * 1e3
if gain_db[0] < limit_db
  meas dc vlow when gain_db=limit_db rise=1
  let out_low_mv = vlow * 1e3
end
if gain_db[last] < limit_db
  meas dc vhigh when gain_db=limit_db fall=last
  let out_high_mv = vhigh * 1e3
end
let stage_gain_db = vecmax(gain_db)
set out_low_mv = "$&out_low_mv"
set out_high_mv = "$&out_high_mv"
set stage_gain_db = "$&stage_gain_db"

* LOOP GAIN
ac dec 40 1m 1g
let tloop = -v(out) / v(fb)
let tdb = db(tloop)
let tph = 180 / pi * cph(tloop)
meas ac fc when tdb=0
meas ac phc find tph at=fc
let pm_deg = 180 + phc
let gbw_mhz = fc / 1e6

echo "pm_deg = $&pm_deg"
echo "gbw_mhz = $&gbw_mhz"
echo "gm_out_us = $gm_out_us"
echo "idd_ua = $idd_ua"
echo "vm_mv = $vm_mv"
echo "dump_minus_vm_mv = $dump_minus_vm_mv"
echo "out_low_mv = $out_low_mv"
echo "out_high_mv = $out_high_mv"
echo "stage_gain_db = $stage_gain_db"
echo "out_mv = $out_mv"
echo "ib_mv = $ib_mv"
.endc
.end
