// Sequencer bench with the real-number model

`timescale 1ns / 1ps

module vref_seq_tb;

  localparam int ReadyCycles = 4;
  localparam realtime Period = 1000.0;
  localparam realtime Half = Period / 2;
  localparam realtime Cycle = 4 * Period;
  localparam realtime Settle = 0.001;
  localparam realtime Glitch = Period / 8;
  localparam real Window = 0.005;
  localparam real Drift = 0.1 * Window;
  localparam int TailCycles = 25;
  localparam int DriftCycles = 5;
  localparam int OffClocks = 3;

  logic clk_g = 1'b0;
  logic rst_n = 1'b0;
  logic on = 1'b0;
  logic ph1, ph2, ph3, boost, ready_raw;
  real vref;

  int failures = 0;
  int sequences = 0;
  int restarts = 0;
  int ready_checks = 0;
  realtime start_time = 0.0;
  realtime last_rise = 0.0;
  realtime reset_time = 0.0;
  realtime release_time = 0.0;
  realtime boost_rise = -1.0;
  realtime boost_fall = -1.0;
  realtime last_change[5] = '{default: -1.0};
  bit boost_fell = 1'b0;
  bit ready_seen = 1'b0;
  real ready_vref = 0.0;

  // Every port by its own name
  vref_seq sequencer (.*);

  vref_model model (
    .on   (on),
    .ph1  (ph1),
    .ph2  (ph2),
    .ph3  (ph3),
    .boost(boost),
    .vref (vref)
  );

  // Report a failure
  function automatic void fail(string what);
    failures++;
    $display("FAIL %0.4f us, sequence %0d: %s", $realtime / 1000.0, sequences, what);
  endfunction

  function automatic realtime distance(realtime a, realtime b);
    return (a > b) ? a - b : b - a;
  endfunction

  // 1 MHz clock
  always #(Half) clk_g = ~clk_g;

  always @(posedge clk_g) last_rise = $realtime;

  // Compare the outputs with the slot table
  // Slot k counts half periods from t0, the rising edge just before rst_n
  // rises. Reset holds ph1 high and every other output low.
  task automatic check_levels();
    logic [4:0] expected;
    logic [4:0] actual;
    int half_periods, slot, cycle;
    string where;

    if (!rst_n) begin
      expected = 5'b10000;
      where = "in reset";
    end else begin
      half_periods = int'($floor(($realtime - start_time) / Half));
      slot = half_periods % 8;
      cycle = half_periods / 8;
      expected = {slot < 2, slot >= 2, slot >= 4 && slot <= 6,
                  cycle < ReadyCycles - 1, cycle >= ReadyCycles};
      where = $sformatf("slot %0d of cycle %0d", slot, cycle);
    end
    actual = {ph1, ph2, ph3, boost, ready_raw};
    if (actual !== expected)
      fail($sformatf("%s, ph1 ph2 ph3 boost ready_raw are %b, expected %b", where, actual, expected));
  endtask

  // Sample every slot in its middle
  always @(clk_g) begin
    #(Half / 2);
    check_levels();
  end

  // Check the phase order at every change
  always @(ph1 or ph2 or ph3) begin
    #(Settle);
    if (ph1 && ph2) fail("ph1 and ph2 are high together");
    if (ph3 && !ph2) fail("ph3 is high outside ph2");
  end

  // Catch short pulses and changes during reset
  task automatic note_change(int index, string name);
    realtime now = $realtime;
    if (last_change[index] >= 0.0 && now - last_change[index] < Glitch)
      fail($sformatf("%s changed again %0.1f ns after its last edge", name, now - last_change[index]));
    if (!rst_n && now > reset_time)
      fail($sformatf("%s changed while rst_n was low", name));
    last_change[index] = now;
  endtask

  always @(ph1) note_change(0, "ph1");
  always @(ph2) note_change(1, "ph2");
  always @(ph3) note_change(2, "ph3");
  always @(boost) note_change(3, "boost");
  always @(ready_raw) note_change(4, "ready_raw");

  // Reset levels at once when rst_n falls
  always @(negedge rst_n) begin
    #(Settle);
    if ({ph1, ph2, ph3, boost, ready_raw} !== 5'b10000)
      fail($sformatf("ph1 ph2 ph3 boost ready_raw are %b just after rst_n fell, expected 10000",
                     {ph1, ph2, ph3, boost, ready_raw}));
  end

  // boost rises with rst_n
  always @(posedge boost) begin
    boost_rise = $realtime;
    if (!rst_n) fail("boost rose while rst_n was low");
  end

  always @(posedge rst_n) begin
    release_time = $realtime;
    #(Settle);
    if (!boost)
      fail("boost is low just after rst_n rose");
    else if (distance(boost_rise, release_time) > Settle)
      fail($sformatf("boost rose at %0.4f us, rst_n at %0.4f us", boost_rise / 1000.0, release_time / 1000.0));
  end

  // boost falls one cycle ahead of ready_raw
  always @(negedge boost) begin
    if (rst_n) begin
      boost_fall = $realtime;
      boost_fell = 1'b1;
      if (distance(boost_fall, start_time + (ReadyCycles - 1) * Cycle) > Settle)
        fail($sformatf("boost fell %0.4f us after t0, expected %0.4f us",
                       (boost_fall - start_time) / 1000.0, (ReadyCycles - 1) * Cycle / 1000.0));
    end
  end

  // ready_raw after the fixed count, and VREF with it
  always @(posedge ready_raw) begin
    if (!rst_n) fail("ready_raw rose while rst_n was low");
    if (distance($realtime, start_time + ReadyCycles * Cycle) > Settle)
      fail($sformatf("ready_raw rose %0.4f us after t0, expected %0.4f us",
                     ($realtime - start_time) / 1000.0, ReadyCycles * Cycle / 1000.0));
    if (!boost_fell)
      fail("ready_raw rose with boost still high");
    else if (distance($realtime - boost_fall, Cycle) > Settle)
      fail($sformatf("boost fell %0.4f us before ready_raw, expected one cycle",
                     ($realtime - boost_fall) / 1000.0));
    #(Settle);
    ready_vref = vref;
    ready_seen = 1'b1;
  end

  always @(negedge ready_raw) begin
    if (rst_n) fail("ready_raw fell while rst_n was high");
  end

  // Wait for an absolute time
  task automatic wait_until(realtime when);
    if (when > $realtime) #(when - $realtime);
  endtask

  // Raise the rails and release reset
  // on rises at a falling clock edge, as the enable latch sets, and rst_n
  // follows just after the second rising edge, as from the synchroniser.
  task automatic power_up();
    @(negedge clk_g);
    on = 1'b1;
    repeat (2) @(posedge clk_g);
    start_time = $realtime;
    boost_fell = 1'b0;
    ready_seen = 1'b0;
    sequences++;
    #1;
    rst_n = 1'b1;
  endtask

  // Drop the rails and reset in one slot of one cycle
  // The drop comes 150 ns into the slot, clear of its edges and of the
  // sample in its middle.
  task automatic drop(int cycle, int slot);
    wait_until(start_time + cycle * Cycle + slot * Half + 150.0);
    restarts++;
    reset_time = $realtime;
    rst_n = 1'b0;
    on = 1'b0;
    #(OffClocks * Period);
  endtask

  // Compare VREF at ready_raw with its settled value
  // Both are sampled just after a rising edge at the start of a cycle, so
  // they fall at the same place in the ripple.
  task automatic check_vref();
    real earlier, settled, error;

    wait_until(start_time + (ReadyCycles + TailCycles - DriftCycles) * Cycle + Settle);
    earlier = vref;
    wait_until(start_time + (ReadyCycles + TailCycles) * Cycle + Settle);
    settled = vref;
    ready_checks++;

    if (!ready_seen) begin
      fail("ready_raw never rose, so VREF at ready_raw was not checked");
    end else if (!(settled > 0.0)) begin
      fail($sformatf("the model's VREF ends at %g V", settled));
    end else if (distance(settled, earlier) > Drift * settled) begin
      fail($sformatf("VREF moved from %0.3f mV to %0.3f mV over the last %0d cycles, so it has not settled",
                     earlier * 1e3, settled * 1e3, DriftCycles));
    end else begin
      error = (ready_vref - settled) / settled;
      if (distance(ready_vref, settled) > Window * settled)
        fail($sformatf("VREF is %0.3f mV at ready_raw against %0.3f mV settled, %0.3f %%",
                       ready_vref * 1e3, settled * 1e3, error * 100.0));
      else
        $display("sequence %0d: VREF %0.3f mV at ready_raw, %0.3f mV settled, error %0.3f %%",
                 sequences, ready_vref * 1e3, settled * 1e3, error * 100.0);
    end
  endtask

  // Restart in every slot, once after ready_raw and once during the count
  initial begin
    $display("vref_seq_tb: READY_CYCLES %0d, restarts in all 8 slots", ReadyCycles);
    for (int slot = 0; slot < 8; slot++) begin
      power_up();
      check_vref();
      drop(ReadyCycles + TailCycles, slot);
      power_up();
      drop(slot % ReadyCycles, slot);
    end
    power_up();
    check_vref();
    $display("vref_seq_tb: %0d sequences, %0d restarts, %0d VREF checks, %0d failures",
             sequences, restarts, ready_checks, failures);
    $finish;
  end

endmodule
