texfill common-mode step from 0.4 to 0.8 V, ripple recovery of the RRL
.include ../build/xschem/texfill.spice

* The whole amplifier as a unity-gain buffer, without the timing generator. Its outputs are
* replayed by sources with the generator's timing and 2 ns edges, so the run skips d_cosim.
.param tbit=390.625n
.param tstep=1513.5*tbit
.param tstop=1.2m
.param rearm=0
.param rearm_half=14

* SOURCES
Vdd vdd 0 {vdd}
Vinput source 0 PWL(0 0.4 {tstep} 0.4 {tstep+1u} 0.8)
Rsource source inp 1k

* CONTROLS
* The first window opens at 73.5 T, each break comes T/2 and each make T after the window
* opens, fill lasts 2 T and bias_en leads it by 11 T. rrl_reset falls at 10.5 T and
* rrl_fast 32 T after the 14th window. With rearm=1, rrl_rearm is taken to rise with the
* step. The generator's two synchronising flops and its edge flop raise rrl_fast on the
* third clock after it, and rrl_fast falls 32 T after the rearm_half-th window from there.
.param twin=73.5*tbit
.param tfast={twin+13*64*tbit+32*tbit}
.param trise={tstep+3*tbit}
.param trearm={twin+64*tbit*ceil((trise-twin)/(64*tbit))}
.param trearm_end={trearm+(rearm_half-1)*64*tbit+32*tbit}
Vphi1 phi1_src 0 PULSE({vdd} 0 {twin+tbit/2} 2n 2n {64.5*tbit-2n} {128*tbit})
Vphi2 phi2_src 0 PULSE(0 {vdd} {twin+tbit} 2n 2n {63.5*tbit-2n} {128*tbit})
Vfill fill_src 0 PULSE(0 {vdd} {twin} 2n 2n {2*tbit-2n} {64*tbit})
Vbias_en bias_en_src 0 PULSE(0 {vdd} {twin-11*tbit} 2n 2n {13*tbit-2n} {64*tbit})
Vreset reset_src 0 PWL(0 {vdd} {10.5*tbit} {vdd} {10.5*tbit+2n} 0)
Vfast fast_src 0 PWL(0 {vdd} {tfast} {vdd} {tfast+2n} 0 {trise} 0 {trise+2n} {rearm*vdd}
+ {trearm_end} {rearm*vdd} {trearm_end+2n} 0)
Rphi1 phi1_src phi1 1k
Rphi2 phi2_src phi2 1k
Rfill fill_src fill 1k
Rbias_en bias_en_src bias_en 1k
Rreset reset_src rrl_reset 1k
Rfast fast_src rrl_fast 1k

* TIMES FOR THE MEASUREMENTS
Vtstep par_tstep 0 {tstep}
Vrearm_end par_rearm_end 0 {rearm*trearm_end}

* AMPLIFIER
Xamp vdd 0 inp out phi1 phi2 fill bias_en rrl_fast rrl_reset out texfill
Cload out 0 10p

* ANALYSIS
.options reltol=1e-5 vntol=10n abstol=1p method=gear
.tran 10n {tstop} 0 90n
.control
save v(inp) v(out) v(xamp.xrrl.intp) v(xamp.xrrl.intn) v(rrl_fast) v(par_tstep) v(par_rearm_end)
run
let error = v(out) - v(inp)
let integrator = v(xamp.xrrl.intp) - v(xamp.xrrl.intn)
let fast = v(rrl_fast)
wrdata rrl_cmstep_wave.txt error integrator fast

* RIPPLE IN WINDOWS OF FOUR CHOP PERIODS
* Each window starts in the middle of a half-period, the first at 1001.5 T as in the
* residual bench. The tone at FCH is taken as in measure.py.
let tper = 128 * 390.625n
let ec = error * cos(2 * pi * time / tper)
let es = error * sin(2 * pi * time / tper)
let t1 = 1001.5 * 390.625n
let tend = time[length(time) - 1]
* A window that is not found stays at -1, and its figure is not printed, so the row fails.
let last_over = 0
let first_after = -1
let before = -1
let tstep_v = v(par_tstep)[0]
let rearm_end_v = v(par_rearm_end)[0]
let after_rearm = -1
let last = 0
while t1 + 4 * tper le tend
  let t2 = t1 + 4 * tper
  meas tran ic integ ec from=$&t1 to=$&t2
  meas tran is integ es from=$&t1 to=$&t2
  let ripple = 1e6 * sqrt(2) * sqrt(ic^2 + is^2) / (4 * tper)
  let start_ms = 1e3 * t1
  echo "window_ms $&start_ms ripple_uvrms $&ripple"
  if t2 le tstep_v + 1n
    let before = ripple
  end
  if t1 ge tstep_v
    if first_after lt 0
      let first_after = ripple
    end
    if ripple gt 50
      let last_over = t2 - tstep_v
    end
  end
  if rearm_end_v gt 0
    if t1 ge rearm_end_v + tper / 2
      if after_rearm lt 0
        let after_rearm = ripple
      end
    end
  end
  let last = ripple
  let t1 = t2
end
let still_over_50 = 0
if last gt 50
  let still_over_50 = 1
end
meas tran int_before find integrator at=$&tstep_v
let int_before_mv = 1000 * int_before
let int_end_mv = 1000 * integrator[length(integrator) - 1]
let ripple_before_uvrms = before
let ripple_after_uvrms = first_after
let over_50_ms = 1e3 * last_over
let run_after_step_ms = 1e3 * (tend - tstep_v)
echo "int_before_mv = $&int_before_mv"
echo "int_end_mv = $&int_end_mv"
if ripple_before_uvrms ge 0
  echo "ripple_before_uvrms = $&ripple_before_uvrms"
else
  echo "no four-period window ends before the step"
end
if ripple_after_uvrms ge 0
  echo "ripple_after_uvrms = $&ripple_after_uvrms"
else
  echo "no four-period window starts after the step"
end
echo "over_50_ms = $&over_50_ms"
echo "run_after_step_ms = $&run_after_step_ms"
echo "still_over_50 = $&still_over_50"
if rearm_end_v gt 0
  let ripple_rearm_uvrms = after_rearm
  if ripple_rearm_uvrms ge 0
    echo "ripple_rearm_uvrms = $&ripple_rearm_uvrms"
  else
    echo "no four-period window fits after the re-armed fast mode"
  end
end
.endc
.end
