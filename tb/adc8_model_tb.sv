// Testbench of the converter model with the real logic, writing the code of every conversion.
`timescale 1ns/1ps

module adc8_model_tb;

  localparam real PERIOD = 62.5;             // ns
  localparam real RATE   = 2.0e6;            // conversions per second
  localparam real TWO_PI = 6.283185307179586;

  logic clk   = 1'b0;
  logic rst_n = 1'b0;
  real  vin   = 0.0;
  real  slope = 0.0;                         // V/ns

  wire        dhi, dlo;
  wire [11:0] out;
  real        sample;

  wire       last  = out[2];
  wire       valid = out[3];
  wire [7:0] code  = out[11:4];

  adc8_logic logic_under_test (
    .in  ({dlo, dhi, rst_n, clk}),
    .out (out)
  );

  adc8_model analog (
    .clk    (clk),
    .vin    (vin),
    .slope  (slope),
    .pass1  (out[0]),
    .parity (out[1]),
    .last   (last),
    .dhi    (dhi),
    .dlo    (dlo),
    .sample (sample)
  );

  always #(PERIOD / 2.0) clk = !clk;

  // SETTINGS
  string   mode;
  integer  conversions = 0;
  longint  input_bin   = 0;
  real     amplitude   = 0.5 * 0.998;        // V
  real     phase       = 0.0;                // rad
  real     levels [$];
  integer  codes_file;
  logic    released    = 1'b0;
  realtime first_edge  = 0.0;                // sampling edge of conversion 0
  integer  applied     = 0;
  integer  written     = 0;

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

  function automatic real real_plusarg(input string name, input real fallback);
    string text;
    real   value;
    if (!$value$plusargs({name, "=%s"}, text))
      return fallback;
    if (!is_number(text, 1'b0) || $sscanf(text, "%f", value) != 1)
      $fatal(1, "+%s=%s is not a number", name, text);
    return value;
  endfunction

  function automatic integer integer_plusarg(input string name);
    string  text;
    integer value;
    if (!$value$plusargs({name, "=%s"}, text))
      $fatal(1, "+%s=N is required in mode %s", name, mode);
    if (!is_number(text, 1'b1) || $sscanf(text, "%d", value) != 1)
      $fatal(1, "+%s=%s is not an integer", name, text);
    return value;
  endfunction

  task automatic read_levels(input string path);
    integer fd, line_number;
    string  line, token, rest;
    real    value;
    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "cannot open level file %s", path);
    line_number = 0;
    while ($fgets(line, fd) > 0) begin
      line_number++;
      if ($sscanf(line, "%s", token) != 1 || token[0] == "#")
        continue;
      if ($sscanf({line, " ;"}, "%s%s", token, rest) != 2 || rest != ";" || !is_number(token, 1'b0)
          || $sscanf(token, "%f", value) != 1)
        $fatal(1, "%s line %0d: not a level: %s", path, line_number, line);
      levels.push_back(value);
    end
    $fclose(fd);
    if (levels.size() == 0)
      $fatal(1, "%s holds no levels", path);
  endtask

  // INPUT
  // The phase is reduced in integers first, so that it keeps its precision
  // over long records.
  task automatic apply(input integer k);
    real angle;
    if (mode == "sine") begin
      angle = TWO_PI * ((input_bin * k) % conversions) / conversions + phase;
      vin   = amplitude * $sin(angle);
      slope = amplitude * TWO_PI * input_bin / conversions * RATE * 1.0e-9 * $cos(angle);
    end else begin
      vin   = levels[k < conversions ? k : conversions - 1];
      slope = 0.0;
    end
  endtask

  initial begin
    string path;

    if (!$value$plusargs("mode=%s", mode))
      $fatal(1, "+mode=sine or +mode=steps is required");
    if (mode == "sine") begin
      conversions = integer_plusarg("samples");
      input_bin   = longint'(integer_plusarg("bin"));
      amplitude   = real_plusarg("amp", amplitude);
      phase       = real_plusarg("phase", phase);
      if (conversions <= 0 || input_bin <= 0)
        $fatal(1, "+samples and +bin must be positive");
    end else if (mode == "steps") begin
      if (!$value$plusargs("levels=%s", path))
        $fatal(1, "+levels=FILE is required in mode steps");
      read_levels(path);
      conversions = levels.size();
    end else
      $fatal(1, "unknown mode %s, expected sine or steps", mode);

    if (!$value$plusargs("codes=%s", path))
      $fatal(1, "+codes=FILE is required");
    codes_file = $fopen(path, "w");
    if (codes_file == 0)
      $fatal(1, "cannot write code file %s", path);

    // Reset is released 18.75 ns after an edge, clear of the 15 ns window,
    // once the model has registered last from the reset state.
    apply(0);
    repeat (3) @(posedge clk);
    #(0.3 * PERIOD);
    rst_n    = 1'b1;
    released = 1'b1;
    @(posedge clk);
    first_edge = $realtime;

    repeat ((conversions + 4) * 8) @(posedge clk);
    $fatal(1, "timed out with %0d of %0d codes", written, conversions);
  end

  // Last rises at the edge that starts pass 8, one pass ahead of the
  // sampling edge, so the next input is applied there.
  always @(posedge last)
    if (released) begin
      applied = applied + 1;
      apply(applied);
    end

  // CODES
  // Conversion k is sampled at edge 8k + 1 after release and its code is
  // registered with valid at edge 8k + 10.
  always @(posedge valid)
    if (released) begin
      if ($realtime - (first_edge + (8 * written + 9) * PERIOD) > 0.001
          || $realtime - (first_edge + (8 * written + 9) * PERIOD) < -0.001)
        $fatal(1, "code %0d came at %0.3f ns, out of step with the sampling edges", written, $realtime);
      #(PERIOD / 4.0);
      if ($isunknown(code))
        $fatal(1, "code %0d is unknown", written);
      $fdisplay(codes_file, "%0d", code);
      written = written + 1;
      if (written == conversions) begin
        $fclose(codes_file);
        $display("conversions = %0d", written);
        $finish;
      end
    end

endmodule
