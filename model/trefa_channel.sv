// ----------------------------------------------------------------------------
// trefa_channel.sv   Real-number model of the TREFA channel
// ----------------------------------------------------------------------------

`timescale 1us / 1ns

// Every section is a bilinear transform prewarped at its own corner. The fixed
// step of 10 us is over 200 times shorter than the upper corner's period and
// keeps the flicker bank's top section (10 kHz) well below Nyquist.
// Each channel of an array takes a SEED of its own, which sets its output
// offset and its noise stream.
module trefa_channel #(
  parameter real    STEP_US = 10.0,
  parameter integer SEED    = 0
) (
  input  real inp,
  input  real inn,
  output real outp,
  output real outn,
  input  wire hpsel0,
  input  wire hpsel1,
  input  wire settle,
  output real idd
);

  localparam real    PI            = 3.14159265358979323846;
  localparam integer DEFAULT_SEED  = 20011;
  localparam integer NAME_COUNT    = 25;

  // Flicker bank: two sections a decade from 1 mHz to 10 kHz
  localparam integer FLICKER_SECTIONS   = 15;
  localparam real    FLICKER_LOWEST_HZ  = 1.0e-3;
  localparam real    FLICKER_PER_DECADE = 2.0;
  // A section is redrawn at no less than this multiple of its corner and held
  // in between, because the draws cost most of a step.
  localparam real    FLICKER_RATE_RATIO = 100.0;

  // $dist_normal returns an integer, so the draw is scaled down from this spread.
  localparam integer DRAW_SCALE = 1000000;

  // ==========================================================================
  // Parameters from the file
  // ==========================================================================
  string  names  [0:NAME_COUNT-1];
  real    values [0:NAME_COUNT-1];
  bit     seen   [0:NAME_COUNT-1];

  real cin, cf, c_fb, cp, a0, gm, c_load;
  real r_pr [0:3];
  real in_pr [0:3];
  real en_white, en_flicker;
  real vout_cm, vout_offset, vout_offset_sigma;
  real idd_ref, idd_bias, idd_ota, idd_cmfb, idd_pr;

  // ==========================================================================
  // Figures from the equations
  // ==========================================================================
  real cf_eff, beta, c_total, noise_gain;
  real gain_mid, gain_mid_db;
  real f_upper_hz;
  real f_lower_hz [0:3];
  real idd_total;
  real noise_uvrms;
  real drawn_offset;

  // ==========================================================================
  // Run state
  // ==========================================================================
  real    step_s, sample_rate;
  integer seed, seed_start, offset_seed;
  bit     noise_on;
  bit     started;
  integer code, last_code;

  real lower_k, lower_a1, lower_b0, upper_b0, upper_a1;
  real white_scale;
  real pr_scale [0:3];
  real u_prev, highpass;
  real pr_drive_prev, pr_lowpass;
  real mid_prev, vd;

  real    flicker_b0     [0:FLICKER_SECTIONS-1];
  real    flicker_a1     [0:FLICKER_SECTIONS-1];
  real    flicker_weight [0:FLICKER_SECTIONS-1];
  real    flicker_draw   [0:FLICKER_SECTIONS-1];
  real    flicker_prev   [0:FLICKER_SECTIONS-1];
  real    flicker_state  [0:FLICKER_SECTIONS-1];
  integer flicker_level  [0:FLICKER_SECTIONS-1];
  real    flicker_total;
  longint flicker_tick;

  // ==========================================================================
  // Reading the file
  // ==========================================================================
  // Space, tab, line feed and carriage return
  function automatic bit blank(input byte character);
    return character == 8'd32 || character == 8'd9 || character == 8'd10 || character == 8'd13;
  endfunction

  function automatic string trimmed(input string text);
    integer first, last;
    first = 0;
    last  = text.len() - 1;
    while (first <= last && blank(text[first])) first = first + 1;
    while (last >= first && blank(text[last])) last = last - 1;
    if (last < first) return "";
    return text.substr(first, last);
  endfunction

  function automatic integer name_index(input string name);
    for (int i = 0; i < NAME_COUNT; i++)
      if (names[i] == name) return i;
    return -1;
  endfunction

  task automatic read_params(input string path);
    integer file, number, equals, index, count;
    string  line, text, name, value_text, rest;
    real    value;

    names = '{"cin", "cf", "c_fb", "cp", "a0", "gm", "c_load",
              "r_pr_00", "r_pr_01", "r_pr_10", "r_pr_11",
              "in_pr_00", "in_pr_01", "in_pr_10", "in_pr_11",
              "en_white", "en_flicker", "vout_cm", "vout_offset", "vout_offset_sigma",
              "idd_ref", "idd_bias", "idd_ota", "idd_cmfb", "idd_pr"};
    for (int i = 0; i < NAME_COUNT; i++) seen[i] = 0;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "trefa_channel: parameter file %0s can't be opened", path);

    number = 0;
    while ($fgets(line, file) != 0) begin
      number = number + 1;
      text = trimmed(line);
      if (text.len() == 0 || text[0] == "#") continue;

      equals = -1;
      for (int i = 0; i < text.len() && equals < 0; i++)
        if (text[i] == "=") equals = i;
      if (equals <= 0 || equals == text.len() - 1)
        $fatal(1, "trefa_channel: %0s, line %0d is not 'name = value': %0s", path, number, text);

      name       = trimmed(text.substr(0, equals - 1));
      value_text = trimmed(text.substr(equals + 1, text.len() - 1));
      index      = name_index(name);
      if (index < 0)
        $fatal(1, "trefa_channel: %0s, line %0d names an unknown parameter '%0s'", path, number, name);
      if (seen[index])
        $fatal(1, "trefa_channel: %0s, line %0d repeats '%0s'", path, number, name);

      count = $sscanf(value_text, "%f%s", value, rest);
      if (count != 1 || value != value)
        $fatal(1, "trefa_channel: %0s, line %0d, value of '%0s' can't be read: '%0s'",
               path, number, name, value_text);
      values[index] = value;
      seen[index]   = 1;
    end
    $fclose(file);

    for (int i = 0; i < NAME_COUNT; i++)
      if (!seen[i]) $fatal(1, "trefa_channel: %0s gives no '%0s'", path, names[i]);
  endtask

  function automatic real value_of(input string name);
    return values[name_index(name)];
  endfunction

  task automatic take_params();
    cin               = value_of("cin");
    cf                = value_of("cf");
    c_fb              = value_of("c_fb");
    cp                = value_of("cp");
    a0                = value_of("a0");
    gm                = value_of("gm");
    c_load            = value_of("c_load");
    r_pr[0]           = value_of("r_pr_00");
    r_pr[1]           = value_of("r_pr_01");
    r_pr[2]           = value_of("r_pr_10");
    r_pr[3]           = value_of("r_pr_11");
    in_pr[0]          = value_of("in_pr_00");
    in_pr[1]          = value_of("in_pr_01");
    in_pr[2]          = value_of("in_pr_10");
    in_pr[3]          = value_of("in_pr_11");
    en_white          = value_of("en_white");
    en_flicker        = value_of("en_flicker");
    vout_cm           = value_of("vout_cm");
    vout_offset       = value_of("vout_offset");
    vout_offset_sigma = value_of("vout_offset_sigma");
    idd_ref           = value_of("idd_ref");
    idd_bias          = value_of("idd_bias");
    idd_ota           = value_of("idd_ota");
    idd_cmfb          = value_of("idd_cmfb");
    idd_pr            = value_of("idd_pr");

    // Sizes that would divide by zero or flip a pole
    if (cin <= 0.0 || cf <= 0.0 || a0 <= 0.0 || gm <= 0.0 || c_load <= 0.0)
      $fatal(1, "trefa_channel: cin, cf, a0, gm and c_load must be above zero");
    if (c_fb < 0.0 || cp < 0.0)
      $fatal(1, "trefa_channel: c_fb and cp must not be negative");
    for (int i = 0; i < 4; i++) begin
      if (r_pr[i] <= 0.0) $fatal(1, "trefa_channel: every r_pr must be above zero");
      if (in_pr[i] < 0.0) $fatal(1, "trefa_channel: no in_pr may be negative");
    end
    if (en_white < 0.0 || en_flicker < 0.0)
      $fatal(1, "trefa_channel: en_white and en_flicker must not be negative");
    if (vout_offset_sigma < 0.0)
      $fatal(1, "trefa_channel: vout_offset_sigma must not be negative");
  endtask

  // ==========================================================================
  // Equations
  // ==========================================================================
  task automatic compute_figures();
    cf_eff      = cf + c_fb;
    gain_mid    = (cin / cf_eff) / (1.0 + (cin + cf_eff + cp) / (cf_eff * a0));
    gain_mid_db = 20.0 * $log10(gain_mid);
    beta        = cf_eff / (cin + cf_eff + cp);
    c_total     = c_load + cf_eff * (cin + cp) / (cin + cf_eff + cp);
    f_upper_hz  = beta * gm / (2.0 * PI * c_total);
    for (int i = 0; i < 4; i++)
      f_lower_hz[i] = 1.0 / (2.0 * PI * r_pr[i] * cf_eff);
    noise_gain  = (cin + cf_eff + cp) / cin;
    idd_total   = idd_ref + idd_bias + idd_ota + idd_cmfb + idd_pr;

    // Integral of the input-referred density over 1 to 200 Hz, in closed form
    noise_uvrms = 1.0e6 * $sqrt(noise_gain ** 2 * (en_white ** 2 * 199.0 + en_flicker ** 2 * $ln(200.0))
                               + 2.0 * in_pr[0] ** 2 / (2.0 * PI * cin) ** 2 * (1.0 - 1.0 / 200.0));
  endtask

  // |H(f)| at an HPSEL code
  function automatic real transfer_magnitude(input real f, input integer select);
    real x_lower, x_upper;
    x_lower = f / f_lower_hz[select];
    x_upper = f / f_upper_hz;
    return gain_mid * x_lower / $sqrt(1.0 + x_lower ** 2) / $sqrt(1.0 + x_upper ** 2);
  endfunction

  // Input-referred differential density (V/rtHz) at an HPSEL code
  function automatic real input_density(input real f, input integer select);
    return $sqrt((en_white ** 2 + en_flicker ** 2 / f) * noise_gain ** 2
                 + 2.0 * in_pr[select] ** 2 / (2.0 * PI * f * cin) ** 2);
  endfunction

  // Density of the flicker bank as built (V/rtHz), from its discrete sections
  function automatic real flicker_bank_density(input real f);
    real total, theta, rate, x;
    total = 0.0;
    for (int k = 0; k < FLICKER_SECTIONS; k++) begin
      rate  = sample_rate / 10.0 ** flicker_level[k];
      theta = 2.0 * PI * f / rate;
      x     = PI * f / rate;
      total = total + flicker_weight[k] * flicker_b0[k] ** 2 * (2.0 + 2.0 * $cos(theta))
                      / (1.0 + flicker_a1[k] ** 2 + 2.0 * flicker_a1[k] * $cos(theta))
                      * ($sin(x) / x) ** 2;
    end
    return $sqrt(total);
  endfunction

  // ==========================================================================
  // Sections
  // ==========================================================================
  function automatic real prewarp(input real corner_hz, input real rate);
    return 1.0 / $tan(PI * corner_hz / rate);
  endfunction

  task automatic set_lower(input integer select);
    lower_k  = prewarp(f_lower_hz[select], sample_rate);
    lower_b0 = 1.0 / (1.0 + lower_k);
    lower_a1 = (1.0 - lower_k) / (1.0 + lower_k);
  endtask

  function real normal();
    return $dist_normal(seed, 0, DRAW_SCALE) * (1.0 / DRAW_SCALE);
  endfunction

  // Weights of log-spaced Lorentzians whose sum is en_flicker^2 * (1 Hz / f).
  // Each section starts from a draw of its own stationary spread, so a run
  // needs no warm-up for the slow sections.
  task automatic set_flicker();
    real corner, spacing, rate, k;
    spacing       = $ln(10.0) / FLICKER_PER_DECADE;
    flicker_total = 0.0;
    flicker_tick  = 0;
    for (int i = 0; i < FLICKER_SECTIONS; i++) begin
      corner            = FLICKER_LOWEST_HZ * 10.0 ** (i / FLICKER_PER_DECADE);
      flicker_level[i]  = 0;
      while (10.0 ** (flicker_level[i] + 1) <= sample_rate / (FLICKER_RATE_RATIO * corner))
        flicker_level[i] = flicker_level[i] + 1;
      rate              = sample_rate / 10.0 ** flicker_level[i];
      k                 = prewarp(corner, rate);
      flicker_b0[i]     = 1.0 / (1.0 + k);
      flicker_a1[i]     = (1.0 - k) / (1.0 + k);
      flicker_weight[i] = en_flicker ** 2 * 2.0 * spacing / (PI * corner);
      flicker_draw[i]   = $sqrt(flicker_weight[i] * rate / 2.0);
      flicker_prev[i]   = noise_on ? flicker_draw[i] * normal() : 0.0;
      flicker_state[i]  = noise_on ? $sqrt(flicker_weight[i] * PI * corner / 2.0) * normal() : 0.0;
      flicker_total     = flicker_total + flicker_state[i];
    end
  endtask

  // Sections at decade level L are redrawn every 10^L steps. They are stored
  // in order of corner, so a pass down from the fastest stops at the first
  // one that is not due.
  function real flicker_step();
    longint remainder;
    integer due;
    real    x, old;

    flicker_tick = flicker_tick + 1;
    remainder    = flicker_tick;
    due          = 0;
    while (remainder % 10 == 0) begin
      remainder = remainder / 10;
      due       = due + 1;
    end

    for (int i = FLICKER_SECTIONS - 1; i >= 0 && flicker_level[i] <= due; i--) begin
      x                = flicker_draw[i] * normal();
      old              = flicker_state[i];
      flicker_state[i] = flicker_b0[i] * (x + flicker_prev[i]) - flicker_a1[i] * old;
      flicker_prev[i]  = x;
      flicker_total    = flicker_total + flicker_state[i] - old;
    end
    return flicker_total;
  endfunction

  // ==========================================================================
  // Step
  // ==========================================================================
  task step();
    real u, pr_drive, mid, ota_noise;

    if ((hpsel0 !== 1'b0 && hpsel0 !== 1'b1) || (hpsel1 !== 1'b0 && hpsel1 !== 1'b1))
      $fatal(1, "trefa_channel: HPSEL is unknown at %0t", $time);
    if (settle !== 1'b0 && settle !== 1'b1)
      $fatal(1, "trefa_channel: SETTLE is unknown at %0t", $time);
    code = {hpsel1, hpsel0};
    if (code != last_code) begin
      set_lower(code);
      last_code = code;
    end

    // Input-referred differential drive
    ota_noise = noise_on ? white_scale * normal() + flicker_step() : 0.0;
    u         = (inp - inn) + noise_gain * ota_noise;
    pr_drive  = noise_on ? pr_scale[code] * normal() : 0.0;

    // Starting states match the present input, so the first step is no edge
    if (!started) begin
      u_prev        = u;
      highpass      = 0.0;
      pr_drive_prev = pr_drive;
      pr_lowpass    = noise_on ? pr_scale[code] * $sqrt(PI * f_lower_hz[code] / sample_rate) * normal() : 0.0;
    end

    // Lower corner, signal and pseudo-resistor current
    // SETTLE holds both at rest, as the settle switches hold GP and GN at
    // the outputs, so the input present when it falls is the new zero.
    if (settle) begin
      highpass   = 0.0;
      pr_lowpass = 0.0;
    end else begin
      highpass   = lower_k * lower_b0 * (u - u_prev) - lower_a1 * highpass;
      pr_lowpass = lower_b0 * (pr_drive + pr_drive_prev) - lower_a1 * pr_lowpass;
    end
    u_prev        = u;
    pr_drive_prev = pr_drive;

    // Mid-band gain and upper corner
    mid = gain_mid * (highpass + (cf_eff / cin) * pr_lowpass);
    if (!started) begin
      mid_prev = mid;
      vd       = mid;
      started  = 1;
    end
    vd       = upper_b0 * (mid + mid_prev) - upper_a1 * vd;
    mid_prev = mid;

    outp = vout_cm + (vd + drawn_offset) / 2.0;
    outn = vout_cm - (vd + drawn_offset) / 2.0;
  endtask

  function automatic integer integer_plusarg(input string name, input integer fallback);
    string  text, rest;
    integer value;
    if (!$value$plusargs({name, "=%s"}, text)) return fallback;
    if ($sscanf(text, "%d%s", value, rest) != 1 || $isunknown(value))
      $fatal(1, "trefa_channel: +%0s must be an integer, not '%0s'", name, text);
    return value;
  endfunction

  // ==========================================================================
  // Start and run
  // ==========================================================================
  initial begin
    string  path;
    integer noise_flag;
    real    k;

    if (!$value$plusargs("params=%s", path))
      $fatal(1, "trefa_channel: no parameter file, give +params=PATH");
    read_params(path);
    take_params();
    compute_figures();

    seed       = integer_plusarg("seed", DEFAULT_SEED) + SEED;
    seed_start = seed;
    noise_flag = integer_plusarg("noise", 1);
    if (noise_flag != 0 && noise_flag != 1)
      $fatal(1, "trefa_channel: +noise must be 0 or 1");
    noise_on = noise_flag;

    step_s      = STEP_US * 1.0e-6;
    sample_rate = 1.0 / step_s;
    if (f_upper_hz > sample_rate / 20.0)
      $fatal(1, "trefa_channel: f_upper of %g Hz is too close to the step's Nyquist", f_upper_hz);
    k        = prewarp(f_upper_hz, sample_rate);
    upper_b0 = 1.0 / (1.0 + k);
    upper_a1 = (1.0 - k) / (1.0 + k);
    set_flicker();

    // Draw spreads at the step's Nyquist band. The two sides' pseudo-resistor
    // currents are independent, so their difference is drawn once at sqrt(2)
    // times the density of one side.
    white_scale = en_white * $sqrt(sample_rate / 2.0);
    for (int i = 0; i < 4; i++)
      pr_scale[i] = $sqrt(2.0) * in_pr[i] * r_pr[i] * $sqrt(sample_rate / 2.0);

    // Output offset of this instance, one draw from the corner's mismatch figures
    offset_seed  = SEED;
    drawn_offset = vout_offset + vout_offset_sigma * $dist_normal(offset_seed, 0, DRAW_SCALE) * (1.0 / DRAW_SCALE);

    started   = 0;
    last_code = -1;
    idd       = idd_total;
    outp      = vout_cm + drawn_offset / 2.0;
    outn      = vout_cm - drawn_offset / 2.0;

    forever begin
      #(STEP_US);
      step();
    end
  end

endmodule
