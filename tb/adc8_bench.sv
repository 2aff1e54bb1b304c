// Self-checking bench of the sequencer and correction around the real-number model.
`timescale 1ns/1ps

module adc8_bench;

  localparam real    PERIOD   = 62.5;
  localparam integer RAMP     = 1024;
  localparam integer RANDOM   = 2048;
  localparam integer LANES    = 7;
  localparam real    TIME_OUT = (RAMP + RANDOM + 20) * 8 * PERIOD;

  logic   clk   = 1'b0;
  logic   rst_n = 1'b0;
  real    vin   = 0.0;
  integer seed  = 20240611;

  integer failures [LANES];
  integer checked [LANES];
  integer worst [LANES];
  integer bench_failures = 0;
  logic   done = 1'b0;

  always #(PERIOD / 2.0) clk = !clk;

  // LANES
  // Comparator offsets of 100 mV of either sign, in both comparators, are
  // inside the +-VREF/4 that the redundancy absorbs. The crossed lane puts
  // the high threshold below the low one, so that both comparators fire
  // near zero and the pair must read as d = 0.
  adc8_lane #(.NAME("plan"))
    plan (clk, rst_n, vin, failures[0], checked[0], worst[0]);
  adc8_lane #(.NAME("ideal"), .TH_GAIN(1.0), .CMP_HI_OFFSET(0.0), .CMP_LO_OFFSET(0.0))
    ideal (clk, rst_n, vin, failures[1], checked[1], worst[1]);
  adc8_lane #(.NAME("both_up"), .TH_GAIN(1.0), .CMP_HI_OFFSET(0.1), .CMP_LO_OFFSET(0.1))
    both_up (clk, rst_n, vin, failures[2], checked[2], worst[2]);
  adc8_lane #(.NAME("both_down"), .TH_GAIN(1.0), .CMP_HI_OFFSET(-0.1), .CMP_LO_OFFSET(-0.1))
    both_down (clk, rst_n, vin, failures[3], checked[3], worst[3]);
  adc8_lane #(.NAME("apart"), .TH_GAIN(1.0), .CMP_HI_OFFSET(0.1), .CMP_LO_OFFSET(-0.1))
    apart (clk, rst_n, vin, failures[4], checked[4], worst[4]);
  adc8_lane #(.NAME("together"), .TH_GAIN(1.0), .CMP_HI_OFFSET(-0.1), .CMP_LO_OFFSET(0.1))
    together (clk, rst_n, vin, failures[5], checked[5], worst[5]);
  adc8_lane #(.NAME("crossed"), .TH_GAIN(1.0), .CMP_HI_OFFSET(-0.15), .CMP_LO_OFFSET(0.15))
    crossed (clk, rst_n, vin, failures[6], checked[6], worst[6]);

  function automatic real uniform();
    return $itor($unsigned($random(seed))) / 4294967296.0;
  endfunction

  // STIMULUS
  // Reset is released and asserted again between clock edges, at odd
  // points in the pass, and the ramp ends on the full-scale input.
  initial begin
    #(3.3 * PERIOD);
    rst_n = 1'b1;

    for (int k = 0; k < RAMP; k++) begin
      vin = -0.5 + 1.0 * k / (RAMP - 1);
      repeat (8) @(negedge clk);
    end

    #(0.3 * PERIOD);
    rst_n = 1'b0;
    #(2.6 * PERIOD);
    rst_n = 1'b1;

    for (int k = 0; k < RANDOM; k++) begin
      vin = uniform() - 0.5;
      repeat (8) @(negedge clk);
    end
    repeat (16) @(negedge clk);

    done = 1'b1;
    $finish;
  end

  initial begin
    #(TIME_OUT);
    $display("bench timed out at %0.1f ns", $realtime);
    bench_failures = bench_failures + 1;
    $finish;
  end

  // SUMMARY
  // Each lane must have checked every conversion but the few that the two
  // resets cut short, or the bench has not run.
  final begin
    integer total;
    total = bench_failures;
    for (int i = 0; i < LANES; i++) begin
      $display("lane %0d: %0d codes checked, worst error %0d LSB, %0d failures", i, checked[i], worst[i], failures[i]);
      total = total + failures[i];
      if (checked[i] < RAMP + RANDOM - 4)
        total = total + 1;
    end
    if (!done)
      total = total + 1;
    $display("failures = %0d", total);
  end

endmodule
