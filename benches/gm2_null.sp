texfill Gm2 offset-nulling loop with the timing generator: correction gain, fast settling, kick, window offset, slow mode
.include ../circuit/texfill_bias.spice
.include ../circuit/texfill_gm1.spice
.include ../circuit/texfill_gm2.spice
.include ../circuit/texfill_out.spice
.include timing.inc
.param fill_en=1 chop_en=1
.param vfast=3m vslow=100u

* SOURCES
* The differential input steps by vfast from 60 to 150 us while rrl_fast is high, and by
* vslow from 640 us, when the loop is in slow mode at every corner. The measures below
* repeat both.
Vdd vdd 0 {vdd}
Vinp source_p 0 PWL(0 {vcm} 60u {vcm} 60.1u {vcm+vfast/2} 150u {vcm+vfast/2} 150.1u {vcm} 640u {vcm} 640.1u {vcm+vslow/2})
Vinn source_n 0 PWL(0 {vcm} 60u {vcm} 60.1u {vcm-vfast/2} 150u {vcm-vfast/2} 150.1u {vcm} 640u {vcm} 640.1u {vcm-vslow/2})
Rsource_p source_p inp 1k
Rsource_n source_n inn 1k

* BLOCKS
* Gm1 chops and dumps into the shared dump, whose diode is the output stage's. Both vm nodes
* follow dump, as the quiescent vm does, and Evm takes Gm2's output current in the window.
Xbias vdd 0 ib_gm1 ib_gm2 ib_out ib_rrl texfill_bias
Xgm1 vdd 0 inp inn vm1 dump corp corn ib_gm1 phi1 phi2 fill texfill_gm1
Xgm2 vdd 0 inp inn vm dump ib_gm2 bias_en fill rrl_fast texfill_gm2
Xout vdd 0 vmo out dump ib_out texfill_out
Cload out 0 10p
Evmo vmo 0 dump 0 1
Evm1 vm1 0 dump 0 1
Evm vm 0 dump 0 1
Icorp vdd corp 50n
Icorn vdd corn 50n
XMLOAD_RRL ib_rrl ib_rrl 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ANALYSIS
.options reltol=1e-5 vntol=10n abstol=1p method=gear
.control
save v(xgm2.hf) v(xgm2.hr) v(xgm2.o) v(xgm2.vg) v(xgm2.x) v(xgm2.pr) v(xgm2.sen) v(xgm2.mft) v(xgm2.q) v(dump) i(evm) v(fill) v(bias_en) v(rrl_fast)
tran 10n 900u 0 90n
let tbit = 390.625e-9
let fast_node = v(xgm2.hf) - v(dump)
let slow_node = v(xgm2.hr) - v(dump)
let correction = v(xgm2.hf) - v(xgm2.hr)

* SENSE SLOT
* Read in the lead of window 10.
let t_lead = (73.5 + 64 * 9 - 11) * tbit
set t_lead_text = "$&t_lead"
meas tran slot_rise when v(xgm2.sen)=0.9 rise=1 from=$t_lead_text
meas tran slot_fall when v(xgm2.sen)=0.9 fall=1 from=$t_lead_text
let slot_start_t = (slot_rise - t_lead) / tbit
let slot_length_t = (slot_fall - slot_rise) / tbit
echo "slot_start_t = $&slot_start_t"
echo "slot_length_t = $&slot_length_t"

* FAST MODE
* The step of vfast moves hf by dhf, so one volt between the pair's gates is worth vfast/dhf
* at the input. hf is read 12 T before each window, away from the chop glitches that reach
* it through dump, and the fast loop has settled at the first of these reads after the step
* back from which hf stays within 2 % of the step.
meas tran hf_before find fast_node at=59u
meas tran hf_step find fast_node at=149u
meas tran hf_fast find fast_node at=365u
let dhf = hf_step - hf_before
let gain = 3e-3 / dhf
let gain_abs = abs(gain)
let correction_gain_uv_per_mv = gain_abs * 1e3
echo "correction_gain_uv_per_mv = $&correction_gain_uv_per_mv"
let band = 0.02 * abs(dhf)
let t_settled = 0
let k = 7
while k le 14
  let t_read = (73.5 + 64 * (k - 1) - 12) * tbit
  set t_read_text = "$&t_read"
  meas tran hf_read find fast_node at=$t_read_text
  if abs(hf_read - hf_fast) gt band
    let t_settled = 0
  else
    if t_settled eq 0
      let t_settled = t_read
    end
  end
  let k = k + 1
end
let fast_settle_us = (t_settled - 150.1e-6) * 1e6
echo "fast_settle_us = $&fast_settle_us"

