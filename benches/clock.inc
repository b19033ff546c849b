* BENCH CLOCK AND CONTROLS
* The clock starts half a period late, so that the release of rst_n at 10 T never
* races a rising edge.
.param tclk=390.625n
Vclk clk_drive 0 PULSE(0 {vdd} {tclk/2} 2n 2n {tclk/2-2n} {tclk})
Rclk clk_drive clk 1k
Vrst rst_drive 0 PWL(0 0 {10*tclk} 0 {10*tclk+2n} {vdd})
Rrst rst_drive rst_n 1k
Vfill_en fill_en_drive 0 {fill_en*vdd}
Rfill_en fill_en_drive fill_en 1k
Vchop_en chop_en_drive 0 {chop_en*vdd}
Rchop_en chop_en_drive chop_en 1k

.model timing_in adc_bridge(in_low={vdd/2} in_high={vdd/2})
Acontrols [clk rst_n fill_en chop_en] [d_clk d_rst_n d_fill_en d_chop_en] timing_in
.model timing_out dac_bridge(out_low=0 out_high={vdd} t_rise=2n t_fall=2n)
