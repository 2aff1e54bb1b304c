// Real-number model of the analog side of the converter: track-and-hold, comparators and residue stage.
`timescale 1ns/1ps

module adc8_model #(
  parameter real    VREF              = 0.5,          // V, nominal reference
  parameter real    TH_GAIN           = 1.0,
  parameter real    TH_OFFSET         = 0.0,          // V
  parameter real    TH_A2             = 0.0,          // 1/V
  parameter real    TH_A3             = 0.0,          // 1/V^2
  parameter real    TH_TAU            = 0.0,          // ns
  parameter real    TH_NOISE          = 0.0,          // V rms
  parameter real    LADDER_HI         = VREF / 4.0,   // V
  parameter real    LADDER_LO         = -VREF / 4.0,  // V
  parameter real    CMP_HI_OFFSET     = 0.0,          // V
  parameter real    CMP_LO_OFFSET     = 0.0,          // V
  parameter real    CMP_NOISE         = 0.0,          // V rms
  parameter real    RES_RATIO_A_PASS2 = 1.0,          // Cs/Cf of pair A after the pass-1 reset
  parameter real    RES_RATIO_A       = 1.0,          // Cs/Cf of pair A in passes 4, 6 and 8
  parameter real    RES_RATIO_B       = 1.0,
  parameter real    RES_BETA_A        = 0.5,          // Cf/(Cs + Cf + Cpar)
  parameter real    RES_BETA_B        = 0.5,
  parameter real    OTA_A0            = 1.0e9,        // V/V
  parameter real    VREF_CHIP         = VREF,         // V, vrefp - vrefn
  parameter real    RES_OFFSET        = 0.0,          // V at the stage output
  parameter real    TRIM_STEP         = 1.6e-3,       // V at the stage output per code
  parameter integer TRIM              = 0,
  parameter real    RES_SETTLE_LIN    = 0.0,
  parameter real    RES_SETTLE_SQ     = 0.0,          // 1/V
  parameter real    RES_NOISE         = 0.0,          // V rms at the stage output
  parameter integer SEED              = 1,
  parameter real    STROBE_DELAY      = 1.0,          // ns after the clock edge
  parameter real    REGISTER_DELAY    = 5.5           // ns after the clock edge
) (
  input  wire  clk,
  input  real  vin,      // differential input
  input  real  slope,    // dvin/dt at the hold edge, V/ns
  input  wire  pass1,
  input  wire  parity,
  input  wire  last,
  output logic dhi,
  output logic dlo,
  output real  sample    // held input of the conversion in flight
);

  localparam integer TRIM_LIMIT = 15;

  // SETTINGS
  real    th_gain           = TH_GAIN;
  real    th_offset         = TH_OFFSET;
  real    th_a2             = TH_A2;
  real    th_a3             = TH_A3;
  real    th_tau            = TH_TAU;
  real    th_noise          = TH_NOISE;
  real    ladder_hi         = LADDER_HI;
  real    ladder_lo         = LADDER_LO;
  real    cmp_hi_offset     = CMP_HI_OFFSET;
  real    cmp_lo_offset     = CMP_LO_OFFSET;
  real    cmp_noise         = CMP_NOISE;
  real    res_ratio_a_pass2 = RES_RATIO_A_PASS2;
  real    res_ratio_a       = RES_RATIO_A;
  real    res_ratio_b       = RES_RATIO_B;
  real    res_beta_a        = RES_BETA_A;
  real    res_beta_b        = RES_BETA_B;
  real    ota_a0            = OTA_A0;
  real    vref_chip         = VREF_CHIP;
  real    res_offset        = RES_OFFSET;
  real    trim_step         = TRIM_STEP;
  integer trim              = TRIM;
  real    res_settle_lin    = RES_SETTLE_LIN;
  real    res_settle_sq     = RES_SETTLE_SQ;
  real    res_noise         = RES_NOISE;
  integer seed              = SEED;

  // STATE
  logic   pass1_held  = 1'b0;  // sequencer state as registered by phases
  logic   parity_held = 1'b0;
  logic   last_held   = 1'b0;
  logic   after_reset = 1'b0;  // the pass in place follows pass 1
  logic   high        = 1'b0;
  logic   low         = 1'b0;
  integer decision    = 0;
  real    pair_a      = 0.0;
  real    pair_b      = 0.0;
  real    ota_out     = 0.0;   // end-of-pass value of the configuration in place
  real    bus         = 0.0;   // sample bus, held input in pass 1 and OTA output after

  initial begin
    dhi    = 1'b0;
    dlo    = 1'b0;
    sample = 0.0;
  end

  // NOISE
  // $dist_normal returns an integer, so the draw is taken in micro-units of
  // one sigma. A noise setting of zero takes no draw.
  function real gauss();
    return 1.0e-6 * $dist_normal(seed, 0, 1000000);
  endfunction

  // TRACK-AND-HOLD
  function real track_hold(input real level, input real rate);
    real x, held;
    x    = level - th_tau * rate;
    held = th_gain * (x + th_a2 * x * x + th_a3 * x * x * x) + th_offset;
    if (th_noise != 0.0)
      held = held + th_noise * gauss();
    return held;
  endfunction

  // LADDER AND COMPARATORS
  // A comparator more than ten sigma from its threshold takes no draw,
  // because the noise cannot change its decision there. Most strobes are
  // that far, so this saves most of the draws of a noisy run.
  localparam real NOISE_REACH = 10.0;

  task compare(input real level);
    real high_threshold, low_threshold, reach;
    high_threshold = ladder_hi + cmp_hi_offset;
    low_threshold  = ladder_lo + cmp_lo_offset;
    reach          = NOISE_REACH * cmp_noise;
    if (cmp_noise != 0.0 && level - high_threshold < reach && high_threshold - level < reach)
      high_threshold = high_threshold + cmp_noise * gauss();
    if (cmp_noise != 0.0 && level - low_threshold < reach && low_threshold - level < reach)
      low_threshold = low_threshold + cmp_noise * gauss();
    high     = level > high_threshold;
    low      = level < low_threshold;
    decision = (high && !low) ? 1 : (low && !high) ? -1 : 0;
  endtask

  // RESIDUE STAGE
  function real residue(input real held, input integer d, input logic use_b,
                        input logic follows_reset, input real previous);
    real ratio, beta, target, step, output_value;
    ratio        = use_b ? res_ratio_b : follows_reset ? res_ratio_a_pass2 : res_ratio_a;
    beta         = use_b ? res_beta_b : res_beta_a;
    target       = ((1.0 + ratio) * held - ratio * d * vref_chip) / (1.0 + 1.0 / (ota_a0 * beta))
                   + res_offset + trim_step * trim;
    step         = target - previous;
    output_value = target + res_settle_lin * step + res_settle_sq * step * (step < 0.0 ? -step : step);
    if (res_noise != 0.0)
      output_value = output_value + res_noise * gauss();
    return output_value;
  endfunction

  // PASS
  // The pair that sampled during the pass opens at the edge, and the hold
  // switch opens at the edge after pass 8. The OTA output is kept at its
  // end-of-pass value from the moment its configuration closes, because the
  // model reads it only at the next edge and at the strobe after it.
  always @(posedge clk) begin
    if (parity_held)
      pair_a = bus;
    else
      pair_b = bus;
    if (last_held)
      sample = track_hold(vin, slope);

    #(STROBE_DELAY);
    compare(bus);

    #(REGISTER_DELAY - STROBE_DELAY);
    dhi         = high;
    dlo         = low;
    after_reset = pass1_held;
    pass1_held  = pass1;
    parity_held = parity;
    last_held   = last;

    if (pass1_held)
      ota_out = 0.0;
    else
      ota_out = residue(parity_held ? pair_b : pair_a, decision, parity_held, after_reset, ota_out);
    bus = pass1_held ? sample : ota_out;
  end

  // RUNTIME SETTINGS
  function automatic bit set_real(input string name, input real value);
    set_real = 1'b1;
    if      (name == "th_gain")           th_gain           = value;
    else if (name == "th_offset")         th_offset         = value;
    else if (name == "th_a2")             th_a2             = value;
    else if (name == "th_a3")             th_a3             = value;
    else if (name == "th_tau")            th_tau            = value;
    else if (name == "th_noise")          th_noise          = value;
    else if (name == "ladder_hi")         ladder_hi         = value;
    else if (name == "ladder_lo")         ladder_lo         = value;
    else if (name == "cmp_hi_offset")     cmp_hi_offset     = value;
    else if (name == "cmp_lo_offset")     cmp_lo_offset     = value;
    else if (name == "cmp_noise")         cmp_noise         = value;
    else if (name == "res_ratio_a_pass2") res_ratio_a_pass2 = value;
    else if (name == "res_ratio_a")       res_ratio_a       = value;
    else if (name == "res_ratio_b")       res_ratio_b       = value;
    else if (name == "res_beta_a")        res_beta_a        = value;
    else if (name == "res_beta_b")        res_beta_b        = value;
    else if (name == "ota_a0")            ota_a0            = value;
    else if (name == "vref_chip")         vref_chip         = value;
    else if (name == "res_offset")        res_offset        = value;
    else if (name == "trim_step")         trim_step         = value;
    else if (name == "res_settle_lin")    res_settle_lin    = value;
    else if (name == "res_settle_sq")     res_settle_sq     = value;
    else if (name == "res_noise")         res_noise         = value;
    else
      set_real = 1'b0;
  endfunction

  // A number is an optional sign, digits with at most one point, and an optional exponent. The
  // text is checked here because Icarus and Verilator scan a malformed number differently.
  function automatic bit is_number(input string text, input bit whole);
    int i, digits;
    i      = 0;
    digits = 0;
    if (i < text.len() && (text[i] == "+" || text[i] == "-"))
      i++;
    while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin
      i++;
      digits++;
    end
    if (!whole && i < text.len() && text[i] == ".") begin
      i++;
      while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin
        i++;
        digits++;
      end
    end
    if (digits == 0)
      return 1'b0;
    if (!whole && i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      if (i < text.len() && (text[i] == "+" || text[i] == "-"))
        i++;
      digits = 0;
      while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin
        i++;
        digits++;
      end
      if (digits == 0)
        return 1'b0;
    end
    return i == text.len();
  endfunction

  function automatic string trimmed(input string text);
    integer first, final_index;
    first       = 0;
    final_index = text.len() - 1;
    while (first <= final_index && (text[first] == " " || text[first] == "\t"))
      first++;
    while (final_index >= first && (text[final_index] == " " || text[final_index] == "\t"
                                    || text[final_index] == "\n" || text[final_index] == "\r"))
      final_index--;
    if (final_index < first)
      return "";
    return text.substr(first, final_index);
  endfunction

  task automatic read_settings(input string path);
    integer fd, line_number, equals, settings;
    string  line, name, text;
    real    value;

    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "cannot open parameter file %s", path);

    line_number = 0;
    settings    = 0;
    while ($fgets(line, fd) > 0) begin
      line_number++;
      line = trimmed(line);
      if (line.len() == 0 || line[0] == "#")
        continue;

      equals = -1;
      for (int i = 0; i < line.len() && equals < 0; i++)
        if (line[i] == "=")
          equals = i;
      if (equals <= 0 || equals == line.len() - 1)
        $fatal(1, "%s line %0d: expected name = value, read \"%s\"", path, line_number, line);
      name  = trimmed(line.substr(0, equals - 1));
      text  = trimmed(line.substr(equals + 1, line.len() - 1));
      if (!is_number(text, 1'b0) || $sscanf(text, "%f", value) != 1 || value > 1.0e300 || value < -1.0e300)
        $fatal(1, "%s line %0d: value \"%s\" of %s is not a number", path, line_number, text, name);

      if (name == "trim") begin
        if (value != $rtoi(value))
          $fatal(1, "%s line %0d: trim must be an integer, read %s", path, line_number, text);
        trim = $rtoi(value);
      end else if (!set_real(name, value))
        $fatal(1, "%s line %0d: unknown parameter %s", path, line_number, name);
      settings++;
    end
    $fclose(fd);
    $display("%m: %0d settings from %s", settings, path);
  endtask

  function automatic integer integer_plusarg(input string name, input string text);
    integer value;
    if (!is_number(text, 1'b1) || $sscanf(text, "%d", value) != 1)
      $fatal(1, "+%s=%s is not an integer", name, text);
    return value;
  endfunction

  // Settings are read at time zero, ahead of the first clock edge.
  initial begin
    string path, text;
    if ($value$plusargs("params=%s", path))
      read_settings(path);
    if ($value$plusargs("trim=%s", text))
      trim = integer_plusarg("trim", text);
    if ($value$plusargs("seed=%s", text))
      seed = integer_plusarg("seed", text);

    if (trim < -TRIM_LIMIT || trim > TRIM_LIMIT)
      $fatal(1, "trim code %0d is outside +-%0d", trim, TRIM_LIMIT);
    if (ota_a0 <= 0.0 || res_beta_a <= 0.0 || res_beta_b <= 0.0)
      $fatal(1, "ota_a0, res_beta_a and res_beta_b must be positive");
    if (th_noise < 0.0 || cmp_noise < 0.0 || res_noise < 0.0)
      $fatal(1, "noise settings must not be negative");
  end

endmodule
