// The timing generator behind one input and one output vector, for ngspice's d_cosim.
`timescale 1ns / 1ps

// d_cosim gives the first node of each list the highest bit.
module timing_cosim (
  input  logic [3:0] controls,  // clk rst_n fill_en chop_en
  output logic [5:0] timing     // phi1 phi2 fill bias_en rrl_fast rrl_reset
);

  texfill_timing generator (
    .clk      (controls[3]),
    .rst_n    (controls[2]),
    .fill_en  (controls[1]),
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
