// Reset test of the wake-up timer: unknowns on READY once EN has fallen

`timescale 1ps / 1ps

// One timer from power-up, with CLK held at START_CLK (0, 1 or x) until the
// first EN fall. With EN_HIGH_FIRST, EN rises out of x and clocks the unknown
// state twice before that fall.
module timer_reset_case #(
    parameter logic START_CLK = 1'bx,
    parameter bit   EN_HIGH_FIRST = 1'b0
) (
    output int samples,
    output int unknowns,
    output logic done
);

  localparam int HALF_PS = 2500;
  // Every stimulus edge lies on a 10 ps grid and every sample 5 ps off it, so
  // no sample shares a time step with an edge.
  localparam int SAMPLE_PS = 50;
  localparam int SAMPLE_OFFSET_PS = 5;

  logic clk;
  logic en;
  wire  ready;
  bit   sampling = 1'b0;

  wake_timer dut (
      .clk  (clk),
      .en   (en),
      .ready(ready)
  );

  task automatic clock_edges(input int rising, input bit stop_high);
    for (int index = 0; index < rising; index++) begin
      if (clk !== 1'b0) #HALF_PS clk = 1'b0;
      #HALF_PS clk = 1'b1;
    end
    if (!stop_high && clk !== 1'b0) #HALF_PS clk = 1'b0;
  endtask

  // EN up, some CLK edges, then EN down with CLK stopped where they left it
  task automatic burst_then_fall(input int rising, input bit stop_high);
    en = 1'b1;
    #1000 clock_edges(rising, stop_high);
    #1000 en = 1'b0;
    #3000;
  endtask

  // Sampling
  initial begin
    samples = 0;
    unknowns = 0;
    wait (sampling);
    #SAMPLE_OFFSET_PS;
    while (sampling) begin
      samples++;
      if ($isunknown(ready)) unknowns++;
      #SAMPLE_PS;
    end
  end

  // Stimulus
  initial begin
    done = 1'b0;
    #1000 clk = START_CLK;
    if (EN_HIGH_FIRST) begin
      #1000 en = 1'b1;
      clock_edges(2, START_CLK === 1'b1);
      if (START_CLK === 1'bx) clk = 1'bx;
    end

    // First fall, from unknown state
    #1000 en = 1'b0;
    sampling = 1'b1;
    #3000;

    // READY up, then EN falls with CLK stopped high, then low
    burst_then_fall(4, 1'b1);
    burst_then_fall(4, 1'b0);

    // Synchroniser part set, CLK stopped low; counter part set, CLK stopped high
    burst_then_fall(1, 1'b0);
    burst_then_fall(2, 1'b1);

    // EN falls with CLK running, an edge 20 ps later, then CLK stops high
    en = 1'b1;
    #1000 clock_edges(4, 1'b0);
    #(HALF_PS - 20) en = 1'b0;
    #20 clk = 1'b1;
    #3000;

    // EN pulse with no CLK edge
    en = 1'b1;
    #1000 en = 1'b0;
    #3000;

    // CLK edges while EN stays low
    clock_edges(3, 1'b0);
    #3000;

    sampling = 1'b0;
    #SAMPLE_PS done = 1'b1;
  end

endmodule

module timer_reset;

  int  samples[6];
  int  unknowns[6];
  wire [5:0] done;
  int  total_samples = 0;
  int  total_unknowns = 0;

  timer_reset_case #(.START_CLK(1'bx), .EN_HIGH_FIRST(1'b0)) clock_unknown (samples[0], unknowns[0], done[0]);
  timer_reset_case #(.START_CLK(1'b1), .EN_HIGH_FIRST(1'b0)) clock_high (samples[1], unknowns[1], done[1]);
  timer_reset_case #(.START_CLK(1'b0), .EN_HIGH_FIRST(1'b0)) clock_low (samples[2], unknowns[2], done[2]);
  timer_reset_case #(.START_CLK(1'bx), .EN_HIGH_FIRST(1'b1)) clocked_unknown (samples[3], unknowns[3], done[3]);
  timer_reset_case #(.START_CLK(1'b1), .EN_HIGH_FIRST(1'b1)) clocked_high (samples[4], unknowns[4], done[4]);
  timer_reset_case #(.START_CLK(1'b0), .EN_HIGH_FIRST(1'b1)) clocked_low (samples[5], unknowns[5], done[5]);

  initial begin
    wait (&done);
    foreach (samples[index]) begin
      total_samples += samples[index];
      total_unknowns += unknowns[index];
    end
    $display("timer_reset summary: samples = %0d, unknowns = %0d", total_samples, total_unknowns);
    $finish;
  end

endmodule
