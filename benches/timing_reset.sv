// Reset testbench of the timing generator that counts unknown outputs from an unknown start.
`timescale 1ns / 1fs

module timing_reset;

  localparam real PERIOD = 390.625;      // ns
  localparam int CASES = 12;             // clock running, stopped low, stopped high, each with four input settings
  localparam real RESET_CYCLES = 4;
  localparam real STOPPED_CYCLES = 3;    // a stopped clock starts this long after the release
  localparam real RUN_CYCLES = 70;       // past the first bias lead and window

  logic rst_n = 1;
  logic running_clock = 0;
  logic clock_on = 0;
  logic clock_started = 0;
  logic [CASES-1:0] clk;
  wire [6 * CASES - 1:0] outputs;   // six a case: rrl_reset rrl_fast bias_en fill phi2 phi1

  always #(PERIOD / 2) running_clock = ~running_clock;

  // Every register starts unknown. The clocks stay unknown too until rst_n is asserted, because
  // a clock net that settles at time 0 is an edge in Icarus and would load some registers.
  for (genvar index = 0; index < CASES; index++) begin : generators
    localparam int CLOCK_MODE = index / 4;
    localparam bit FILL_EN = index % 2;
    localparam bit CHOP_EN = (index / 2) % 2;

    assign clk[index] = !clock_on ? 1'bx : CLOCK_MODE == 0 || clock_started ? running_clock : CLOCK_MODE == 2;

    texfill_timing generator (
      .clk      (clk[index]),
      .rst_n    (rst_n),
      .fill_en  (FILL_EN),
      .chop_en  (CHOP_EN),
      .rrl_rearm(1'b0),
      .phi1     (outputs[6 * index + 0]),
      .phi2     (outputs[6 * index + 1]),
      .fill     (outputs[6 * index + 2]),
      .bias_en  (outputs[6 * index + 3]),
      .rrl_fast (outputs[6 * index + 4]),
      .rrl_reset(outputs[6 * index + 5])
    );
  end

  // SAMPLES
  function automatic bit unknown_output(input int index, input int bit_index);
    logic value = outputs[6 * index + bit_index];
    return value !== 1'b0 && value !== 1'b1;
  endfunction

  int samples = 0;
  int unknown = 0;
  int unknown_before_reset = 0;

  task automatic sample();
    for (int index = 0; index < CASES; index++)
      for (int bit_index = 0; bit_index < 6; bit_index++) begin
        samples++;
        if (unknown_output(index, bit_index)) begin
          unknown++;
          if (unknown <= 20)
            $display("unknown output %0d of case %0d at %0.3f ns", bit_index, index, $realtime);
        end
      end
  endtask

  task automatic run_sampled(input real duration);
    real stop = $realtime + duration;
    while ($realtime + PERIOD / 4 < stop) begin
      sample();
      #(PERIOD / 4);
    end
    #(stop - $realtime);
  endtask

  // SEQUENCE
  // Samples fall an eighth of a period off the clock edges.
  initial begin
    #(PERIOD / 8);
    for (int index = 0; index < CASES; index++)
      for (int bit_index = 0; bit_index < 6; bit_index++)
        if (unknown_output(index, bit_index)) unknown_before_reset++;
    $display("%0d of %0d outputs were unknown before reset", unknown_before_reset, CASES * 6);

    #(PERIOD / 8);
    rst_n = 0;
    #1 clock_on = 1;
    sample();
    #(PERIOD / 8 - 1);
    run_sampled((RESET_CYCLES - 0.5) * PERIOD);

    @(posedge running_clock);
    #1 rst_n = 1;
    #(PERIOD / 8 - 1);
    run_sampled(STOPPED_CYCLES * PERIOD);
    clock_started = 1;
    run_sampled(RUN_CYCLES * PERIOD);

    $display("output_samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
