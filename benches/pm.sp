texfill phase margin in unity gain, Gm1 holding, then Gm2 holding
.include ../build/xschem/texfill.spice

* HELD CONTROLS
* A small-signal analysis has no clock. phi1 is held high and the ripple loop's integrator
* is reset. Gm1 holds the loop with fill low, Gm2 with fill and bias_en high.
.param holding=0
Vphi1 phi1 0 {vdd}
Vphi2 phi2 0 0
Vfill fill 0 {holding*vdd}
Vbias_en bias_en 0 {holding*vdd}
Vrrl_fast rrl_fast 0 0
Vrrl_reset rrl_reset 0 {vdd}

* SOURCES
Vdd vdd 0 {vdd}
Vinput source 0 {vcm}
Rsource source inp 1k

* AMPLIFIER
* The loop is broken by a series source between out and inn, which leaves the operating
* point alone because inn is a gate.
Xamp vdd 0 inp inn phi1 phi2 fill bias_en rrl_fast rrl_reset out texfill
Vbreak inn out dc 0 ac 1
Cload out 0 10p

* ANALYSIS
.control
ac dec 50 1k 100meg
let loop = -v(out) / v(inn)
let gain_db = db(loop)
let phase_deg = 180 / pi * cph(loop)
meas ac f_unity when gain_db=0 fall=1
meas ac phase_unity find phase_deg at=f_unity
let pm_gm1_deg = 180 + phase_unity
echo "pm_gm1_deg = $&pm_gm1_deg"
* A loop gain that rises above 0 dB again past the unity crossing rings or oscillates
* even with a good margin at the crossing.
let f_peak_from = 3 * f_unity
meas ac hf_peak_gm1_db max gain_db from=f_peak_from to=100meg
echo "hf_peak_gm1_db = $&hf_peak_gm1_db"
alterparam holding=1
reset
ac dec 50 1k 100meg
let loop = -v(out) / v(inn)
let gain_db = db(loop)
let phase_deg = 180 / pi * cph(loop)
meas ac f_unity2 when gain_db=0 fall=1
meas ac phase_unity2 find phase_deg at=f_unity2
let pm_gm2_deg = 180 + phase_unity2
echo "pm_gm2_deg = $&pm_gm2_deg"
let f_peak_from2 = 3 * f_unity2
meas ac hf_peak_gm2_db max gain_db from=f_peak_from2 to=100meg
echo "hf_peak_gm2_db = $&hf_peak_gm2_db"
.endc
.end
