// ----------------------------------------------------------------------------
// trefa_record_tb.sv   60 s noise record of the quiet channel
// ----------------------------------------------------------------------------

`timescale 1us / 1ns

module trefa_record_tb;

  localparam real    PI         = 3.14159265358979323846;
  localparam real    STEP_US    = 10.0;
  localparam real    RECORD_S   = 60.0;
  localparam integer DECIMATION = 100;

  // The record is written at 1 kHz through a sixth-order Butterworth lowpass
  // at 400 Hz. Without it the output above 500 Hz folds into the band and
  // lifts the density near 200 Hz by more than 1 dB. Its droop is below
  // 0.001 dB up to 200 Hz.
  localparam real    ALIAS_HZ   = 400.0;
  localparam integer STAGES     = 3;

  real inp, inn;
  real outp, outn, idd;
  reg  hpsel0, hpsel1, settle;

  real b0 [0:STAGES-1];
  real b1 [0:STAGES-1];
  real a1 [0:STAGES-1];
  real a2 [0:STAGES-1];
  real x1 [0:STAGES-1];
  real x2 [0:STAGES-1];
  real y1 [0:STAGES-1];
  real y2 [0:STAGES-1];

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

  // Lowpass biquads, bilinear with the corner prewarped
  task automatic set_alias_filter();
    real w0, alpha, q, norm;
    w0 = 2.0 * PI * ALIAS_HZ * STEP_US * 1.0e-6;
    for (int i = 0; i < STAGES; i++) begin
      q     = 1.0 / (2.0 * $cos(PI * (2 * i + 1) / (4.0 * STAGES)));
      alpha = $sin(w0) / (2.0 * q);
      norm  = 1.0 + alpha;
      b0[i] = (1.0 - $cos(w0)) / 2.0 / norm;
      b1[i] = (1.0 - $cos(w0)) / norm;
      a1[i] = -2.0 * $cos(w0) / norm;
      a2[i] = (1.0 - alpha) / norm;
    end
  endtask

  function real alias_filter(input real x);
    real y;
    for (int i = 0; i < STAGES; i++) begin
      y     = b0[i] * (x + x2[i]) + b1[i] * x1[i] - a1[i] * y1[i] - a2[i] * y2[i];
      x2[i] = x1[i];
      x1[i] = x;
      y2[i] = y1[i];
      y1[i] = y;
      x     = y;
    end
    return x;
  endfunction

  initial begin
    string  path;
    integer file, total_steps;
    real    vout, filtered;

    if (!$value$plusargs("record=%s", path))
      $fatal(1, "trefa_record_tb: no record file, give +record=PATH");
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "trefa_record_tb: %0s can't be written", path);

    inp    = 0.0;
    inn    = 0.0;
    hpsel0 = 1'b0;
    hpsel1 = 1'b0;
    settle = 1'b0;
    #(STEP_US / 2.0);
    if (!dut.noise_on) $fatal(1, "trefa_record_tb: the record needs the model's noise on");

    // The filter starts from the output's own level to avoid a start edge.
    set_alias_filter();
    vout = outp - outn;
    for (int i = 0; i < STAGES; i++) begin
      x1[i] = vout;
      x2[i] = vout;
      y1[i] = vout;
      y2[i] = vout;
    end

    $fdisplay(file, "# trefa_record_tb: v(OUTP) - v(OUTN) of the model, no input, HPSEL 00, seed %0d", dut.seed_start);
    $fdisplay(file, "# through a sixth-order Butterworth lowpass at %0.0f Hz, then every %0d steps of %0.0f us",
              ALIAS_HZ, DECIMATION, STEP_US);
    $fdisplay(file, "# time_s  vout_diff_v");

    total_steps = $rtoi(RECORD_S * 1.0e6 / STEP_US + 0.5);
    for (int n = 1; n <= total_steps; n++) begin
      #(STEP_US);
      filtered = alias_filter(outp - outn);
      if (n % DECIMATION == 0)
        $fdisplay(file, "%0.5f %0.9e", n * STEP_US * 1.0e-6, filtered);
    end
    $fclose(file);
    $finish(0);
  end

endmodule
