texfill phase margin in unity gain by double injection, both chop phases, Gm1 then Gm2 holding
.include ../build/xschem/texfill.spice

* HELD CONTROLS
* A small-signal analysis has no clock, so each case holds the controls as they stand inside
* a chop half-period: one phase, Gm1 holding with fill low or Gm2 with fill and bias_en high,
* the ripple loop in normal or fast mode. The ripple loop's integrator is held in reset, so
* that its level is set without the clock. Released, it moves the margins by 0.05 deg at ff_hot.
* holder 1 is Gm1 and holder 2 is Gm2.
.param holder=1 phase=1 fast=0
Vphi1 phi1 0 {(2 - phase) * vdd}
Vphi2 phi2 0 {(phase - 1) * vdd}
Vfill fill 0 {(holder - 1) * vdd}
Vbias_en bias_en 0 {(holder - 1) * vdd}
Vrrl_fast rrl_fast 0 {fast * vdd}
Vrrl_reset rrl_reset 0 {vdd}

* SOURCES
Vdd vdd 0 {vdd}
Vinput source 0 {vcm}
Rsource source inp 1k

* AMPLIFIER
* The loop is broken in the wire from out to inn. The gates on inn load out in the closed
* loop, so the loop gain takes a series voltage (Vbreak) and a shunt current (Iinject) run
* one at a time, and benches/measure.py combines them.
.param vinject=1 iinject=0
Xamp vdd 0 inp inn phi1 phi2 fill bias_en rrl_fast rrl_reset out texfill
Vbreak inn out dc 0 ac {vinject}
Iinject 0 inn dc 0 ac {iinject}
Cload out 0 10p

* ANALYSIS
.control
foreach holder 1 2
  foreach fast 0 1
    foreach phase 1 2
      alterparam holder=$holder
      alterparam fast=$fast
      alterparam phase=$phase
      set case = gm{$holder}_phi{$phase}
      if $fast = 1
        set case = {$case}_fast
      end

      alterparam vinject=1
      alterparam iinject=0
      reset
      * The operating point shows that the case's controls really changed.
      op
      wrdata pm_{$case}_controls.txt v(vdd) v(phi1) v(phi2) v(fill) v(bias_en) v(rrl_fast)
      ac dec 50 1k 100meg
      wrdata pm_{$case}_voltage.txt v(out) v(inn)

      alterparam vinject=0
      alterparam iinject=1
      reset
      ac dec 50 1k 100meg
      wrdata pm_{$case}_current.txt i(vbreak)
      destroy all
    end
  end
end
.endc
.end
