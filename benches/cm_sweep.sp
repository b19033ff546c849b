texfill input stages across the input common mode: gm and tail headroom of Gm1, Gm2 and Gm3
.include ../circuit/texfill_bias.spice
.include ../circuit/texfill_gm1.spice
.include ../circuit/texfill_gm2.spice
.include ../circuit/texfill_rrl.spice

* The three input stages sit on the real bias block with the controls held: phi1 high, Gm1
* in its normal state, Gm2 at full bias with its output on vm, the ripple loop in normal
* mode with its integrator reset. vm and dump are held at each stage's own mirror diode
* level, where the closed loop puts them. The input pair runs from 0.4 V to 0.8 V.
* gm is the sum of the small-signal gm of one side's input devices (both pairs), read from
* the models at the operating point. A tail's headroom is |Vds| - |Vdsat| of the tail
* device; it counts only for a tail that carries more than a tenth of its stage's current.
* The folding branch currents (one bottom sink, one NMOS cascode, one side of the top
* mirror) and the mirror node g are printed for Gm1 and Gm2.

.param vcm=0.6

* SOURCES
Vdd vdd 0 {vdd}
Vin in 0 {vcm}
Rinp in inp 1k
Rinn in inn 1k
Vhi hi 0 {vdd}
Vlo lo 0 0
Vvm1 vm1 0 0.78
Vdump1 dump1 0 0.78
Vvm2 vm2 0 0.78
Vdump2 dump2 0 0.78

* BLOCKS
Xbias vdd 0 ib_gm1 ib_gm2 ib_out ib_rrl texfill_bias
Xgm1 vdd 0 inp inn vm1 dump1 corp corn ib_gm1 hi lo lo texfill_gm1
Xgm2 vdd 0 inp inn vm2 dump2 ib_gm2 hi hi lo texfill_gm2
Xrrl vdd 0 inp inn corp corn ib_rrl hi lo lo hi texfill_rrl
* The output stage is not needed here; its reference is loaded by an equal diode.
XMLOAD ib_out ib_out 0 0 sky130_fd_pr__nfet_01v8 w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58

