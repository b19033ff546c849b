texfill input-referred noise, choppers held in one phase
.include ../build/xschem/texfill.spice

* HELD CONTROLS
* A small-signal analysis has no clock, so the generator's held state is set here: phi1
* high, fill-in off, the ripple loop in normal mode with its integrator reset.
Vphi1 phi1 0 {vdd}
Vphi2 phi2 0 0
Vfill fill 0 0
Vbias_en bias_en 0 0
Vrrl_fast rrl_fast 0 0
Vrrl_reset rrl_reset 0 {vdd}

* SOURCES
Vdd vdd 0 {vdd}
Vinput source 0 {vcm} ac 1
Rsource source inp 1k

* AMPLIFIER
Xamp vdd 0 inp out phi1 phi2 fill bias_en rrl_fast rrl_reset out texfill
Cload out 0 10p

* ANALYSIS
.control
noise v(out) Vinput lin 1 100k 100k
setplot noise1
let vn_100k_nv = inoise_spectrum * 1e9
echo "vn_100k_nv = $&vn_100k_nv"
.endc
.end
