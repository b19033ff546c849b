texfill peak output glitch, fill-in off and on, 79 kHz 0.2 V peak tone
.include ../build/xschem/texfill.spice
.include clock.inc
.param fill_en=1 chop_en=1

* TIMING GENERATORS
* One generator holds fill-in off and the other runs it, both from the same clock and reset.
.model timing_pair d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/timing_pair_cosim.vvp"]
Agenerators [d_clk d_rst_n d_chop_en] [d_phi1_off d_phi2_off d_fill_off d_bias_en_off d_rrl_fast_off d_rrl_reset_off
+ d_phi1_on d_phi2_on d_fill_on d_bias_en_on d_rrl_fast_on d_rrl_reset_on] timing_pair
Aphases_off [d_phi1_off d_phi2_off d_fill_off d_bias_en_off d_rrl_fast_off d_rrl_reset_off]
+ [phi1_off phi2_off fill_off bias_en_off rrl_fast_off rrl_reset_off] timing_out
Aphases_on [d_phi1_on d_phi2_on d_fill_on d_bias_en_on d_rrl_fast_on d_rrl_reset_on]
+ [phi1_on phi2_on fill_on bias_en_on rrl_fast_on rrl_reset_on] timing_out

* SOURCES
Vdd vdd 0 {vdd}
Vtone tone 0 SIN(0.6 0.2 79k)
Rsource_off tone inp_off 1k
Rsource_on tone inp_on 1k

* AMPLIFIERS
Xamp_off vdd 0 inp_off out_off phi1_off phi2_off fill_off bias_en_off rrl_fast_off rrl_reset_off out_off texfill
Cload_off out_off 0 10p
Xamp_on vdd 0 inp_on out_on phi1_on phi2_on fill_on bias_en_on rrl_fast_on rrl_reset_on out_on texfill
Cload_on out_on 0 10p

* ANALYSIS
.options reltol=1e-5 vntol=10n abstol=1p method=gear
.control
save v(out_off) v(out_on)
tran 10n 900u 0 90n
linearize v(out_off) v(out_on)
wrdata glitch_out.txt v(out_off) v(out_on)
.endc
.end