* HANDOVER
* The fast mode ends some windows after rrl_fast falls at 366.2 us. Window k_slow is the first
* whose lead senses in slow mode.
meas tran t_slow when v(xgm2.mft)=0.9 fall=1 from=300u
let k_slow = floor((t_slow / tbit - 73.5) / 64) + 2
let windows_after_rrl = k_slow - 15
echo "fast_windows_after_rrl_fast = $&windows_after_rrl"
let handover_us = t_slow * 1e6
echo "handover_us = $&handover_us"

* WINDOW OFFSET
* Gm2's mean current into the held vm over each window, chop glitches included, as the
* Miller capacitor sees it. Window k opens at (73.5 + 64 (k - 1)) T. Windows 10 to 13 are in
* the ripple loop's fast mode, the four from k_slow are in slow mode. Gm1's chop phase shifts
* the current slightly, so gm2 comes from windows 24 and 26, one chop period apart, the
* second with the step.
let i_fast = 0
let i_slow = 0
let k = 10
while k le 26
  let t_open = (73.5 + 64 * (k - 1)) * tbit
  let t_to = t_open + 2 * tbit
  set t_from_text = "$&t_open"
  set t_to_text = "$&t_to"
  meas tran i_window avg i(evm) from=$t_from_text to=$t_to_text
  if k le 13
    let i_fast = i_fast + i_window / 4
  end
  if k ge k_slow
    if k lt k_slow + 4
      let i_slow = i_slow + i_window / 4
    end
  end
  if k eq 24
    let i_24 = i_window
  end
  if k eq 26
    let i_26 = i_window
  end
  let k = k + 1
end
let gm2_window_us = -(i_26 - i_24) / 100e-6 * 1e6
echo "gm2_window_us = $&gm2_window_us"
* At zero output current Gm2 holds out - inp = inn - inp.
let window_error_fast_uv = -i_fast / (gm2_window_us * 1e-6) * 1e6
let window_error_slow_uv = -i_slow / (gm2_window_us * 1e-6) * 1e6
echo "window_error_fast_uv = $&window_error_fast_uv"
echo "window_error_slow_uv = $&window_error_slow_uv"

* KICK
* The correction 12 T before windows k_slow - 1 and k_slow, at the input.
let t_a = (73.5 + 64 * (k_slow - 2) - 12) * tbit
let t_b = (73.5 + 64 * (k_slow - 1) - 12) * tbit
set t_a_text = "$&t_a"
set t_b_text = "$&t_b"
meas tran corr_a find correction at=$t_a_text
meas tran corr_b find correction at=$t_b_text
let kick_uv = (corr_b - corr_a) * gain * 1e6
echo "kick_uv = $&kick_uv"

* SLOW MODE
* The correction is read 12 T before windows. Its drift from k_slow to 25, before the step,
* against the rate that the vslow step adds over windows 26 to 35, gives the offset the slow
* loop settles to, and that rate against the correction the step needs gives the slow
* unity-gain frequency.
let t_s0 = (73.5 + 64 * (k_slow - 1) - 12) * tbit
let t_s1 = (73.5 + 64 * 24 - 12) * tbit
let t_s2 = (73.5 + 64 * 25 - 12) * tbit
let t_s3 = (73.5 + 64 * 34 - 12) * tbit
set t_s0_text = "$&t_s0"
set t_s1_text = "$&t_s1"
set t_s2_text = "$&t_s2"
set t_s3_text = "$&t_s3"
meas tran corr_s0 find correction at=$t_s0_text
meas tran corr_s1 find correction at=$t_s1_text
meas tran corr_s2 find correction at=$t_s2_text
meas tran corr_s3 find correction at=$t_s3_text
let rate_before = (corr_s1 - corr_s0) / (t_s1 - t_s0)
let rate_after = (corr_s3 - corr_s2) / (t_s3 - t_s2)
let rate_step = rate_after - rate_before
let slow_bw_hz = abs(rate_step * gain / 100e-6) / (2 * pi)
echo "slow_bw_hz = $&slow_bw_hz"
let slow_null_uv = -rate_before / rate_step * 100e-6 * 1e6
echo "slow_null_uv = $&slow_null_uv"

* LEVELS
meas tran hf_end find fast_node at=899u
meas tran hr_end find slow_node at=899u
meas tran o_end find v(xgm2.o) at=899u
meas tran dump_end find v(dump) at=899u
let hf_end_mv = hf_end * 1000
let hr_end_mv = hr_end * 1000
let o_end_mv = (o_end - dump_end) * 1000
echo "hf_end_mv = $&hf_end_mv"
echo "hr_end_mv = $&hr_end_mv"
echo "o_end_mv = $&o_end_mv"

let o_node = v(xgm2.o) - v(dump)
linearize fast_node slow_node o_node
wrdata gm2_null.txt fast_node slow_node o_node
.endc
.end
