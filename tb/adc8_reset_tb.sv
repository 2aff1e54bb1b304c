// Reset test of the logic from an unknown start of every register.
`timescale 1ns/1ps

module adc8_reset_tb;

  localparam real PERIOD = 62.5;

  logic       clk      = 1'bx;
  logic       clock_on = 1'b0;
  logic       rst_n    = 1'bx;
  logic       dhi      = 1'bx;
  logic       dlo      = 1'bx;
  wire [11:0] out;
  integer     unknown  = 0;
  integer     checks   = 0;
  integer     seed     = 7;
  logic       done     = 1'b0;

  adc8_logic logic_under_test (
    .in  ({dlo, dhi, rst_n, clk}),
    .out (out)
  );

  task automatic check(input string when);
    integer bad;
    bad = 0;
    for (int i = 0; i < 12; i++)
      if ($isunknown(out[i]))
        bad = bad + 1;
    if (bad > 0 && unknown < 40)
      $display("t = %0.3f ns, %s: out = %b", $realtime, when, out);
    unknown = unknown + bad;
    checks  = checks + 1;
  endtask

  // CLOCK
  always begin
    wait (clock_on);
    #(PERIOD / 2.0) clk = 1'b1;
    #(PERIOD / 2.0) clk = 1'b0;
  end

  // Outputs are read 1 ns after every clock edge, once reset has been asserted.
  always @(posedge clk) begin
    #1 check(rst_n ? "rising edge after release" : "rising edge in reset");
  end

  always @(negedge clk) begin
    #1 check(rst_n ? "falling edge after release" : "falling edge in reset");
  end

  // Decisions change where the phases block registers them.
  always @(posedge clk) begin
    #5.5;
    if (rst_n === 1'b1)
      case ({$random(seed)} % 3)
        0:       {dhi, dlo} = 2'b10;
        1:       {dhi, dlo} = 2'b01;
        default: {dhi, dlo} = 2'b00;
      endcase
  end

  // SEQUENCE
  // Clock and decisions are unknown until reset is asserted, and the
  // decisions stay unknown until it is released.
  initial begin
    #20 rst_n = 1'b0;
    #1 check("reset asserted before any clock");

    clk      = 1'b0;
    clock_on = 1'b1;
    repeat (6) @(negedge clk);

    #(PERIOD / 4.0) rst_n = 1'b1;
    #1 check("reset released");

    repeat (48) @(negedge clk);
    #2;
    done = 1'b1;
    $finish;
  end

  final begin
    $display("%0d checks of 12 outputs", checks);
    if (!done || checks < 100)
      unknown = unknown + 1;
    $display("unknown_outputs = %0d", unknown);
  end

endmodule
