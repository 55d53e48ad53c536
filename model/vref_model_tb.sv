// Model bench around the sequencer

`timescale 1ns / 1ps

module vref_model_tb;

  parameter real CLOCK_PERIOD_NS = 1000.0;
  parameter real CLOCK_DUTY = 0.5;
  parameter real CLOCK_DELAY_NS = 500.0;
  parameter real ENABLE_NS = 1000.0;
  parameter real STOP_NS = 31000.0;
  parameter real SAMPLE_NS = 10.0;

  logic clk, en, pon, sync, rst_n;
  logic ph1, ph2, ph3, boost, ready_raw;
  real vref;
  int trace;

  vref_seq sequencer (
    .clk_g(clk & pon), .rst_n(rst_n), .ph1(ph1), .ph2(ph2), .ph3(ph3), .boost(boost), .ready_raw(ready_raw)
  );

  vref_model model (.on(pon), .ph1(ph1), .ph2(ph2), .ph3(ph3), .boost(boost), .vref(vref));

  // Bench clock
  initial begin
    clk = 1'b0;
    #(CLOCK_DELAY_NS);
    forever begin
      clk = 1'b1;
      #(CLOCK_DUTY * CLOCK_PERIOD_NS);
      clk = 1'b0;
      #((1.0 - CLOCK_DUTY) * CLOCK_PERIOD_NS);
    end
  end

  // Enable latch on the falling clock, reset synchroniser on the rising one
  initial begin
    {en, pon, sync, rst_n} = 4'b0000;
    #(ENABLE_NS) en = 1'b1;
  end

  always @(negedge clk or negedge en)
    if (!en) pon <= 1'b0;
    else     pon <= 1'b1;

  always @(posedge clk or negedge pon)
    if (!pon) {rst_n, sync} <= 2'b00;
    else      {rst_n, sync} <= {sync, 1'b1};

  // Trace VREF and READY
  initial begin
    trace = $fopen("model_trace.txt", "w");
    while ($realtime < STOP_NS) begin
      $fwrite(trace, "%.6e %.9e %0d\n", $realtime * 1e-9, vref, ready_raw & pon);
      #(SAMPLE_NS);
    end
    $fclose(trace);
    $finish;
  end

endmodule
