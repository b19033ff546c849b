// Self-checking testbench of the timing generator against a model of its timing table.
`timescale 1ns / 1fs

module timing_check;

  // TIMING TABLE IN CLOCK HALF-CYCLES
  localparam real PERIOD = 390.625;      // ns
  localparam int HALF_PERIOD = 128;      // chop half-period, 64 T
  localparam int LEAD = 22;              // bias_en ahead of the window, 11 T
  localparam int WINDOW = 4;             // fill and bias_en fall, 2 T
  localparam int BREAK = 1;              // T/2
  localparam int MAKE = 2;               // T
  localparam int RESET_RELEASE = 2;      // rrl_reset falls on the first clock, T
  localparam int FAST_TRANSITIONS = 14;  // window openings, whatever fill_en and chop_en are
  localparam int FAST_TAIL = 64;         // rrl_fast falls 32 T after the last fast transition
  localparam int REARM_EDGES = 3;        // two synchronising flops and an edge flop

  // An input change is given 2 T to reach the outputs that it controls. Those outputs are not
  // compared meanwhile, and from then on they must follow the table with the new setting.
  localparam real SETTLE = 2 * PERIOD;
  localparam real TOLERANCE = 0.001;     // ns
  localparam real TIME_LIMIT = 120 * HALF_PERIOD * PERIOD;

  localparam int PHI1 = 0, PHI2 = 1, FILL = 2, BIAS_EN = 3, RRL_FAST = 4, RRL_RESET = 5;

  logic clk = 0;
  logic rst_n = 1;
  logic fill_en = 1;
  logic chop_en = 1;
  logic rrl_rearm = 0;
  logic phi1, phi2, fill, bias_en, rrl_fast, rrl_reset;

  texfill_timing generator (.*);

  always #(PERIOD / 2) clk = ~clk;

  wire [5:0] outputs = {rrl_reset, rrl_fast, bias_en, fill, phi2, phi1};

  function automatic string name(input int index);
    case (index)
      PHI1:     return "phi1";
      PHI2:     return "phi2";
      FILL:     return "fill";
      BIAS_EN:  return "bias_en";
      RRL_FAST: return "rrl_fast";
      default:  return "rrl_reset";
    endcase
  endfunction

  // CHECK COUNTS
  int checks = 0;
  int failures = 0;

  task automatic check(input bit passed, input string what);
    checks++;
    if (!passed) begin
      failures++;
      if (failures <= 40) $display("FAIL at %0.3f ns: %s", $realtime, what);
    end
  endtask

  function automatic bit near(input real moment, input real expected);
    return moment > expected - TOLERANCE && moment < expected + TOLERANCE;
  endfunction

  // OUTPUT EDGES
  real rose[6];
  real fell[6];
  int edges[6];

  for (genvar index = 0; index < 6; index++) begin : edge_record
    initial begin
      rose[index] = -1e12;
      fell[index] = -1e12;
      edges[index] = 0;
    end
    always @(outputs[index]) begin
      edges[index]++;
      if (outputs[index] === 1'b1) rose[index] = $realtime;
      else if (outputs[index] === 1'b0) fell[index] = $realtime;
    end
  end

  // The phases must never overlap, in reset and while an input settles too.
  always @(phi1 or phi2) begin
    #(TOLERANCE);
    check(!(phi1 === 1'b1 && phi2 === 1'b1), "phi1 and phi2 are high together");
  end

  // REFERENCE MODEL
  int half_cycle = -1;                   // since time 0 of the table, -1 in reset
  real anchor;                           // time 0 of the table
  real last_rise;
  bit [5:0] expected;
  bit active;                            // 0 while phi1 is the active phase
  int fast_count;
  int rearm_countdown;
  real fast_edge_due;
  bit fast_edge_pending;
  real fill_en_changed = -1e12;
  real chop_en_changed = -1e12;
  real reset_asserted = -1e12;
  int transitions_checked = 0;
  int fast_falls_checked = 0;
  int fast_rises_checked = 0;

  task automatic reset_model();
    half_cycle = -1;
    expected = '0;
    expected[PHI1] = 1;
    expected[RRL_FAST] = 1;
    expected[RRL_RESET] = 1;
    active = 0;
    fast_count = 0;
    rearm_countdown = 0;
    fast_edge_pending = 0;
  endtask

  function automatic bit steady_around(input real window);
    real span_start = window - (LEAD + 2) * PERIOD / 2;
    return fill_en_changed < span_start && chop_en_changed < span_start && reset_asserted < span_start;
  endfunction

  task automatic check_table(input real window);
    if (fill_en) begin
      check(near(rose[BIAS_EN], window - LEAD * PERIOD / 2),
            $sformatf("bias_en rose at %0.3f ns, not 11 T before the window at %0.3f ns", rose[BIAS_EN], window));
      check(near(rose[FILL], window),
            $sformatf("fill rose at %0.3f ns, not at the window at %0.3f ns", rose[FILL], window));
      check(near(fell[FILL], window + WINDOW * PERIOD / 2),
            $sformatf("fill fell at %0.3f ns, not 2 T after the window at %0.3f ns", fell[FILL], window));
      check(near(fell[BIAS_EN], window + WINDOW * PERIOD / 2),
            $sformatf("bias_en fell at %0.3f ns, not 2 T after the window at %0.3f ns", fell[BIAS_EN], window));
    end
    if (chop_en) begin
      int broken = active ? PHI1 : PHI2;
      int made = active ? PHI2 : PHI1;
      check(near(fell[broken], window + BREAK * PERIOD / 2),
            $sformatf("break: %s fell at %0.3f ns, not T/2 after the window at %0.3f ns",
                      name(broken), fell[broken], window));
      check(near(rose[made], window + MAKE * PERIOD / 2),
            $sformatf("make: %s rose at %0.3f ns, not T after the window at %0.3f ns",
                      name(made), rose[made], window));
    end
    transitions_checked++;
  endtask

  task automatic step();
    int position = half_cycle % HALF_PERIOD;
    bit started = half_cycle >= HALF_PERIOD;
    real now = anchor + half_cycle * PERIOD / 2;
    real window = anchor + (half_cycle - position) * PERIOD / 2;

    if (fast_edge_pending) begin
      if (expected[RRL_FAST]) begin
        check(near(rose[RRL_FAST], fast_edge_due),
              $sformatf("rrl_fast rose at %0.3f ns, not at %0.3f ns", rose[RRL_FAST], fast_edge_due));
        fast_rises_checked++;
      end else begin
        check(near(fell[RRL_FAST], fast_edge_due),
              $sformatf("rrl_fast fell at %0.3f ns, not at %0.3f ns", fell[RRL_FAST], fast_edge_due));
        fast_falls_checked++;
      end
      fast_edge_pending = 0;
    end

    // FILL-IN WINDOW AND BIAS LEAD
    expected[FILL] = fill_en && started && position < WINDOW;
    expected[BIAS_EN] = fill_en && ((started && position < WINDOW) || position >= HALF_PERIOD - LEAD);

    // CHOP
    if (!chop_en) begin
      active = 0;
      expected[PHI1] = 1;
      expected[PHI2] = 0;
    end else if (started && position == BREAK) begin
      expected[PHI1] = 0;
      expected[PHI2] = 0;
    end else if (started && position == MAKE) begin
      active = !active;
      expected[PHI1] = !active;
      expected[PHI2] = active;
    end

    if (started && position == WINDOW + 1 && steady_around(window)) check_table(window);

    // RIPPLE LOOP
    expected[RRL_RESET] = half_cycle < RESET_RELEASE;
    if (half_cycle == RESET_RELEASE + 1)
      check(near(fell[RRL_RESET], anchor + RESET_RELEASE * PERIOD / 2),
            $sformatf("rrl_reset fell at %0.3f ns, not on the first clock after reset", fell[RRL_RESET]));

    if (half_cycle % 2 == 0 && rearm_countdown > 0) begin
      rearm_countdown--;
      if (rearm_countdown == 0) begin
        if (!expected[RRL_FAST]) begin
          fast_edge_pending = 1;
          fast_edge_due = now;
        end
        expected[RRL_FAST] = 1;
        fast_count = 0;
      end
    end
    if (started && position == 0 && fast_count < FAST_TRANSITIONS) fast_count++;
    if (fast_count == FAST_TRANSITIONS && position == FAST_TAIL && expected[RRL_FAST]) begin
      expected[RRL_FAST] = 0;
      fast_edge_pending = 1;
      fast_edge_due = now;
    end
  endtask

  always @(posedge clk) last_rise = $realtime;

  always @(clk)
    if (rst_n === 1'b1) begin
      half_cycle++;
      step();
    end

  always @(posedge rst_n) begin
    anchor = last_rise;
    half_cycle = $rtoi(($realtime - anchor) / (PERIOD / 2));
    step();
  end

  always @(negedge rst_n) begin
    reset_asserted = $realtime;
    reset_model();
    #1;
    for (int index = 0; index < 6; index++)
      check(outputs[index] === expected[index],
            $sformatf("%s is %b 1 ns after reset is asserted", name(index), outputs[index]));
  end

  always @(posedge rrl_rearm) if (rst_n === 1'b1) rearm_countdown = REARM_EDGES;
  always @(fill_en) fill_en_changed = $realtime;
  always @(chop_en) chop_en_changed = $realtime;

  // SAMPLES BETWEEN CLOCK EDGES
  logic [5:0] sampled = 'x;
  int sampled_edges[6];

  task automatic sample();
    bit fill_settling = $realtime - fill_en_changed < SETTLE;
    bit chop_settling = $realtime - chop_en_changed < SETTLE;
    for (int index = 0; index < 6; index++) begin
      bit settling = (index == FILL || index == BIAS_EN) ? fill_settling
                   : (index == PHI1 || index == PHI2) ? chop_settling : 0;
      if (!settling)
        check(outputs[index] === expected[index],
              $sformatf("%s is %b, the table gives %b", name(index), outputs[index], expected[index]));
      check(edges[index] - sampled_edges[index] == (outputs[index] !== sampled[index] ? 1 : 0),
            $sformatf("%s made %0d edges in half a clock period", name(index), edges[index] - sampled_edges[index]));
      sampled[index] = outputs[index];
      sampled_edges[index] = edges[index];
    end
  endtask

  initial begin
    #(PERIOD / 4);
    forever begin
      sample();
      #(PERIOD / 2);
    end
  end

  // SCENARIO
  task automatic wait_for(input int transition, input real periods);
    real moment = anchor + (transition * HALF_PERIOD / 2 + periods) * PERIOD;
    check(moment > $realtime, "the scenario asks for a moment that has passed");
    if (moment > $realtime) #(moment - $realtime);
  endtask

  // Time 0 of the table is the last rising clock edge before the release.
  task automatic release_reset(input real delay);
    @(posedge clk);
    #(delay) rst_n = 1;
    #1;
  endtask

  task automatic report();
    $display("transitions_checked = %0d", transitions_checked);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  endtask

  initial begin
    #1 rst_n = 0;
    #(10 * PERIOD);
    release_reset(1);

    // plain run past the fall of rrl_fast
    wait_for(21, 20.3);

    // re-arm held high past its own fall of rrl_fast
    wait_for(22, 20.3);
    rrl_rearm = 1;
    wait_for(44, 10.1);
    rrl_rearm = 0;

    // re-arm while rrl_fast is low, then again while it is high
    wait_for(46, 40.6);
    rrl_rearm = 1;
    wait_for(48, 5.2);
    rrl_rearm = 0;
    wait_for(51, 30.2);
    rrl_rearm = 1;
    wait_for(53, 7.7);
    rrl_rearm = 0;

    // fill-in off and on, mid half-period, in the bias lead and in the window
    wait_for(67, 30.25);
    fill_en = 0;
    wait_for(69, 40.25);
    fill_en = 1;
    wait_for(71, -5.25);
    fill_en = 0;
    wait_for(72, 0.75);
    fill_en = 1;

    // choppers held and released, mid half-period, between break and make, before the break
    wait_for(74, 20.25);
    chop_en = 0;
    wait_for(77, 33.25);
    chop_en = 1;
    wait_for(79, 0.75);
    chop_en = 0;
    wait_for(81, 0.25);
    chop_en = 1;

    // both held together
    wait_for(83, 25.25);
    fill_en = 0;
    chop_en = 0;
    wait_for(85, 45.25);
    fill_en = 1;
    chop_en = 1;

    // asynchronous reset inside a window, between break and make
    wait_for(88, 0.8);
    rst_n = 0;
    #(5.3 * PERIOD);
    release_reset(0.6 * PERIOD);
    wait_for(16, 10);

    check(transitions_checked >= 80, $sformatf("only %0d transitions had their table checked", transitions_checked));
    check(fast_falls_checked == 4, $sformatf("rrl_fast fell %0d times, not 4", fast_falls_checked));
    check(fast_rises_checked == 2, $sformatf("rrl_fast rose %0d times after a re-arm, not 2", fast_rises_checked));
    report();
  end

  initial begin
    #(TIME_LIMIT);
    check(0, "the scenario did not finish in time");
    report();
  end

endmodule
