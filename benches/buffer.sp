texfill unity-gain buffer, 1 kHz 0.2 V peak tone
.include ../build/xschem/texfill.spice
.include timing.inc
.param fill_en=1 chop_en=1

* SOURCES
Vdd vdd 0 {vdd}
Vtone tone 0 SIN(0.6 0.2 1k)
Rsource tone inp 1k

* AMPLIFIER
Xamp vdd 0 inp out phi1 phi2 fill bias_en rrl_fast rrl_reset out texfill
Cload out 0 10p

* ANALYSIS
.options reltol=1e-5 vntol=10n abstol=1p method=gear
.control
save v(inp) v(out) i(Vdd)
tran 10n 600u 0 90n
let error = v(out) - v(inp)
let supply = -i(Vdd)
linearize error supply
wrdata buffer_out.txt error supply
.endc
.end
