texfill model: input-referred white noise floor, choppers held in one phase
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.include "$ROOT/build/xschem/texfill.spice"

* HELD CONTROLS
Vphi1 phi1 0 {vdd}
Vphi2 phi2 0 0
Vfill fill 0 0
Vbias_en bias_en 0 0
Vrrl_fast rrl_fast 0 0
Vrrl_reset rrl_reset 0 {vdd}

* BUFFER
Vdd vdd 0 {vdd}
Vinput source 0 0.6 ac 1
Rsource source inp 1k
Xamp vdd 0 inp out phi1 phi2 fill bias_en rrl_fast rrl_reset out texfill
Cload out 0 10p

* The floor is read at 100 kHz, above the chopper's own corner and below the loop's bandwidth.
.control
noise v(out) Vinput lin 1 100k 100k 1
setplot noise1
let vn_nv = inoise_spectrum * 1e9
echo "vn_nv = $&vn_nv"
.endc
.end
