// ----------------------------------------------------------------------------
// trefa_channel_tb.sv   Self-checking testbench of the channel model
// ----------------------------------------------------------------------------

`timescale 1us / 1ns

module trefa_channel_tb;

  localparam real PI          = 3.14159265358979323846;
  localparam real STEP_US     = 10.0;
  localparam real TONE_PEAK_V = 1.0e-3;

  // ==========================================================================
  // Answers for tests/cases/model_known.params, worked by hand
  // ==========================================================================
  // cf_eff = 100 fF and cin + cf_eff + cp = 11 pF, so G = 100 / (1 + 0.1),
  // beta = 1/110 and c_total = 1.0991 pF. f_lower = 1 / (2 pi r_pr cf_eff) and
  // f_upper = beta gm / (2 pi c_total). Every gain below is 20 log10 |H(f)|
  // from the two first-order corners.
  localparam real GAIN_MID_DB    = 39.172;
  localparam real F_LOWER_00_HZ  = 0.994718;
  localparam real F_LOWER_01_HZ  = 3.97887;
  localparam real F_LOWER_10_HZ  = 15.9155;
  localparam real F_LOWER_11_HZ  = 63.6620;
  localparam real F_UPPER_HZ     = 1316.42;
  localparam real GAIN_20HZ_DB   = 39.160;
  localparam real GAIN_CORNER_DB = 36.162;
  localparam real GAIN_11_DB     = 36.152;
  localparam real VOUT_CM_V      = 0.25;
  localparam real OFFSET_V       = 4.0e-3;
  localparam real OFFSET_SIGMA_V = 1.0e-3;
  localparam real IDD_A          = 340.0e-9;
  localparam real NOISE_UVRMS    = 1.7422;
  // White OTA noise over the upper corner is 97% of the output noise.
  localparam real OUTPUT_RMS_V   = 0.459e-3;
  // A 10 mV input step read 50 ms later, G exp(-2 pi f_lower t) of it
  localparam real STEP_V         = 10.0e-3;
  localparam real STEP_HOLD_S    = 50.0e-3;
  localparam real STEP_LEFT_V    = 0.6652;

  // Tolerances
  localparam real GAIN_TOL_DB    = 0.03;
  localparam real CORNER_TOL_DB  = 0.3;
  localparam real RELATIVE_TOL   = 0.005;
  localparam real NOISE_TOL      = 0.10;
  localparam real FLICKER_TOL_DB = 0.5;

  real inp, inn;
  real outp, outn, idd;
  reg  hpsel0, hpsel1, settle;

  integer checks, failures;

  trefa_channel #(.STEP_US(STEP_US)) dut (
    .inp    (inp),
    .inn    (inn),
    .outp   (outp),
    .outn   (outn),
    .hpsel0 (hpsel0),
    .hpsel1 (hpsel1),
    .settle (settle),
    .idd    (idd)
  );

  // ==========================================================================
  // Checks
  // ==========================================================================
  task automatic check(input string name, input real measured, input real expected, input real tolerance);
    bit good;
    good   = (measured == measured) && measured >= expected - tolerance && measured <= expected + tolerance;
    checks = checks + 1;
    if (!good) failures = failures + 1;
    $display("%-26s %12.6g  expected %12.6g +- %-10.3g %s", name, measured, expected, tolerance,
             good ? "pass" : "FAIL");
  endtask

  function automatic real decibels(input real ratio);
    return 20.0 * $log10(ratio);
  endfunction

  // ==========================================================================
  // Stimulus
  // ==========================================================================
  // Every tone starts and ends at zero phase, so the input has no step
  // between tones. The outputs read in one iteration answer the input driven
  // in the one before.
  task automatic tone(input real frequency, input integer settle_periods, input integer periods,
                      output real gain_db, output real phase_deg);
    integer settle_steps, total_steps;
    real    vin, previous_input, vout, phase;
    real    in_re, in_im, out_re, out_im;

    settle_steps   = $rtoi(settle_periods / frequency * 1.0e6 / STEP_US + 0.5);
    total_steps    = $rtoi((settle_periods + periods) / frequency * 1.0e6 / STEP_US + 0.5);
    in_re          = 0.0;
    in_im          = 0.0;
    out_re         = 0.0;
    out_im         = 0.0;
    previous_input = 0.0;

    for (int n = 0; n < total_steps; n++) begin
      vin = TONE_PEAK_V * $sin(2.0 * PI * frequency * n * STEP_US * 1.0e-6);
      if (n > settle_steps) begin
        vout   = outp - outn;
        phase  = 2.0 * PI * frequency * (n - 1) * STEP_US * 1.0e-6;
        in_re  = in_re  + previous_input * $cos(phase);
        in_im  = in_im  - previous_input * $sin(phase);
        out_re = out_re + vout * $cos(phase);
        out_im = out_im - vout * $sin(phase);
      end
      previous_input = vin;
      inp = vin / 2.0;
      inn = -vin / 2.0;
      #(STEP_US);
    end
    inp = 0.0;
    inn = 0.0;

    gain_db   = 10.0 * $log10((out_re ** 2 + out_im ** 2) / (in_re ** 2 + in_im ** 2));
    phase_deg = ($atan2(out_im, out_re) - $atan2(in_im, in_re)) * 180.0 / PI;
    if (phase_deg > 180.0)  phase_deg = phase_deg - 360.0;
    if (phase_deg < -180.0) phase_deg = phase_deg + 360.0;
  endtask

  // Mean common mode, mean and spread of the differential output, no input
  task automatic quiet(input real settle_s, input real window_s,
                       output real cm, output real offset, output real spread);
    integer settle_steps, window_steps;
    real    sum_cm, sum_diff, sum_square, vout;

    settle_steps = $rtoi(settle_s * 1.0e6 / STEP_US + 0.5);
    window_steps = $rtoi(window_s * 1.0e6 / STEP_US + 0.5);
    sum_cm       = 0.0;
    sum_diff     = 0.0;
    sum_square   = 0.0;
    inp          = 0.0;
    inn          = 0.0;
    repeat (settle_steps) #(STEP_US);
    repeat (window_steps) begin
      vout       = outp - outn;
      sum_cm     = sum_cm + (outp + outn) / 2.0;
      sum_diff   = sum_diff + vout;
      sum_square = sum_square + vout ** 2;
      #(STEP_US);
    end
    cm     = sum_cm / window_steps;
    offset = sum_diff / window_steps;
    spread = $sqrt(sum_square / window_steps - offset ** 2);
  endtask

  // Output left of a differential input step after STEP_HOLD_S, and the
  // output 10 ms after a 1 ms SETTLE pulse that follows it, both less the
  // offset. A first pulse clears what the earlier tones left.
  task automatic pulse_settle();
    settle = 1'b1;
    repeat ($rtoi(1.0e-3 * 1.0e6 / STEP_US)) #(STEP_US);
    settle = 1'b0;
  endtask

  task automatic step_then_settle(output real left, output real residue);
    inp = 0.0;
    inn = 0.0;
    pulse_settle();
    repeat ($rtoi(0.1 * 1.0e6 / STEP_US)) #(STEP_US);
    inp = STEP_V / 2.0;
    inn = -STEP_V / 2.0;
    repeat ($rtoi(STEP_HOLD_S * 1.0e6 / STEP_US)) #(STEP_US);
    left = outp - outn - dut.drawn_offset;
    pulse_settle();
    repeat ($rtoi(10.0e-3 * 1.0e6 / STEP_US)) #(STEP_US);
    residue = outp - outn - dut.drawn_offset;
    inp = 0.0;
    inn = 0.0;
  endtask

  // Largest swing of the differential output about its mean under a tone
  task automatic held_tone(input real frequency, input integer periods, output real swing);
    integer total_steps;
    real    vout, low, high;
    total_steps = $rtoi(periods / frequency * 1.0e6 / STEP_US + 0.5);
    low  = 1.0e9;
    high = -1.0e9;
    for (int n = 0; n < total_steps; n++) begin
      inp = TONE_PEAK_V / 2.0 * $sin(2.0 * PI * frequency * n * STEP_US * 1.0e-6);
      inn = -inp;
      #(STEP_US);
      if (n > 10) begin
        vout = outp - outn;
        if (vout < low)  low  = vout;
        if (vout > high) high = vout;
      end
    end
    inp   = 0.0;
    inn   = 0.0;
    swing = high - low;
  endtask

  // ==========================================================================
  // Run
  // ==========================================================================
  initial begin
    real gain_db, phase_deg, cm, offset, spread, worst_db, deviation_db, f;
    real step_left, settle_residue, held_swing;

    checks   = 0;
    failures = 0;
    inp      = 0.0;
    inn      = 0.0;
    hpsel0   = 1'b0;
    hpsel1   = 1'b0;
    settle   = 1'b0;

    // Inputs change half a step off the model's own step to avoid a race.
    #(STEP_US / 2.0);

    // Figures from the equations
    check("gain_mid_db",     dut.gain_mid_db,   GAIN_MID_DB,   0.01);
    check("f_lower_00_hz",   dut.f_lower_hz[0], F_LOWER_00_HZ, RELATIVE_TOL * F_LOWER_00_HZ);
    check("f_lower_01_hz",   dut.f_lower_hz[1], F_LOWER_01_HZ, RELATIVE_TOL * F_LOWER_01_HZ);
    check("f_lower_10_hz",   dut.f_lower_hz[2], F_LOWER_10_HZ, RELATIVE_TOL * F_LOWER_10_HZ);
    check("f_lower_11_hz",   dut.f_lower_hz[3], F_LOWER_11_HZ, RELATIVE_TOL * F_LOWER_11_HZ);
    check("f_upper_hz",      dut.f_upper_hz,    F_UPPER_HZ,    RELATIVE_TOL * F_UPPER_HZ);
    check("noise_uvrms",     dut.noise_uvrms,   NOISE_UVRMS,   RELATIVE_TOL * NOISE_UVRMS);

    // Flicker bank against 1/f, 0.1 Hz to 1 kHz
    worst_db = 0.0;
    for (int i = 0; i <= 80; i++) begin
      f            = 0.1 * 10.0 ** (i / 20.0);
      deviation_db = decibels(dut.flicker_bank_density(f) * $sqrt(f) / dut.en_flicker);
      if (deviation_db < 0.0) deviation_db = -deviation_db;
      if (deviation_db > worst_db) worst_db = deviation_db;
    end
    check("flicker_bank_worst_db", worst_db, 0.0, FLICKER_TOL_DB);

    // Offset of this instance, one draw about the recorded mean
    check("drawn_offset_v",   dut.drawn_offset, OFFSET_V, 4.0 * OFFSET_SIGMA_V);

    // Quiet output, HPSEL 00
    quiet(0.2, 0.5, cm, offset, spread);
    check("vout_cm_v",        cm,     VOUT_CM_V,    1.0e-3);
    check("offset_v",         offset, dut.drawn_offset, 0.4e-3);
    check("output_noise_vrms", spread, OUTPUT_RMS_V, NOISE_TOL * OUTPUT_RMS_V);
    check("idd_a",            idd,    IDD_A,        0.01 * IDD_A);

    // Gain and sign at 20 Hz
    tone(20.0, 10, 20, gain_db, phase_deg);
    check("gain_20hz_db",     gain_db,   GAIN_20HZ_DB, GAIN_TOL_DB);
    check("phase_20hz_deg",   phase_deg, 0.0,          45.0);

    // Both corners, HPSEL 00
    tone(F_UPPER_HZ, 30, 100, gain_db, phase_deg);
    check("gain_f_upper_db",  gain_db, GAIN_CORNER_DB, CORNER_TOL_DB);
    tone(F_LOWER_00_HZ, 1, 1, gain_db, phase_deg);
    check("gain_f_lower_db",  gain_db, GAIN_CORNER_DB, CORNER_TOL_DB);

    // Other codes, switched during the run
    hpsel0 = 1'b1;
    tone(F_LOWER_01_HZ, 2, 2, gain_db, phase_deg);
    check("gain_f_lower_01_db", gain_db, GAIN_CORNER_DB, CORNER_TOL_DB);
    hpsel1 = 1'b1;
    tone(F_LOWER_11_HZ, 20, 20, gain_db, phase_deg);
    check("gain_f_lower_11_db", gain_db, GAIN_11_DB, CORNER_TOL_DB);

    // SETTLE clears an input step and holds a tone off the output
    // Noise is turned off here, so the cleared output is read exactly.
    dut.noise_on = 0;
    hpsel0 = 1'b0;
    hpsel1 = 1'b0;
    step_then_settle(step_left, settle_residue);
    check("step_left_v",       step_left,      STEP_LEFT_V, 0.01 * STEP_LEFT_V);
    check("settle_residue_v",  settle_residue, 0.0,         1.0e-5);
    settle = 1'b1;
    held_tone(20.0, 2, held_swing);
    settle = 1'b0;
    check("held_tone_swing_v", held_swing,     0.0,         1.0e-6);

    if (failures == 0) begin
      $display("trefa_channel_tb: PASS, %0d checks", checks);
      $finish(0);
    end
    $fatal(1, "trefa_channel_tb: FAIL, %0d of %0d checks", failures, checks);
  end

endmodule
