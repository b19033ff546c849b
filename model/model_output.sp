texfill model: output stage two-port at its operating point in the buffer
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"

* SUPPLIES AND BIAS
* One bias block feeds both copies, from its ib_out and ib_gm1 outputs of 1 uA each, because a
* second texfill_bias in one deck stops ngspice at ss_cold (Pclm of its start-up pfet is
* negative, a BSIM4 fatal error that the first instance does not raise).
Vdd vdd 0 {vdd}
Xbias vdd 0 ib_b spare_1 ib_a spare_2 texfill_bias
Vspare_1 spare_1 0 0.6
Vspare_2 spare_2 0 0.6

* OPERATING POINT
* A bench transconductor closes the buffer loop around the first copy, so that vm sits
* where it does with out at 0.6 V.
Vin in 0 0.6
Xop vdd 0 vm_a out_a dump_a ib_a texfill_out
Cload_a out_a 0 10p
Gfirst 0 vm_a out_a in 40u
Rfirst vm_a 0 1g

* TWO-PORT
* The second copy has vm and out held by sources at the first copy's levels.
Xtwo vdd 0 vm_b out_b dump_b ib_b texfill_out
Vvm vm_b 0 dc 1.0 ac 1
Vout out_b 0 dc 0.6 ac 0

.control
op
let vm_level = v(vm_a)
let out_level = v(out_a)
alter vvm dc = vm_level
alter vout dc = out_level
echo "vm_level_v = $&vm_level"
echo "out_level_v = $&out_level"

* Y11 AND Y21 FROM VM, Y12 AND Y22 FROM OUT, AT 10 KHZ AND 1 MHZ
ac lin 1 10k 10k
let y11_re_10k = real(-i(vvm))
let y21_re_10k = real(-i(vout))
echo "y11_re_10k = $&y11_re_10k"
echo "y21_re_10k = $&y21_re_10k"
ac lin 1 1meg 1meg
let y11_im_1m = imag(-i(vvm))
let y21_re_1m = real(-i(vout))
let y21_im_1m = imag(-i(vout))
echo "y11_im_1m = $&y11_im_1m"
echo "y21_re_1m = $&y21_re_1m"
echo "y21_im_1m = $&y21_im_1m"
alter @vvm[acmag] = 0
alter @vout[acmag] = 1
ac lin 1 10k 10k
let y22_re_10k = real(-i(vout))
echo "y22_re_10k = $&y22_re_10k"
ac lin 1 1meg 1meg
let y12_re_1m = real(-i(vvm))
let y12_im_1m = imag(-i(vvm))
let y22_im_1m = imag(-i(vout))
echo "y12_re_1m = $&y12_re_1m"
echo "y12_im_1m = $&y12_im_1m"
echo "y22_im_1m = $&y22_im_1m"
.endc
.end
