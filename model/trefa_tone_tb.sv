// ----------------------------------------------------------------------------
// trefa_tone_tb.sv   20 Hz gain and the model's own figures
// ----------------------------------------------------------------------------

`timescale 1us / 1ns

module trefa_tone_tb;

  localparam real    PI          = 3.14159265358979323846;
  localparam real    STEP_US     = 10.0;
  localparam real    TONE_HZ     = 20.0;
  localparam real    TONE_PEAK_V = 1.0e-3;
  localparam integer PERIODS     = 40;

  // The tone starts at zero phase from rest, which leaves a start transient
  // of f_lower / 20 Hz of the output (0.5% at 0.1 Hz) that decays with the
  // lower corner's time constant. After 0.5 s its share of the 20 Hz bin over
  // 40 periods is below 1e-4 dB for any f_lower up to 1 Hz, and the slower
  // corners start smaller.
  localparam real    SETTLE_S    = 0.5;

  real inp, inn;
  real outp, outn, idd;
  reg  hpsel0, hpsel1, settle;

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

  initial begin
    integer settle_steps, window_steps;
    real    vin, previous_input, vout, phase;
    real    in_re, in_im, out_re, out_im;
    real    gain_db;

    inp    = 0.0;
    inn    = 0.0;
    hpsel0 = 1'b0;
    hpsel1 = 1'b0;
    settle = 1'b0;

    settle_steps = $rtoi(SETTLE_S * 1.0e6 / STEP_US + 0.5);
    window_steps = $rtoi(PERIODS / TONE_HZ * 1.0e6 / STEP_US + 0.5);
    in_re          = 0.0;
    in_im          = 0.0;
    out_re         = 0.0;
    out_im         = 0.0;
    previous_input = 0.0;

    // Inputs change half a step off the model's own step to avoid a race.
    #(STEP_US / 2.0);

    // Tone and its transform over whole periods
    for (int n = 0; n < settle_steps + window_steps; n++) begin
      vin = TONE_PEAK_V * $sin(2.0 * PI * TONE_HZ * (n + 0.5) * STEP_US * 1.0e-6);

      // The outputs read here answer the input driven one iteration earlier.
      if (n >= settle_steps) begin
        vout   = outp - outn;
        phase  = 2.0 * PI * TONE_HZ * (n - 0.5) * STEP_US * 1.0e-6;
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

    gain_db = 10.0 * $log10((out_re ** 2 + out_im ** 2) / (in_re ** 2 + in_im ** 2));
    if (gain_db != gain_db || gain_db > 1.0e3 || gain_db < -1.0e3)
      $fatal(1, "trefa_tone_tb: the 20 Hz gain can't be measured");

    // The output's mean over the window carries a few hundred microvolts of
    // low-frequency noise, so the DC figures are the model's own terms.
    $display("model_gain_db = %0.6g",          gain_db);
    $display("model_gain_mid_db = %0.6g",      dut.gain_mid_db);
    $display("model_f_lower_hz = %0.6g",       dut.f_lower_hz[0]);
    $display("model_f_lower_01_hz = %0.6g",    dut.f_lower_hz[1]);
    $display("model_f_lower_10_hz = %0.6g",    dut.f_lower_hz[2]);
    $display("model_f_lower_11_hz = %0.6g",    dut.f_lower_hz[3]);
    $display("model_f_upper_hz = %0.6g",       dut.f_upper_hz);
    $display("model_vout_cm_v = %0.6g",        dut.vout_cm);
    $display("model_offset_mv = %0.6g",        dut.vout_offset * 1.0e3);
    $display("model_offset_sigma_mv = %0.6g",  dut.vout_offset_sigma * 1.0e3);
    $display("model_idd_na = %0.6g",           idd * 1.0e9);
    $display("model_noise_uvrms = %0.6g",      dut.noise_uvrms);
    $finish(0);
  end

endmodule
