// Self-checking bench of the wake-up timer against a model of the settling analog

`timescale 1ps / 1ps

module timer_tb;

  parameter int unsigned READY_COUNT = 1;
  // The worst wake-up time of the wake bench is 6.25 ns (EN to a gain within
  // 1 dB, ss_cold, extracted core), which we round up to 6.3 ns.
  parameter int SETTLE_PS = 6300;
  parameter int PERIOD_PS = 5000;
  parameter int BURSTS = 300;
  parameter int SEED = 1517;

  localparam int HALF_PS = PERIOD_PS / 2;
  localparam int NEAR_MIN_PS = 3;
  localparam int NEAR_FEW_PS = 30;
  localparam int NEAR_MAX_PS = 400;
  localparam int REPORTED_FAILURES = 20;

  logic clk;
  logic en;
  wire  ready;
  wire  gain_settled;

  wake_timer #(.READY_COUNT(READY_COUNT)) dut (
      .clk  (clk),
      .en   (en),
      .ready(ready)
  );

  // Settling analog
  // The rise delay is inertial, so a burst shorter than SETTLE_PS never
  // settles, and the gain is taken as lost at once when EN falls.
  assign #(SETTLE_PS, 0) gain_settled = en;

  // Check bookkeeping
  int checks = 0;
  int failures = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= REPORTED_FAILURES) $display("FAIL at %0t ps: %s", $time, what);
    end
  endtask

  // Monitors
  int  edges;  // CLK rising edges since EN rose
  time edge_time;
  time ready_fall_time;
  int  ready_rises = 0;
  int  cut_bursts = 0;
  logic ready_before_fall;

  always @(posedge en) begin
    edges = 0;
    check(ready === 1'b0, "READY high as EN rose");
  end

  always @(posedge clk) begin
    edge_time = $time;
    if (en === 1'b1) begin
      edges++;
      #1 check(ready === (edges >= READY_COUNT + 2), $sformatf("READY is %b after CLK edge %0d", ready, edges));
    end else begin
      #1 check(ready === 1'b0, "READY high on a CLK edge while EN low");
    end
  end

  always @(posedge ready) begin
    ready_rises++;
    check(en === 1'b1, "READY rose while EN low");
    check(gain_settled === 1'b1, "READY rose before the gain settled");
    check(edges == READY_COUNT + 2 && $time == edge_time, $sformatf("READY rose on CLK edge %0d", edges));
  end

  always @(negedge ready) begin
    ready_fall_time = $time;
    check(en === 1'b0, "READY fell while EN high");
  end

  // Sample READY before the clear takes effect, then 1 ps later
  always @(negedge en) begin
    ready_before_fall = ready;
    #1 check(ready === 1'b0, "READY still high after EN fell");
    if (ready_before_fall === 1'b1) check(ready_fall_time == $time - 1, "READY fell later than EN");
  end

  // Stimulus
  int seed = SEED;

  function automatic int draw(input int low, input int high);
    return low + int'($unsigned($random(seed)) % (high - low + 1));
  endfunction

  // Near gaps, half drawn under NEAR_FEW_PS
  function automatic int near_gap();
    return draw(0, 1) ? draw(NEAR_MIN_PS, NEAR_FEW_PS) : draw(NEAR_MIN_PS, NEAR_MAX_PS);
  endfunction

  // Time of an EN edge less that of the rising CLK edge it is placed against.
  // A third of the draws fall anywhere in the period after that edge, clear of
  // both CLK edges.
  function automatic int edge_offset();
    int offset;
    case (draw(0, 2))
      0: return -near_gap();
      1: return near_gap();
      default: begin
        do offset = draw(NEAR_MIN_PS, PERIOD_PS - NEAR_MIN_PS);
        while (offset > HALF_PS - NEAR_MIN_PS && offset < HALF_PS + NEAR_MIN_PS);
        return offset;
      end
    endcase
  endfunction

  // One burst, absolute times in ps
  // CLK toggles on the grid of first_edge from its stopped level until
  // stop_time, and holds the level it reached.
  task automatic burst(input longint rise_time, input longint fall_time, input longint first_edge,
                       input longint stop_time);
    fork
      begin
        #(rise_time - longint'($time)) en = 1'b1;
        #(fall_time - longint'($time)) en = 1'b0;
      end
      begin
        longint toggle = clk ? first_edge - HALF_PS : first_edge;
        while (toggle < stop_time) begin
          #(toggle - longint'($time)) clk = ~clk;
          toggle += HALF_PS;
        end
      end
    join
  endtask

  initial begin
    longint now, rise_time, fall_time, first_edge, stop_time;
    int offset, periods, rises_before;

    // Power-on clear from unknown EN, with CLK stopped low
    clk = 1'b0;
    #1000 en = 1'b0;
    #1000;

    for (int index = 0; index < BURSTS; index++) begin
      now = $time;

      // The clock gate and EN have their own delays, so the first rising CLK
      // edge may come up to a few hundred ps before EN, and CLK stops up to
      // two periods after EN falls.
      rise_time = now + HALF_PS + NEAR_MAX_PS + draw(1000, 30000);
      offset = edge_offset();
      first_edge = offset > NEAR_MAX_PS ? rise_time - offset + PERIOD_PS : rise_time - offset;

      periods = draw(0, 3) == 0 ? draw(0, 2) : draw(0, 10);
      offset = edge_offset();
      fall_time = first_edge + periods * PERIOD_PS + offset;
      while (fall_time <= rise_time + NEAR_MIN_PS) fall_time += PERIOD_PS;
      stop_time = fall_time + draw(1, 2 * PERIOD_PS);

      check(ready === 1'b0, "READY high while EN low");
      rises_before = ready_rises;
      burst(rise_time, fall_time, first_edge, stop_time);
      if (ready_rises == rises_before) cut_bursts++;
      #(draw(1, 3000)) check(ready === 1'b0, "READY high while EN low");
    end

    // Coverage of the stimulus
    check(ready_rises > 0, "READY never rose");
    check(cut_bursts > 0, "no burst ended before READY");

    $display("timer_tb: READY rose in %0d of %0d bursts", ready_rises, BURSTS);
    $display("timer_tb summary: bursts = %0d, checks = %0d, failures = %0d", BURSTS, checks, failures);
    $finish;
  end

endmodule
