// Two timing generators on one clock, one with fill-in held off, for the glitch testbench.
`timescale 1ns / 1ps

// d_cosim gives the first node of each list the highest bit.
module timing_pair_cosim (
  input  logic [2:0]  controls,  // clk rst_n chop_en
  output logic [11:0] timing     // fill-in off, then on: phi1 phi2 fill bias_en rrl_fast rrl_reset
);

  texfill_timing fill_off (
    .clk      (controls[2]),
    .rst_n    (controls[1]),
    .fill_en  (1'b0),
    .chop_en  (controls[0]),
    .rrl_rearm(1'b0),
    .phi1     (timing[11]),
    .phi2     (timing[10]),
    .fill     (timing[9]),
    .bias_en  (timing[8]),
    .rrl_fast (timing[7]),
    .rrl_reset(timing[6])
  );

  texfill_timing fill_on (
    .clk      (controls[2]),
    .rst_n    (controls[1]),
    .fill_en  (1'b1),
    .chop_en  (controls[0]),
    .rrl_rearm(1'b0),
    .phi1     (timing[5]),
    .phi2     (timing[4]),
    .fill     (timing[3]),
    .bias_en  (timing[2]),
    .rrl_fast (timing[1]),
    .rrl_reset(timing[0])
  );

endmodule
