// The wake-up timer raises READY a fixed number of CLK cycles after EN rises,
// once the block it wakes has settled. EN goes through a two-flop synchroniser,
// and a saturating counter then counts CLK edges and sets READY when it reaches
// READY_COUNT. EN low clears the synchroniser, the counter and READY at once
// without a clock edge, because CLK is stopped then, and the release goes
// through the synchroniser.

`timescale 1ns / 1ps

module wake_timer #(
    // READY rises on CLK edge READY_COUNT + 2 after EN. At 5 ns that is 10 ns
    // after EN at the earliest (EN just before an edge) and 15 ns at the latest
    // (just after), against a gain that settles within 6.3 ns at every corner.
    parameter int unsigned READY_COUNT = 1
) (
    input  logic clk,   // 200 MHz, stopped while en is low
    input  logic en,    // asynchronous enable, low clears all state
    output logic ready  // high from edge READY_COUNT + 2 after en rises
);

  localparam int unsigned CW = $clog2(READY_COUNT + 1);

  logic          en_meta;     // first synchroniser flop
  logic          en_sync;     // second synchroniser flop: synchronised enable
  logic [CW-1:0] count;       // edges counted while en_sync is high
  logic [CW-1:0] count_next;

  // Counter, saturating at READY_COUNT
  always_comb begin
    if (en_sync && count != READY_COUNT[CW-1:0]) count_next = count + 1'b1;
    else count_next = count;
  end

  // Synchroniser, counter and READY, cleared by EN low
  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      en_meta <= 1'b0;
      en_sync <= 1'b0;
      count   <= '0;
      ready   <= 1'b0;
    end else begin
      en_meta <= 1'b1;
      en_sync <= en_meta;
      count   <= count_next;
      ready   <= (count_next == READY_COUNT[CW-1:0]);
    end
  end

endmodule
