// Sequencer and correction of the converter, with the vector wrapper that ngspice co-simulates.
`timescale 1ns/1ps

module adc8_core (
  input  wire        clk,
  input  wire        rst_n,
  input  wire        dhi,
  input  wire        dlo,
  output wire        pass1,
  output wire        parity,
  output wire        last,
  output wire        valid,
  output wire  [7:0] code
);

  wire [2:0] pass_index;

  adc8_sequencer sequencer (
    .clk        (clk),
    .rst_n      (rst_n),
    .pass_index (pass_index),
    .pass1      (pass1),
    .parity     (parity),
    .last       (last)
  );

  adc8_correction correction (
    .clk        (clk),
    .rst_n      (rst_n),
    .pass_index (pass_index),
    .dhi        (dhi),
    .dlo        (dlo),
    .code       (code),
    .valid      (valid)
  );

endmodule

// d_cosim takes one input and one output vector, because port order is not
// kept by every co-simulation back end.
module adc8_logic (
  input  wire  [3:0] in,
  output wire [11:0] out
);

  adc8_core core (
    .clk    (in[0]),
    .rst_n  (in[1]),
    .dhi    (in[2]),
    .dlo    (in[3]),
    .pass1  (out[0]),
    .parity (out[1]),
    .last   (out[2]),
    .valid  (out[3]),
    .code   (out[11:4])
  );

endmodule
