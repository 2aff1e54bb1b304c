// One converter lane for the logic bench: logic, model and the checker of both.
`timescale 1ns/1ps

module adc8_lane #(
  parameter string NAME          = "lane",
  parameter real   TH_GAIN       = 0.997,
  parameter real   CMP_HI_OFFSET = 0.03,
  parameter real   CMP_LO_OFFSET = -0.03
) (
  input  wire    clk,
  input  wire    rst_n,
  input  real    vin,
  output integer failures,
  output integer checked,
  output integer worst_error
);

  localparam real VREF = 0.5;
  localparam real LSB  = 2.0 * VREF / 256.0;

  wire        dhi, dlo;
  wire [11:0] out;
  real        sample;

  wire       pass1  = out[0];
  wire       parity = out[1];
  wire       last   = out[2];
  wire       valid  = out[3];
  wire [7:0] code   = out[11:4];

  adc8_logic logic_under_test (
    .in  ({dlo, dhi, rst_n, clk}),
    .out (out)
  );

  adc8_model #(
    .VREF          (VREF),
    .TH_GAIN       (TH_GAIN),
    .CMP_HI_OFFSET (CMP_HI_OFFSET),
    .CMP_LO_OFFSET (CMP_LO_OFFSET)
  ) analog (
    .clk    (clk),
    .vin    (vin),
    .slope  (0.0),
    .pass1  (pass1),
    .parity (parity),
    .last   (last),
    .dhi    (dhi),
    .dlo    (dlo),
    .sample (sample)
  );

  // EDGE COUNT AND DECISIONS
  // Edge n after release starts pass (n - 1) % 8 + 1. Conversion k is sampled
  // at edge 8k - 7, its decision d_j is seen at edge 8k - 6 + j and its code
  // is due at edge 8k + 2.
  integer edges = 0;
  integer decisions [0:15];
  real    samples [0:1];

  initial begin
    failures    = 0;
    checked     = 0;
    worst_error = 0;
  end

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      edges <= 0;
    else begin
      edges <= edges + 1;
      decisions[(edges + 1) % 16] <= (dhi && !dlo) ? 1 : (dlo && !dhi) ? -1 : 0;
    end
  end

  always @(posedge clk) begin
    #0.5;
    if (rst_n && edges % 8 == 1)
      samples[(edges / 8) % 2] = sample;
  end

  // CHECKS
  task automatic fail(input string what);
    failures = failures + 1;
    if (failures <= 10)
      $display("%s: t = %0.3f ns, edge %0d: %s (out = %b)", NAME, $realtime, edges, what, out);
  endtask

  function automatic integer expected_code(input integer due);
    integer sum;
    sum = 0;
    for (int j = 1; j <= 8; j++)
      sum = sum + decisions[(due - 10 + j + 2) % 16] * (1 << (8 - j));
    return (sum + 256) / 2;
  endfunction

  function automatic integer ideal_code(input real level);
    integer value;
    value = $floor(level / LSB + 128.0);
    return value < 0 ? 0 : value > 255 ? 255 : value;
  endfunction

  task automatic check_outputs;
    integer pass, error;
    logic   due;
    if ($isunknown(out)) begin
      fail("unknown output");
      return;
    end
    pass = edges == 0 ? 8 : (edges - 1) % 8 + 1;
    due  = edges >= 10 && edges % 8 == 2;
    if (pass1 !== (pass == 1) || parity !== (pass % 2 == 1) || last !== (pass == 8))
      fail($sformatf("pass %0d state pass1 %b parity %b last %b", pass, pass1, parity, last));
    if (valid !== due)
      fail($sformatf("valid %b where %b was due", valid, due));
    if (!rst_n && code !== 8'd0)
      fail("code not cleared by reset");
    if (valid && due) begin
      checked = checked + 1;
      if (code != expected_code(edges))
        fail($sformatf("code %0d, decisions give %0d", code, expected_code(edges)));
      error = code - ideal_code(samples[(edges / 8 - 1) % 2]);
      error = error < 0 ? -error : error;
      if (error > worst_error)
        worst_error = error;
      if (error > 1)
        fail($sformatf("code %0d, ideal %0d for %0.6f V", code, ideal_code(samples[(edges / 8 - 1) % 2]), samples[(edges / 8 - 1) % 2]));
    end
  endtask

  // Outputs are checked in the middle of every clock period and right after
  // reset is asserted, which must act without a clock edge.
  always @(negedge clk)
    check_outputs();

  always @(negedge rst_n) begin
    #0.1;
    check_outputs();
  end

endmodule
