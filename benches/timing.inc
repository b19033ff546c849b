.include clock.inc

* TIMING GENERATOR
.model timing_gen d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/timing_cosim.vvp"]
Agenerator [d_clk d_rst_n d_fill_en d_chop_en] [d_phi1 d_phi2 d_fill d_bias_en d_rrl_fast d_rrl_reset] timing_gen
Aphases [d_phi1 d_phi2 d_fill d_bias_en d_rrl_fast d_rrl_reset] [phi1 phi2 fill bias_en rrl_fast rrl_reset] timing_out
