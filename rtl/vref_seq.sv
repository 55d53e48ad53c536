// Phase and ready sequencer

module vref_seq #(
  parameter int READY_CYCLES = 4
) (
  input  logic clk_g,
  input  logic rst_n,
  output logic ph1,
  output logic ph2,
  output logic ph3,
  output logic boost,
  output logic ready_raw
);

  localparam int CountWidth = (READY_CYCLES > 2) ? $clog2(READY_CYCLES) : 1;
  localparam logic [CountWidth-1:0] LastCount = CountWidth'(READY_CYCLES - 1);

  // Every flop clears to zero, which is slot 0 of a cycle
  logic ring_lead, ring_lag, ring_fall;
  logic [CountWidth-1:0] cycle_gray;
  logic cycle_wrap, boost_done;

  if (READY_CYCLES < 2) begin : g_check
    $error("READY_CYCLES must be 2 or more");
  end

  // Four-clock Johnson ring
  always_ff @(posedge clk_g or negedge rst_n)
    if (!rst_n) begin
      ring_lead <= 1'b0;
      ring_lag  <= 1'b0;
    end else begin
      ring_lead <= ~ring_lag;
      ring_lag  <= ring_lead;
    end

  // Half-clock copy of the ring
  always_ff @(negedge clk_g or negedge rst_n)
    if (!rst_n) ring_fall <= 1'b0;
    else        ring_fall <= ring_lead;

  // Decode phases
  // ph1 and ph2 decode the Johnson pair, which changes one bit per edge, and
  // ph3 pairs a posedge with a negedge flop, which never switch at the same
  // edge. Every flop clears towards the reset levels, so the phases are free
  // of glitches also when rst_n falls mid-cycle. ph2 starts a whole clock
  // before ph3, so the amplify phase settles for 1 us before the hold.
  assign ph1 = ~(ring_lead | ring_lag);
  assign ph2 = ring_lead | ring_lag;
  assign ph3 = ring_lag & ring_fall;

  // Count cycles in Gray code
  // One bit changes per step, so the terminal-count decode cannot glitch.
  function automatic logic [CountWidth-1:0] gray_next(logic [CountWidth-1:0] gray);
    logic [CountWidth-1:0] binary;
    binary[CountWidth-1] = gray[CountWidth-1];
    for (int i = CountWidth - 2; i >= 0; i--)
      binary[i] = binary[i+1] ^ gray[i];
    binary = binary + 1'b1;
    return binary ^ (binary >> 1);
  endfunction

  assign cycle_wrap = ring_lag & ~ring_lead;
  assign boost_done = (cycle_gray == (LastCount ^ (LastCount >> 1)));

  always_ff @(posedge clk_g or negedge rst_n)
    if (!rst_n) begin
      cycle_gray <= '0;
      ready_raw  <= 1'b0;
    end else if (cycle_wrap) begin
      if (boost_done) ready_raw  <= 1'b1;
      else            cycle_gray <= gray_next(cycle_gray);
    end

  // Gate boost with rst_n
  // rst_n comes from the upstream synchroniser flop, so boost rises with it
  // and needs no edge of its own.
  assign boost = rst_n & ~boost_done;

endmodule
