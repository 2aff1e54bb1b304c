// Pass counter of the cyclic converter, with the state that the phases block registers.
`timescale 1ns/1ps

module adc8_sequencer (
  input  wire        clk,
  input  wire        rst_n,
  output logic [2:0] pass_index,  // pass number minus one
  output logic       pass1,
  output logic       parity,      // pair A samples, pair B amplifies
  output logic       last
);

  logic [2:0] next_index;

  assign next_index = pass_index + 3'd1;

  // Reset parks the counter in pass 8 so that the first edge starts pass 1.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pass_index <= 3'd7;
      pass1      <= 1'b0;
      parity     <= 1'b0;
      last       <= 1'b1;
    end else begin
      pass_index <= next_index;
      pass1      <= next_index == 3'd0;
      parity     <= !next_index[0];
      last       <= next_index == 3'd7;
    end
  end

endmodule
