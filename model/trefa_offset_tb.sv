// ----------------------------------------------------------------------------
// trefa_offset_tb.sv   Offset draws of many seeded channel models
// ----------------------------------------------------------------------------

`timescale 1us / 1ns

module trefa_offset_tb;

  localparam int  CHANNELS       = 400;
  localparam real STEP_US        = 10.0;

  // Mean and spread of tests/cases/model_known.params
  localparam real OFFSET_V       = 4.0e-3;
  localparam real OFFSET_SIGMA_V = 1.0e-3;
  localparam real VOUT_CM_V      = 0.25;

  // Over 400 draws the mean's own spread is 0.05 sigma and the spread's is
  // about 3.5%, so these bounds hold for any fair draw and fail a factor of 2.
  localparam real MEAN_TOL       = 0.25 * OFFSET_SIGMA_V;
  localparam real SIGMA_TOL      = 0.15;
  localparam real NEIGHBOUR_TOL  = 0.2;

  real    offsets [0:CHANNELS-1];
  real    outputs [0:CHANNELS-1];
  integer checks, failures;

  // ==========================================================================
  // Channels, one seed each
  // ==========================================================================
  for (genvar k = 0; k < CHANNELS; k++) begin : lane
    real outp, outn, idd;

    trefa_channel #(.STEP_US(STEP_US), .SEED(k + 1)) channel (
      .inp    (0.0),
      .inn    (0.0),
      .outp   (outp),
      .outn   (outn),
      .hpsel0 (1'b0),
      .hpsel1 (1'b0),
      .settle (1'b0),
      .idd    (idd)
    );
  end

  // A second instance on the first seed must draw the same offset.
  real again_outp, again_outn, again_idd;

  trefa_channel #(.STEP_US(STEP_US), .SEED(1)) again (
    .inp    (0.0),
    .inn    (0.0),
    .outp   (again_outp),
    .outn   (again_outn),
    .hpsel0 (1'b0),
    .hpsel1 (1'b0),
    .settle (1'b0),
    .idd    (again_idd)
  );

  for (genvar k = 0; k < CHANNELS; k++) begin : gather
    initial begin
      #1;
      offsets[k] = lane[k].channel.drawn_offset;
      outputs[k] = lane[k].outp - lane[k].outn;
    end
  end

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

  initial begin
    real    mean, variance, sigma, covariance, correlation, worst_output, common;
    integer repeats;

    checks   = 0;
    failures = 0;
    #2;

    // Mean and spread over the array
    mean = 0.0;
    for (int k = 0; k < CHANNELS; k++) mean = mean + offsets[k];
    mean = mean / CHANNELS;
    variance = 0.0;
    for (int k = 0; k < CHANNELS; k++) variance = variance + (offsets[k] - mean) ** 2;
    sigma = $sqrt(variance / (CHANNELS - 1));
    check("offset_mean_v",  mean,  OFFSET_V,       MEAN_TOL);
    check("offset_sigma_v", sigma, OFFSET_SIGMA_V, SIGMA_TOL * OFFSET_SIGMA_V);

    // Neighbouring seeds draw independently
    covariance = 0.0;
    for (int k = 0; k + 1 < CHANNELS; k++)
      covariance = covariance + (offsets[k] - mean) * (offsets[k + 1] - mean);
    correlation = covariance / (CHANNELS - 1) / (sigma * sigma);
    check("neighbour_correlation", correlation, 0.0, NEIGHBOUR_TOL);

    repeats = 0;
    for (int k = 0; k < CHANNELS; k++)
      for (int j = k + 1; j < CHANNELS; j++)
        if (offsets[k] == offsets[j]) repeats = repeats + 1;
    check("repeated_offsets", repeats, 0, 0);

    // The outputs at rest carry the drawn offset about the common mode
    worst_output = 0.0;
    for (int k = 0; k < CHANNELS; k++)
      if ($abs(outputs[k] - offsets[k]) > worst_output) worst_output = $abs(outputs[k] - offsets[k]);
    check("output_less_offset_v", worst_output, 0.0, 1.0e-12);
    common = (lane[0].outp + lane[0].outn) / 2.0;
    check("output_common_mode_v", common, VOUT_CM_V, 1.0e-12);

    // Same seed, same offset
    check("same_seed_offset_v", again.drawn_offset - offsets[0], 0.0, 1.0e-15);

    if (failures == 0) begin
      $display("trefa_offset_tb: PASS, %0d checks", checks);
      $finish(0);
    end
    $fatal(1, "trefa_offset_tb: FAIL, %0d of %0d checks", failures, checks);
  end

endmodule