.control
set noaskquit
set gmin1 = 1e9
set gmax1 = 0
set room1 = 1e9
set gmin2 = 1e9
set gmax2 = 0
set room2 = 1e9
set gmin3 = 1e9
set gmax3 = 0
set room3 = 1e9
foreach cm 0.4 0.5 0.6 0.7 0.8
  alterparam vcm = $cm
  reset
  op
  let vg1 = v(xgm1.g)
  let vg2 = v(xgm2.g)
  repeat 3
    alter vvm1 dc = vg1
    alter vdump1 dc = vg1
    alter vvm2 dc = vg2
    alter vdump2 dc = vg2
    op
    let vg1 = v(xgm1.g)
    let vg2 = v(xgm2.g)
  end
  * Gm1
  let g1 = @m.xgm1.xmpa1.msky130_fd_pr__pfet_01v8[gm] + @m.xgm1.xmpa2.msky130_fd_pr__pfet_01v8[gm] + @m.xgm1.xmpa3.msky130_fd_pr__pfet_01v8[gm] + @m.xgm1.xmpa4.msky130_fd_pr__pfet_01v8[gm] + @m.xgm1.xmpa5.msky130_fd_pr__pfet_01v8[gm] + @m.xgm1.xmpa6.msky130_fd_pr__pfet_01v8[gm] + @m.xgm1.xmpa7.msky130_fd_pr__pfet_01v8[gm] + @m.xgm1.xmpa8.msky130_fd_pr__pfet_01v8[gm] + @m.xgm1.xmna1.msky130_fd_pr__nfet_01v8[gm] + @m.xgm1.xmna2.msky130_fd_pr__nfet_01v8[gm] + @m.xgm1.xmna3.msky130_fd_pr__nfet_01v8[gm] + @m.xgm1.xmna4.msky130_fd_pr__nfet_01v8[gm] + @m.xgm1.xmna5.msky130_fd_pr__nfet_01v8[gm] + @m.xgm1.xmna6.msky130_fd_pr__nfet_01v8[gm] + @m.xgm1.xmna7.msky130_fd_pr__nfet_01v8[gm] + @m.xgm1.xmna8.msky130_fd_pr__nfet_01v8[gm]
  let g1_us = 1e6 * g1
  let pt1_ua = 1e6 * abs(@m.xgm1.xmtail1.msky130_fd_pr__pfet_01v8[id] + @m.xgm1.xmtail2.msky130_fd_pr__pfet_01v8[id] + @m.xgm1.xmtail3.msky130_fd_pr__pfet_01v8[id] + @m.xgm1.xmtail4.msky130_fd_pr__pfet_01v8[id])
  let nt1_ua = 1e6 * abs(@m.xgm1.xmnt1.msky130_fd_pr__nfet_01v8[id] + @m.xgm1.xmnt2.msky130_fd_pr__nfet_01v8[id] + @m.xgm1.xmnt3.msky130_fd_pr__nfet_01v8[id])
  let ph1_mv = 1000 * (abs(@m.xgm1.xmtail1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xgm1.xmtail1.msky130_fd_pr__pfet_01v8[vdsat]))
  let nh1_mv = 1000 * (abs(@m.xgm1.xmnt1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xgm1.xmnt1.msky130_fd_pr__nfet_01v8[vdsat]))
  let k1_ua = 1e6 * (@m.xgm1.xmkl1.msky130_fd_pr__nfet_01v8[id] + @m.xgm1.xmkl2.msky130_fd_pr__nfet_01v8[id] + @m.xgm1.xmkl3.msky130_fd_pr__nfet_01v8[id])
  let c1_ua = 1e6 * @m.xgm1.xmcnl.msky130_fd_pr__nfet_01v8[id]
  let m1_ua = -1e6 * (@m.xgm1.xmtl1.msky130_fd_pr__pfet_01v8[id] + @m.xgm1.xmtl2.msky130_fd_pr__pfet_01v8[id])
  let vgm1_mv = 1000 * v(xgm1.g)
  * Gm2
  let g2 = @m.xgm2.xmpa1.msky130_fd_pr__pfet_01v8[gm] + @m.xgm2.xmpa2.msky130_fd_pr__pfet_01v8[gm] + @m.xgm2.xmpa3.msky130_fd_pr__pfet_01v8[gm] + @m.xgm2.xmpa4.msky130_fd_pr__pfet_01v8[gm] + @m.xgm2.xmpa5.msky130_fd_pr__pfet_01v8[gm] + @m.xgm2.xmpa6.msky130_fd_pr__pfet_01v8[gm] + @m.xgm2.xmpa7.msky130_fd_pr__pfet_01v8[gm] + @m.xgm2.xmpa8.msky130_fd_pr__pfet_01v8[gm] + @m.xgm2.xmna1.msky130_fd_pr__nfet_01v8[gm] + @m.xgm2.xmna2.msky130_fd_pr__nfet_01v8[gm] + @m.xgm2.xmna3.msky130_fd_pr__nfet_01v8[gm] + @m.xgm2.xmna4.msky130_fd_pr__nfet_01v8[gm] + @m.xgm2.xmna5.msky130_fd_pr__nfet_01v8[gm] + @m.xgm2.xmna6.msky130_fd_pr__nfet_01v8[gm] + @m.xgm2.xmna7.msky130_fd_pr__nfet_01v8[gm] + @m.xgm2.xmna8.msky130_fd_pr__nfet_01v8[gm]
  let g2_us = 1e6 * g2
  let pt2_ua = 1e6 * abs(@m.xgm2.xmtail1.msky130_fd_pr__pfet_01v8[id] + @m.xgm2.xmtail2.msky130_fd_pr__pfet_01v8[id] + @m.xgm2.xmtail3.msky130_fd_pr__pfet_01v8[id] + @m.xgm2.xmtail4.msky130_fd_pr__pfet_01v8[id])
  let nt2_ua = 1e6 * abs(@m.xgm2.xmnt1.msky130_fd_pr__nfet_01v8[id] + @m.xgm2.xmnt2.msky130_fd_pr__nfet_01v8[id] + @m.xgm2.xmnt3.msky130_fd_pr__nfet_01v8[id])
  let ph2_mv = 1000 * (abs(@m.xgm2.xmtail1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xgm2.xmtail1.msky130_fd_pr__pfet_01v8[vdsat]))
  let nh2_mv = 1000 * (abs(@m.xgm2.xmnt1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xgm2.xmnt1.msky130_fd_pr__nfet_01v8[vdsat]))
  let k2_ua = 1e6 * (@m.xgm2.xmkl1.msky130_fd_pr__nfet_01v8[id] + @m.xgm2.xmkl2.msky130_fd_pr__nfet_01v8[id] + @m.xgm2.xmkl3.msky130_fd_pr__nfet_01v8[id])
  let c2_ua = 1e6 * @m.xgm2.xmcnl.msky130_fd_pr__nfet_01v8[id]
  let m2_ua = -1e6 * (@m.xgm2.xmtl1.msky130_fd_pr__pfet_01v8[id] + @m.xgm2.xmtl2.msky130_fd_pr__pfet_01v8[id])
  let vgm2_mv = 1000 * v(xgm2.g)
  * Gm3
  let g3 = @m.xrrl.xmn1a.msky130_fd_pr__nfet_01v8[gm] + @m.xrrl.xmn1b.msky130_fd_pr__nfet_01v8[gm] + @m.xrrl.xmn1c.msky130_fd_pr__nfet_01v8[gm] + @m.xrrl.xmn1d.msky130_fd_pr__nfet_01v8[gm] + @m.xrrl.xmp1a.msky130_fd_pr__pfet_01v8[gm] + @m.xrrl.xmp1b.msky130_fd_pr__pfet_01v8[gm] + @m.xrrl.xmp1c.msky130_fd_pr__pfet_01v8[gm] + @m.xrrl.xmp1d.msky130_fd_pr__pfet_01v8[gm] + @m.xrrl.xmp1e.msky130_fd_pr__pfet_01v8[gm] + @m.xrrl.xmp1f.msky130_fd_pr__pfet_01v8[gm] + @m.xrrl.xmp1g.msky130_fd_pr__pfet_01v8[gm] + @m.xrrl.xmp1h.msky130_fd_pr__pfet_01v8[gm]
  let g3_ns = 1e9 * g3
  let pt3_na = 1e9 * abs(@m.xrrl.xmpt1.msky130_fd_pr__pfet_01v8[id] + @m.xrrl.xmpt2.msky130_fd_pr__pfet_01v8[id])
  let nt3_na = 1e9 * abs(@m.xrrl.xmnt.msky130_fd_pr__nfet_01v8[id])
  let ph3_mv = 1000 * (abs(@m.xrrl.xmpt1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xrrl.xmpt1.msky130_fd_pr__pfet_01v8[vdsat]))
  let nh3_mv = 1000 * (abs(@m.xrrl.xmnt.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xrrl.xmnt.msky130_fd_pr__nfet_01v8[vdsat]))
  echo "cm $cm gm1 gm_us $&g1_us ptail_ua $&pt1_ua ptail_room_mv $&ph1_mv ntail_ua $&nt1_ua ntail_room_mv $&nh1_mv"
  echo "cm $cm gm1 sink_ua $&k1_ua cascode_ua $&c1_ua mirror_ua $&m1_ua g_mv $&vgm1_mv"
  echo "cm $cm gm2 gm_us $&g2_us ptail_ua $&pt2_ua ptail_room_mv $&ph2_mv ntail_ua $&nt2_ua ntail_room_mv $&nh2_mv"
  echo "cm $cm gm2 sink_ua $&k2_ua cascode_ua $&c2_ua mirror_ua $&m2_ua g_mv $&vgm2_mv"
  echo "cm $cm gm3 gm_ns $&g3_ns ptail_na $&pt3_na ptail_room_mv $&ph3_mv ntail_na $&nt3_na ntail_room_mv $&nh3_mv"
  * Running extremes: the gm of each stage, and the headroom of each tail that carries
  * more than a tenth of its stage's tail current.
  let act1 = 0.1 * (pt1_ua + nt1_ua)
  let act2 = 0.1 * (pt2_ua + nt2_ua)
  let act3 = 0.1 * (pt3_na + nt3_na)
  let r1 = 1e9
  if pt1_ua > act1
    let r1 = ph1_mv
  end
  if nt1_ua > act1
    if nh1_mv < r1
      let r1 = nh1_mv
    end
  end
  let r2 = 1e9
  if pt2_ua > act2
    let r2 = ph2_mv
  end
  if nt2_ua > act2
    if nh2_mv < r2
      let r2 = nh2_mv
    end
  end
  let r3 = 1e9
  if pt3_na > act3
    let r3 = ph3_mv
  end
  if nt3_na > act3
    if nh3_mv < r3
      let r3 = nh3_mv
    end
  end
  let a = $room1
  if r1 < a
    set room1 = "$&r1"
  end
  let a = $room2
  if r2 < a
    set room2 = "$&r2"
  end
  let a = $room3
  if r3 < a
    set room3 = "$&r3"
  end
  let a = $gmin1
  if g1_us < a
    set gmin1 = "$&g1_us"
  end
  let a = $gmax1
  if g1_us > a
    set gmax1 = "$&g1_us"
  end
  let a = $gmin2
  if g2_us < a
    set gmin2 = "$&g2_us"
  end
  let a = $gmax2
  if g2_us > a
    set gmax2 = "$&g2_us"
  end
  let a = $gmin3
  if g3_ns < a
    set gmin3 = "$&g3_ns"
  end
  let a = $gmax3
  if g3_ns > a
    set gmax3 = "$&g3_ns"
  end
end
let gm1_min_us = $gmin1
let gm1_spread_pct = 100 * ($gmax1 - $gmin1) / $gmin1
let gm1_room_min_mv = $room1
let gm2_min_us = $gmin2
let gm2_spread_pct = 100 * ($gmax2 - $gmin2) / $gmin2
let gm2_room_min_mv = $room2
let gm3_min_ns = $gmin3
let gm3_spread_pct = 100 * ($gmax3 - $gmin3) / $gmin3
let gm3_room_min_mv = $room3
echo "gm1_min_us = $&gm1_min_us"
echo "gm1_spread_pct = $&gm1_spread_pct"
echo "gm1_room_min_mv = $&gm1_room_min_mv"
echo "gm2_min_us = $&gm2_min_us"
echo "gm2_spread_pct = $&gm2_spread_pct"
echo "gm2_room_min_mv = $&gm2_room_min_mv"
echo "gm3_min_ns = $&gm3_min_ns"
echo "gm3_spread_pct = $&gm3_spread_pct"
echo "gm3_room_min_mv = $&gm3_room_min_mv"
.endc
.end
