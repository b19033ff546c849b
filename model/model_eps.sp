texfill model: Gm2 against Gm1 at full bias, gm, eps and both offsets
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.param vdiff=0

* SOURCES
Vdd vdd 0 {vdd}
Vinp source_p 0 dc {vcm+vdiff/2} ac 0.5
Vinn source_n 0 dc {vcm-vdiff/2} ac -0.5
Rsource_p source_p inp 1k
Rsource_n source_n inn 1k
Vhigh high 0 {vdd}
Vlow low 0 0

* BLOCKS
* The instances and kit devices come in the Gm2 block testbench's order, so that a seed gives
* every device the same mismatch draw there and here. Gm1 and Gm2 share the input and each
* drives its own held vm.
Xbias vdd 0 ib_gm1 ib_gm2 ib_out ib_rrl texfill_bias
Xgm1 vdd 0 inp inn vm1 dump1 corp corn ib_gm1 phi1 phi2 low texfill_gm1
Xgm2 vdd 0 inp inn vm dump ib_gm2 high high low texfill_gm2
Vphi1 phi1 0 {vdd}
Vphi2 phi2 0 0
Vvm1 vm1 0 dc {vdd-1.0} ac 0
Vdump1 dump1 0 {vdd-1.0}
Vvm vm 0 dc {vdd-1.0} ac 0
Vdump dump 0 {vdd-1.0}
Icorp vdd corp 50n
Icorn vdd corn 50n
XMLOAD_OUT ib_out ib_out 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLOAD_RRL ib_rrl ib_rrl 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

.control
* HOLD EACH VM AT ITS MIRROR DIODE
op
let vsupply = v(vdd)
set vsup = "$&vsupply"
repeat 3
  let vg = v(xgm2.g)
  let vg1 = v(xgm1.g)
  alter vvm dc = vg
  alter vdump dc = vg
  alter vvm1 dc = vg1
  alter vdump1 dc = vg1
  op
end

* GM OF BOTH, GM1 IN BOTH PHASES
ac lin 1 1k 1k
let gm2_us = abs(i(vvm)) * 1e6
let gm1_phi1_us = abs(i(vvm1)) * 1e6
let gm2_signed = real(i(vvm))
let gm1_sign = real(i(vvm1)) / abs(real(i(vvm1)))
set gm2_text = "$&gm2_us"
set gm1_phi1_text = "$&gm1_phi1_us"
set gm2_signed_text = "$&gm2_signed"
echo "gm2_us = $&gm2_us"
echo "gm1_sign = $&gm1_sign"
alter vphi1 dc = 0
alter vphi2 dc = $vsup
op
let vg1 = v(xgm1.g)
alter vvm1 dc = vg1
alter vdump1 dc = vg1
op
ac lin 1 1k 1k
let gm1_phi2_us = abs(i(vvm1)) * 1e6
let gm1_phi1_us = $gm1_phi1_text
let gm1_us = (gm1_phi1_us + gm1_phi2_us) / 2
let eps_pct = 100 * ($gm2_text / gm1_us - 1)
echo "gm1_us = $&gm1_us"
echo "eps_pct = $&eps_pct"
alter vphi1 dc = $vsup
alter vphi2 dc = 0

* OFFSETS
* The differential input that nulls each block's current into its held vm, by three Newton
* steps on the shared input, first Gm2 at full bias and then Gm1 in phi1.
set vos2_text = 0
set vos1_text = 0
foreach block 2 1
  alterparam vdiff = 0
  reset
  op
  set vos_text = 0
  repeat 3
    if $block eq 2
      let vos = $vos_text - i(vvm) / ($gm2_signed_text)
    else
      let vos = $vos_text - i(vvm1) / ($gm2_signed_text)
    end
    set vos_text = "$&vos"
    alterparam vdiff = $vos_text
    reset
    op
    let vg = v(xgm2.g)
    let vg1 = v(xgm1.g)
    alter vvm dc = vg
    alter vdump dc = vg
    alter vvm1 dc = vg1
    alter vdump1 dc = vg1
    op
  end
  if $block eq 2
    set vos2_text = $vos_text
    let residual = 1e9 * i(vvm)
    echo "vos2_residual_na = $&residual"
  else
    set vos1_text = $vos_text
    let residual = 1e9 * i(vvm1)
    echo "vos1_residual_na = $&residual"
  end
end
let vos2_mv = 1000 * $vos2_text
let vos1_mv = 1000 * $vos1_text
echo "vos2_mv = $&vos2_mv"
echo "vos1_mv = $&vos1_mv"
.endc
.end
