// Real-number model of the analog side of the converter: track-and-hold, residue stage and comparators.
`timescale 1ns/1ps

module adc8_model #(
  parameter real VREF           = 0.5,    // V
  parameter real HOLD_GAIN      = 0.997,
  parameter real HOLD_OFFSET    = 0.0,    // V
  parameter real STAGE_GAIN     = 1.0,
  parameter real STAGE_OFFSET   = 0.0,    // V, at the residue
  parameter real SETTLE_TAU     = 4.0,    // ns
  parameter real HIGH_OFFSET    = 0.03,   // V, comparator at +VREF/4
  parameter real LOW_OFFSET     = -0.03,  // V, comparator at -VREF/4
  parameter real STROBE_DELAY   = 1.0,    // ns after the clock edge
  parameter real REGISTER_DELAY = 5.5     // ns after the clock edge
) (
  input  wire  clk,
  input  real  vin,      // differential input
  input  wire  pass1,
  input  wire  parity,
  input  wire  last,
  output logic dhi,
  output logic dlo,
  output real  sample    // held input of the conversion in flight
);

  // STATE
  logic    pass1_held  = 1'b0;  // sequencer state as registered by phases
  logic    parity_held = 1'b0;
  logic    last_held   = 1'b0;
  logic    high_out    = 1'b0;
  logic    low_out     = 1'b0;
  real     pair_a      = 0.0;
  real     pair_b      = 0.0;
  real     ota_start   = 0.0;
  real     ota_target  = 0.0;
  realtime configured  = 0.0;
  integer  decision;

  initial begin
    dhi    = 1'b0;
    dlo    = 1'b0;
    sample = 0.0;
  end

  // OTA output, settling exponentially from the value it had when the
  // present configuration closed
  function automatic real ota_now();
    return ota_target + (ota_start - ota_target) * $exp(-($realtime - configured) / SETTLE_TAU);
  endfunction

  function automatic real bus_now();
    return pass1_held ? sample : ota_now();
  endfunction

  // PASS
  // The pair that sampled during the pass opens at the edge, and the hold
  // switch opens at the edge after pass 8. The old configuration keeps the
  // bus driven until phases closes the new one.
  always @(posedge clk) begin
    if (parity_held)
      pair_a = bus_now();
    else
      pair_b = bus_now();
    if (last_held)
      sample = HOLD_GAIN * vin + HOLD_OFFSET;

    #(STROBE_DELAY);
    high_out = bus_now() > VREF / 4.0 + HIGH_OFFSET;
    low_out  = bus_now() < -VREF / 4.0 + LOW_OFFSET;
    decision = (high_out && !low_out) ? 1 : (low_out && !high_out) ? -1 : 0;

    #(REGISTER_DELAY - STROBE_DELAY);
    dhi         = high_out;
    dlo         = low_out;
    pass1_held  = pass1;
    parity_held = parity;
    last_held   = last;

    ota_start  = ota_now();
    configured = $realtime;
    if (pass1_held)
      ota_target = 0.0;
    else
      ota_target = STAGE_GAIN * (2.0 * (parity_held ? pair_b : pair_a) - decision * VREF) + STAGE_OFFSET;
  end

endmodule
