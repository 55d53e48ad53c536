// Sequencer reset test

`timescale 1ns / 1ps

module vref_seq_reset_tb;

  localparam int ReadyCycles = 4;
  localparam realtime Period = 1000.0;
  localparam realtime Half = Period / 2;
  localparam realtime Settle = 0.001;

  logic clk_g = 1'b0;
  logic clock_on = 1'b0;
  logic rst_n;
  logic ph1, ph2, ph3, boost, ready_raw;
  bit checking = 1'b0;
  int failures = 0;
  int checks = 0;

  // Every port by its own name
  vref_seq sequencer (.*);

  // Fail on x or z at any output
  // Icarus 13 returns 1 from $isunknown on a concatenation of known bits, so
  // the outputs are reduced with XOR instead, which gives x for any x or z.
  task automatic check(string where);
    checks++;
    if ((^{ph1, ph2, ph3, boost, ready_raw}) === 1'bx) begin
      failures++;
      $display("FAIL %0.4f us, %s: ph1 ph2 ph3 boost ready_raw are %b%b%b%b%b",
               $realtime / 1000.0, where, ph1, ph2, ph3, boost, ready_raw);
    end
  endtask

  // 1 MHz clock, stopped until started
  always #(Half) if (clock_on) clk_g = ~clk_g;

  // Check after every clock edge and every output change
  always @(clk_g) if (checking) begin
    #(Settle);
    check("after a clock edge");
  end

  always @(ph1 or ph2 or ph3 or boost or ready_raw) if (checking) begin
    #(Settle);
    check("after an output change");
  end

  task automatic run_cycles(int cycles);
    repeat (4 * cycles) @(posedge clk_g);
  endtask

  // Release reset just after a rising edge, as the synchroniser does
  task automatic release_reset();
    @(posedge clk_g);
    #1 rst_n = 1'b1;
  endtask

  initial begin
    $display("vref_seq_reset_tb: rst_n unknown from power-up, then asserted");

    // Assert reset with the clock stopped
    #100 rst_n = 1'b0;
    checking = 1'b1;
    #(Settle);
    check("reset asserted, clock stopped");

    // Run the clock in reset
    #(Half);
    clock_on = 1'b1;
    run_cycles(1);

    // Release and run past ready_raw
    release_reset();
    run_cycles(ReadyCycles + 2);
    if (ready_raw !== 1'b1) begin
      failures++;
      $display("FAIL %0.4f us: ready_raw is %b after %0d cycles", $realtime / 1000.0, ready_raw, ReadyCycles + 2);
    end

    // Reset again in mid-cycle and start over
    #(Half / 2) rst_n = 1'b0;
    #(Settle);
    check("reset asserted in mid-cycle");
    run_cycles(1);
    release_reset();
    run_cycles(ReadyCycles + 2);

    $display("vref_seq_reset_tb: %0d checks, %0d failures", checks, failures);
    $finish;
  end

endmodule
