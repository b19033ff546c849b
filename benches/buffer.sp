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
save v(inp) v(out) i(Vdd) v(phi1) v(phi2) v(fill) v(xamp.vm) v(xamp.dump)
tran 10n 600u 0 90n
* For the review: vm and dump around the chop transitions (written, not judged).
wrdata buffer_vm.txt v(xamp.vm) v(xamp.dump) v(phi1) v(phi2) v(fill)
let error = v(out) - v(inp)
let supply = -i(Vdd)
linearize error supply
wrdata buffer_out.txt error supply
.endc
.end
