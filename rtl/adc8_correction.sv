// Redundant decision accumulator that turns eight three-level decisions into the code.
`timescale 1ns/1ps

module adc8_correction (
  input  wire        clk,
  input  wire        rst_n,
  input  wire  [2:0] pass_index,  // pass that ends at this edge, minus one
  input  wire        dhi,
  input  wire        dlo,
  output logic [7:0] code,
  output logic       valid
);

  logic signed [1:0] decision;
  logic signed [9:0] sum;
  logic signed [9:0] total;
  logic        [9:0] shifted;
  logic              primed;      // sum holds d1 of the conversion in flight

  // DECISION
  // Both comparators active is not a legal decision and is read as zero.
  always_comb begin
    case ({dhi, dlo})
      2'b10:   decision = 2'sd1;
      2'b01:   decision = -2'sd1;
      default: decision = 2'sd0;
    endcase
  end

  // ACCUMULATE
  // D lies within -255..255, so (D + 256) / 2 always fits in eight bits and
  // the clamp of the code mapping never acts.
  assign total   = sum + sum + decision;
  assign shifted = total + 10'sd256;

  // The decision seen at an edge was strobed one pass earlier, so d1 arrives
  // at the edge that ends pass 2 and d8 at the edge that ends pass 1 of the
  // next conversion.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sum    <= '0;
      primed <= 1'b0;
      code   <= '0;
      valid  <= 1'b0;
    end else begin
      valid <= 1'b0;
      case (pass_index)
        3'd1: begin
          sum    <= 10'(decision);
          primed <= 1'b1;
        end
        3'd0: begin
          if (primed) begin
            code  <= shifted[8:1];
            valid <= 1'b1;
          end
        end
        default: sum <= total;
      endcase
    end
  end

endmodule
