// Chop, fill-in, bias-enable and ripple-loop start-up timing from the 2.56 MHz clock.
`timescale 1ns / 1ps

module texfill_timing (
  input  logic clk,        // 2.56 MHz, T = 390.625 ns
  input  logic rst_n,      // asynchronous, active low
  input  logic fill_en,    // low holds fill and bias_en low
  input  logic chop_en,    // low holds phi1 high
  input  logic rrl_rearm,  // a rising edge restarts the fast ripple loop
  output logic phi1,
  output logic phi2,
  output logic fill,
  output logic bias_en,
  output logic rrl_fast,
  output logic rrl_reset
);

  localparam int HALF_PERIOD = 64;      // T per chop half-period
  localparam int BIAS_LEAD = 11;        // bias_en ahead of the window, T
  localparam int FAST_TRANSITIONS = 14; // transitions with the fast ripple loop
  localparam int FAST_TAIL = 32;        // T after the last fast transition

  logic [5:0] count;
  logic [3:0] transitions;
  logic       opened;       // count has just wrapped to 0
  logic       phase;        // 0 while phi1 is the active phase
  logic       phase_next;   // phase as seen on the falling edge
  logic [2:0] rearm_sync;   // two flops against metastability, one for the edge
  logic       rearm;

  // HALF-PERIOD COUNTER
  // The posedge that wraps count to 0 opens a fill-in window.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) count <= '0;
    else        count <= count + 1'b1;

  // The count of 0 straight after reset opens no window.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) opened <= 1'b0;
    else        opened <= count == HALF_PERIOD - 1;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      transitions <= '0;
    else if (rearm)
      transitions <= '0;
    else if (count == HALF_PERIOD - 1 && transitions != FAST_TRANSITIONS)
      transitions <= transitions + 1'b1;

  // FILL-IN WINDOW AND GM2 BIAS
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      fill    <= 1'b0;
      bias_en <= 1'b0;
    end else begin
      fill    <= fill_en && (count == HALF_PERIOD - 1 || opened);
      bias_en <= fill_en && (count >= HALF_PERIOD - 1 - BIAS_LEAD || opened);
    end

  // CHOP PHASES
  // The break comes on the falling edge half a period into the window and the make on the
  // next rising edge. Each phase is the AND of one register of each edge, and the two never
  // change together, so the phases carry no glitch.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)             phase <= 1'b0;
    else if (!chop_en)      phase <= 1'b0;
    else if (opened)        phase <= ~phase;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n)             phase_next <= 1'b0;
    else if (!chop_en)      phase_next <= 1'b0;
    else if (opened)        phase_next <= ~phase;
    else                    phase_next <= phase;

  assign phi1 = !phase && !phase_next;
  assign phi2 = phase && phase_next;

  // RIPPLE LOOP START-UP
  // rrl_fast falls in the middle of a half-period, where the integrator's own offset
  // triangle crosses its mean. After a change of the input common mode the user can
  // re-arm the fast loop. It then runs another 14 transitions from the integrator's
  // present state, and the choppers and rrl_reset are left alone.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rearm_sync <= '0;
    else        rearm_sync <= {rearm_sync[1:0], rrl_rearm};

  assign rearm = rearm_sync[1] && !rearm_sync[2];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      rrl_fast  <= 1'b1;
      rrl_reset <= 1'b1;
    end else begin
      rrl_reset <= 1'b0;
      if (rearm)
        rrl_fast <= 1'b1;
      else if (transitions == FAST_TRANSITIONS && count == FAST_TAIL - 1)
        rrl_fast <= 1'b0;
    end

endmodule
