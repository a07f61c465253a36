// ----------------------------------------------------------------------------
// trefa_scan_reset_tb.sv   Reset test of the scan controller
// ----------------------------------------------------------------------------

`timescale 1us / 1ns

module trefa_scan_reset_tb;

  localparam real CLOCK_US  = 12.5;
  localparam real CYCLE_TOL = 0.001;

  logic       clk, rst_n;
  logic [9:0] sel;
  logic [3:0] ch;
  logic       sample;

  integer unknown_outputs, reset_sample_rises, reset_level_errors, resets;

  trefa_scan dut (
    .clk    (clk),
    .rst_n  (rst_n),
    .sel    (sel),
    .ch     (ch),
    .sample (sample)
  );

  initial begin
    clk = 1'b0;
    forever #(CLOCK_US / 2.0) clk = ~clk;
  end

  // ==========================================================================
  // Watching the outputs
  // ==========================================================================
  // Outputs are judged from the first assertion of RST_N on: under reset,
  // just after every edge of CLK and at every change.
  bit     armed;
  integer edges_since_release;
  real    last_rise_at;
  integer expected;

  task automatic look(input string where);
    if ((^{sel, ch, sample}) === 1'bx) begin
      unknown_outputs = unknown_outputs + 1;
      $display("%0.3f us, %0s: SEL %b, CH %b, SAMPLE %b", $realtime, where, sel, ch, sample);
    end
  endtask

  always @(posedge clk) begin
    last_rise_at = $realtime;
    if (rst_n === 1'b1) edges_since_release = edges_since_release + 1;
    if (armed) #0.001 look("after a rising edge");
  end

  always @(negedge clk) if (armed) #0.001 look("after a falling edge");
  always @(sel or ch or sample) if (armed) #0 look("on a change");

  // The core leaves reset on the second edge after RST_N rises and SAMPLE
  // may first rise three edges later. A rise under reset, off an edge of
  // CLK or before then was made by reset.
  always @(posedge sample) if (armed) begin
    if (rst_n !== 1'b1 || $realtime - last_rise_at > CYCLE_TOL || edges_since_release < 5) begin
      reset_sample_rises = reset_sample_rises + 1;
      $display("%0.3f us: SAMPLE rises %0d edges after RST_N rose", $realtime, edges_since_release);
    end
    if (ch !== expected[3:0]) begin
      reset_level_errors = reset_level_errors + 1;
      $display("%0.3f us: SAMPLE reads channel %0d where %0d is next", $realtime, ch, expected);
    end
    expected = (expected + 1) % 10;
  end

  // ==========================================================================
  // Resets
  // ==========================================================================
  // Asserts RST_N a given time into a slot of the running frame, holds it,
  // and releases it a given time after a rising edge of CLK. Under reset CH
  // must read 0, SEL channel 0 and SAMPLE low.
  task automatic reset_at(input integer slot, input real into_slot_us, input real hold_us,
                          input real release_after_edge_us);
    wait (rst_n === 1'b1 && edges_since_release >= 2);
    while (!(sample === 1'b0 && ch === 4'((slot + 9) % 10))) @(posedge clk);
    @(negedge sample);
    #(into_slot_us);

    rst_n = 1'b0;
    armed = 1;
    resets = resets + 1;
    #0.001;
    look("just after RST_N fell");
    if (sel !== 10'b1 || ch !== 4'd0 || sample !== 1'b0) begin
      reset_level_errors = reset_level_errors + 1;
      $display("%0.3f us: under reset SEL %b, CH %0d, SAMPLE %b", $realtime, sel, ch, sample);
    end

    #(hold_us);
    @(posedge clk);
    #(release_after_edge_us);
    if (sel !== 10'b1 || ch !== 4'd0 || sample !== 1'b0) begin
      reset_level_errors = reset_level_errors + 1;
      $display("%0.3f us: before release SEL %b, CH %0d, SAMPLE %b", $realtime, sel, ch, sample);
    end
    edges_since_release = 0;
    expected            = 0;
    rst_n = 1'b1;
  endtask

  initial begin
    unknown_outputs     = 0;
    reset_sample_rises  = 0;
    reset_level_errors  = 0;
    resets              = 0;
    edges_since_release = 0;
    expected            = 0;
    last_rise_at        = 0.0;
    armed               = 0;

    // Power-up reset
    rst_n = 1'b1;
    #3.0;
    rst_n = 1'b0;
    armed = 1;
    resets = resets + 1;
    #40.0;
    @(posedge clk);
    #2.0;
    edges_since_release = 0;
    rst_n = 1'b1;

    // A slot starts with its cycle 0 at the edge where SAMPLE falls, so
    // cycle n lies 12.5 n to 12.5 (n + 1) us into it.
    reset_at(3, 43.75, 30.0,  0.5);    // cycle 3, SAMPLE high, released just after an edge
    reset_at(5, 6.25,  12.0,  6.25);   // mid cycle 0, released on a falling edge
    reset_at(9, 18.75, 100.0, 3.0);    // mid cycle 1 of the last slot
    reset_at(0, 31.25, 5.0,   12.49);  // mid cycle 2, released just before an edge
    reset_at(7, 37.51, 1.0,   9.0);    // just after SAMPLE rose
    reset_at(2, 49.99, 0.5,   0.001);  // just before the slot ends, released on the edge
    reset_at(6, 0.001, 2.0,   4.0);    // just after SEL moved

    // Two frames after the last release, so every slot is seen once more
    repeat (90) @(posedge clk);
    finish_run();
  end

  task automatic finish_run();
    $display("resets = %0d", resets);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("reset_sample_rises = %0d", reset_sample_rises);
    $display("reset_level_errors = %0d", reset_level_errors);
    $finish(0);
  endtask

  // A controller that never reaches the slot of the next reset stops the
  // test, which counts as a level error.
  initial begin
    #10000.0;
    $display("%0.3f us: the controller stalled after %0d resets", $realtime, resets);
    reset_level_errors = reset_level_errors + 1;
    finish_run();
  end

endmodule
