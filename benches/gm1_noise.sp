texfill input-referred noise by device, choppers held in one phase
.include ../build/xschem/texfill.spice

* HELD CONTROLS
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
* The per-device summary goes to the log, as output noise density at 100 kHz; each line
* divided by the gain gives that device's input-referred share.
.control
noise v(out) Vinput lin 1 100k 100k 1
print all
setplot noise1
let vn_100k_nv = inoise_spectrum * 1e9
let gain = onoise_spectrum / inoise_spectrum
echo "vn_100k_nv = $&vn_100k_nv"
echo "gain = $&gain"
.endc
.end
