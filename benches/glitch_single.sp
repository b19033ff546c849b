texfill peak output glitch at one fill-in setting, 79 kHz 0.2 V peak tone
.include ../build/xschem/texfill.spice
.include timing.inc
.param fill_en=1 chop_en=1

* SOURCES
Vdd vdd 0 {vdd}
Vtone tone 0 SIN(0.6 0.2 79k)
Rsource tone inp 1k

* AMPLIFIER
Xamp vdd 0 inp out phi1 phi2 fill bias_en rrl_fast rrl_reset out texfill
Cload out 0 10p

* ANALYSIS
.options reltol=1e-5 vntol=10n abstol=1p method=gear
.control
save v(out)
tran 10n 900u 0 90n
linearize v(out)
wrdata glitch_out.txt v(out)
.endc
.end
