// ----------------------------------------------------------------------------
// trefa_scan_tb.sv   Scan controller around ten channel models and the buffer
// ----------------------------------------------------------------------------

`timescale 1us / 1ns

module trefa_scan_tb;

  localparam int  CHANNELS       = 10;
  localparam real CLOCK_US       = 12.5;
  localparam real MODEL_STEP_US  = 10.0;
  localparam int  SAMPLES        = 250;

  // Inputs step at 105 us, half a model step off its own steps, so the
  // models take the step at 110 us. The first sample comes 2 ms later, once
  // the upper corner has settled.
  localparam real STEP_AT_US     = 105.0;
  localparam real STEP_SEEN_US   = 110.0;
  localparam real RELEASE_AT_US  = 2003.0;
  localparam real INPUT_BASE_V   = 1.0e-3;
  localparam real INPUT_STEP_V   = 0.1e-3;

  // The buffer settles as one pole that leaves 0.05% of a step after
  // 37.5 us, the settling budget of the array's ADC driver.
  localparam real BUFFER_TAU_US  = 37.5 / 7.6;
  localparam real BUFFER_STEP_US = 0.25;

  localparam real SETTLE_US      = 37.5;
  localparam real SLOT_US        = 50.0;
  localparam real TIME_TOL_US    = 0.01;
  localparam real GAIN_TOL_DB    = 0.01;

  logic       clk, rst_n;
  logic [9:0] sel;
  logic [3:0] ch;
  logic       sample;
  logic       hpsel0, hpsel1, settle;

  real outp_all   [0:CHANNELS-1];
  real outn_all   [0:CHANNELS-1];
  real input_all  [0:CHANNELS-1];
  real gain_all   [0:CHANNELS-1];
  real offset_all [0:CHANNELS-1];
  real lower_all  [0:CHANNELS-1];
  real upper_all  [0:CHANNELS-1];

  real aoutp, aoutn;

  integer checks, failures;

  // ==========================================================================
  // Channels
  // ==========================================================================
  for (genvar k = 0; k < CHANNELS; k++) begin : lane
    real inp, inn, outp, outn, idd;

    // Each channel draws its own offset from the same figures.
    trefa_channel #(.STEP_US(MODEL_STEP_US), .SEED(k + 1)) channel (
      .inp    (inp),
      .inn    (inn),
      .outp   (outp),
      .outn   (outn),
      .hpsel0 (hpsel0),
      .hpsel1 (hpsel1),
      .settle (settle),
      .idd    (idd)
    );

    initial begin
      input_all[k] = INPUT_BASE_V + k * INPUT_STEP_V;
      inp = 0.0;
      inn = 0.0;
      #(STEP_AT_US);
      inp =  input_all[k] / 2.0;
      inn = -input_all[k] / 2.0;
    end

    always @(outp) outp_all[k] = outp;
    always @(outn) outn_all[k] = outn;

    // Figures of the model's own equations, read once they are worked out
    initial begin
      #1;
      if (channel.noise_on)
        $fatal(1, "trefa_scan_tb: the channel models must run with +noise=0");
      gain_all[k]   = channel.gain_mid;
      offset_all[k] = channel.drawn_offset;
      lower_all[k]  = channel.f_lower_hz[0];
      upper_all[k]  = channel.f_upper_hz;
    end
  end

  // ==========================================================================
  // Controller
  // ==========================================================================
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

  initial begin
    hpsel0 = 1'b0;
    hpsel1 = 1'b0;
    settle = 1'b0;
    rst_n  = 1'b0;
    #(RELEASE_AT_US);
    rst_n  = 1'b1;
  end

  // ==========================================================================
  // Buffer
  // ==========================================================================
  // Only a one-hot SEL gives a pair its tail; otherwise the outputs hold.
  function automatic integer selected(input logic [9:0] lines);
    integer index;
    if ((^lines) === 1'bx || $countones(lines) != 1) return -1;
    for (index = 0; index < CHANNELS; index++)
      if (lines[index]) return index;
    return -1;
  endfunction

  initial begin
    real    fraction;
    integer index;
    aoutp    = 0.0;
    aoutn    = 0.0;
    fraction = 1.0 - $exp(-BUFFER_STEP_US / BUFFER_TAU_US);
    forever begin
      #(BUFFER_STEP_US);
      index = selected(sel);
      if (index >= 0) begin
        aoutp = aoutp + (outp_all[index] - aoutp) * fraction;
        aoutn = aoutn + (outn_all[index] - aoutn) * fraction;
      end
    end
  end

  // ==========================================================================
  // Checks at every rise of SAMPLE
  // ==========================================================================
  real        sel_moved_at, last_sample_at;
  integer     expected;
  logic [9:0] sel_at_rise;
  logic [3:0] ch_at_rise;
  bit         rise_failed, rise_open;
  real        worst_error_db;

  always @(sel) sel_moved_at = $realtime;

  function automatic real decibels(input real ratio);
    return 20.0 * $log10(ratio);
  endfunction

  initial begin
    checks         = 0;
    failures       = 0;
    expected       = 0;
    last_sample_at = -1.0;
    rise_open      = 0;
    worst_error_db = 0.0;
    sel_moved_at   = 0.0;
  end

  always @(posedge sample) begin
    real    now, held, interval, gain, error_db, decay;
    integer channel;

    now         = $realtime;
    held        = now - sel_moved_at;
    interval    = last_sample_at < 0.0 ? SLOT_US : now - last_sample_at;
    rise_failed = 0;
    rise_open   = 1;
    sel_at_rise = sel;
    ch_at_rise  = ch;

    if ((^ch) === 1'bx || ch != expected) begin
      rise_failed = 1;
      $display("%0.1f us: CH reads %0d where channel %0d is next", $realtime, ch, expected);
    end
    if ((^sel) === 1'bx || sel != (10'b1 << expected)) begin
      rise_failed = 1;
      $display("%0.1f us: SEL reads %b, not one-hot on channel %0d", $realtime, sel, expected);
    end
    if (held < SETTLE_US - TIME_TOL_US) begin
      rise_failed = 1;
      $display("%0.1f us: SAMPLE rises %0.2f us after SEL moved, not %0.1f", $realtime, held, SETTLE_US);
    end
    if (interval < SLOT_US - TIME_TOL_US || interval > SLOT_US + TIME_TOL_US) begin
      rise_failed = 1;
      $display("%0.1f us: SAMPLE rises %0.2f us after the one before, not %0.1f", $realtime, interval, SLOT_US);
    end

    // Gain of the channel that CH names, from the buffer. Long after the
    // step, the two corners leave exp(-wl t) wu / (wu - wl) of it.
    channel = ((^ch) === 1'bx || ch >= CHANNELS) ? expected : ch;
    decay   = $exp(-2.0 * 3.14159265358979 * lower_all[channel] * (now - STEP_SEEN_US) * 1.0e-6)
              * upper_all[channel] / (upper_all[channel] - lower_all[channel]);
    gain    = (aoutp - aoutn - offset_all[channel]) / (input_all[channel] * decay);
    error_db = gain > 0.0 ? decibels(gain / gain_all[channel]) : 100.0;
    if ($abs(error_db) > $abs(worst_error_db)) worst_error_db = error_db;
    if (error_db > GAIN_TOL_DB || error_db < -GAIN_TOL_DB) begin
      rise_failed = 1;
      $display("%0.1f us: the buffer gives channel %0d a gain %0.4f dB off its own", $realtime, channel, error_db);
    end

    last_sample_at = now;
    expected       = (expected + 1) % CHANNELS;
  end

  // SEL and CH must hold through cycle 3, so the check ends as SAMPLE falls.
  always @(negedge sample) if (rise_open) begin
    rise_open = 0;
    if (sel !== sel_at_rise || ch !== ch_at_rise) begin
      rise_failed = 1;
      $display("%0.1f us: SEL or CH moved while SAMPLE was high", $time);
    end
    checks = checks + 1;
    if (rise_failed) failures = failures + 1;
    if (checks == SAMPLES) finish_run();
  end

  task automatic finish_run();
    $display("trefa_scan_tb: largest gain error %0.4f dB against %0.2f dB allowed", worst_error_db, GAIN_TOL_DB);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish(0);
  endtask

  // A controller that stops sampling ends the run with fewer checks.
  initial begin
    #(RELEASE_AT_US + (SAMPLES + 2) * SLOT_US);
    $display("trefa_scan_tb: SAMPLE stopped after %0d checks", checks);
    finish_run();
  end

endmodule
