# Logic

The logic of adc8 is a pass sequencer and a correction accumulator in synthesizable SystemVerilog. The sequencer counts the eight passes of a conversion and tells the phases block which configuration to close. The correction adds the three-level decisions of the comparators into the offset-binary code. Both run on the rising edge of clk and share the asynchronous active-low reset rst_n. Every output comes straight from a register.

| file | module | contents |
|---|---|---|
| rtl/adc8_sequencer.sv | adc8_sequencer | pass counter and registered pass state |
| rtl/adc8_correction.sv | adc8_correction | decision accumulator, code and valid |
| rtl/adc8_logic.sv | adc8_core | both blocks with ordinary ports, also the top of the OpenROAD flow |
| rtl/adc8_logic.sv | adc8_logic | adc8_core behind one input and one output vector, for d_cosim |

## Ports

| port | vector bit | direction | function |
|---|---|---|---|
| clk | in[0] | in | 16 MHz, one pass per period |
| rst_n | in[1] | in | asynchronous reset, active low |
| dhi | in[2] | in | comparator at +Vref/4 fired (d = +1) |
| dlo | in[3] | in | comparator at −Vref/4 fired (d = −1) |
| pass1 | out[0] | out | high during pass 1 |
| parity | out[1] | out | high during passes 1, 3, 5 and 7 |
| last | out[2] | out | high during pass 8 |
| valid | out[3] | out | high for the one period after a new code |
| code[7:0] | out[11:4] | out | offset-binary result, 128 at zero input |

## Pass schedule

The edge that ends pass 8 starts pass 1 and is the sampling instant. The phases block registers pass1, parity and last 5.5 ns after each edge, together with the decision that the comparators took 1 ns after the same edge. The logic therefore sees each decision at the edge after the one that strobed it.

| pass | pass1 | parity | last | decision seen at the edge that starts the pass |
|---|---|---|---|---|
| 1 | 1 | 1 | 0 | d7 |
| 2 | 0 | 0 | 0 | d8, code and valid registered |
| 3 | 0 | 1 | 0 | d1 |
| 4 | 0 | 0 | 0 | d2 |
| 5 | 0 | 1 | 0 | d3 |
| 6 | 0 | 0 | 0 | d4 |
| 7 | 0 | 1 | 0 | d5 |
| 8 | 0 | 0 | 1 | d6 |

When parity is high, pair A samples and pair B amplifies. Pass 1 keeps parity high because pair A samples the held input then. Pair B is idle in pass 1 and the OTA is in reset, so the phases block must give pass1 priority over parity.

## Correction

A decision is +1 when only dhi is high, −1 when only dlo is high, and 0 otherwise, so both comparators firing at once reads as 0. The accumulator loads d1 and then doubles and adds each following decision. At the edge that starts pass 2 it adds d8 and forms

D = Σ d_k·2^(8−k), code = (D + 256) / 2 rounded down.

D lies within ±255, so the code always lies within 0 to 255 and the clamp of the mapping never acts. The code of a conversion appears at the edge that starts pass 2 of the next one, 9 clock periods (562.5 ns) after its sampling edge, and holds until the next code.

## Reset

Reset parks the sequencer in pass 8, so the first rising edge after release starts pass 1 and takes the first sample. Reset clears the code to 0 and valid to 0. The first valid code after release is that of the first full conversion, at the tenth rising edge. Valid never flags a partial conversion, including after a reset in the middle of one.

Two conditions apply to the converter around the logic:

- rst_n must change at least 15 ns from a rising clk edge. The flow times recovery and removal against that window.
- The clock should run for at least one edge during reset, so that the phases block registers last = 1 and holds the input at the first edge after release.

## Co-simulation in ngspice

The converter decks run adc8_logic through d_cosim with Icarus (`make rtl` builds build/rtl/adc8_logic.vvp). d_cosim maps the bits of a vector in MSB-first order, so the first node of each port list is the highest bit. The instance therefore lists the nodes from in[3] down to in[0] and from out[11] down to out[0]:

```
alogic [dlo dhi rst_n clk] [c7 c6 c5 c4 c3 c2 c1 c0 valid last parity pass1] logic
.model logic d_cosim simulation="ivlng" delay=100p sim_args=["<absolute path>/build/rtl/adc8_logic.vvp"]
```

The order was checked with a probe module whose outputs copy its inputs, and adc8_logic then read code 183, as expected, from a fixed decision pattern. The RTL has no delays, so an output changes after the clk edge by the d_cosim delay plus the delays of the bridges. With the adc_bridge at 10 ps, the dac_bridge at 10 ps edges and a 50 ps maximum time step, a 100 ps d_cosim delay gave 140 ps from the clk midpoint to the output midpoint, and a 1 ps delay gave 41 ps. The bridges must have equal in_low and in_high (for example 0.9 V), because a level between them reaches Icarus as x.

d_cosim starts every input of the Verilog at 0, so the logic is in reset at time 0 whatever the deck drives, and its outputs show the reset state about 0.1 ns later.

## Model

model/adc8_model.sv is the real-number model of the analog side, described in the document "Real-number model". It follows the sequencer outputs as phases would: it registers them 5.5 ns after each edge, holds the input at the edge after pass 8, strobes the comparators 1 ns after each edge on whatever drives the sample bus, and builds each residue from the pair that sampled in the pass before. A sequencing error in the logic therefore shows up as wrong codes. The logic bench sets only the hold gain and the comparator offsets of each lane, through the module parameters TH_GAIN, CMP_HI_OFFSET and CMP_LO_OFFSET, and leaves the rest ideal.

## Verification

The logic bench (benches/logic_bench.sh) runs seven lanes side by side, each with adc8_logic and its own model. Every lane converts a 1024-step ramp over the full scale and 2048 random inputs from a fixed seed, with a reset in the middle of a conversion between the two. In the middle of every clock period each lane checks pass1, parity, last and valid against an edge count of its own, checks the code against the decisions that the model gave, and checks that the code is within 1 LSB of an ideal 8-bit quantizer of the held sample.

| lane | hold gain | comparator offsets (high, low) |
|---|---|---|
| plan | 0.997 | +30 mV, −30 mV |
| ideal | 1 | 0, 0 |
| both_up | 1 | +100 mV, +100 mV |
| both_down | 1 | −100 mV, −100 mV |
| apart | 1 | +100 mV, −100 mV |
| together | 1 | −100 mV, +100 mV |
| crossed | 1 | −150 mV, +150 mV, so both fire near zero |

The reset test (benches/logic_reset.sh) starts adc8_logic with every register, the clock and the decisions at x. It asserts reset, runs six clock periods in reset with the decisions still at x, releases reset and runs 48 periods with random decisions. It counts the output bits that are x or z, 1 ns after every clock edge and after each reset transition.

The planted fault tests/faults/logic_decision_latency.patch loads d1 one edge late, so d1 drops out of the code, and the logic bench reports 36388 failures with it.

| figure | value |
|---|---|
| logic_bench.failures | 0, with 3072 codes checked in each lane and a worst error of 1 LSB |
| logic_reset.unknown_outputs | 0, over 111 checks of 12 bits |
| logic_flow.route_violations | 0 |
| logic_flow.setup_slack_ns | 2.727 (slow corner, the output budget) |
| logic_flow.hold_slack_ns | 0.182 (fast corner) |

## Flow

flow/run.sh runs the stock OpenROAD flow on adc8_core for sky130hd in build/flow, with Yosys reading the RTL through slang. Timing is repaired and reported at two corners, slow (ss, 100 °C, 1.60 V) and fast (ff, −40 °C, 1.95 V), both outside the supply and temperature range of the macro. The SDC sets a 62.5 ns clock, a 5% early and late derate and these port budgets:

| ports | budget | reason |
|---|---|---|
| dhi, dlo | arrive 5.5 to 7.0 ns after the edge | registered by phases at 5.5 ns |
| rst_n | arrives 15.6 to 46.9 ns after the edge | released away from the rising edge |
| all outputs | settle within 5.0 ns of the edge | registered by phases at 5.5 ns |

The script prints the detailed-route DRC errors plus the antenna nets as route_violations, and the worst setup and hold slack over both corners from the finish metrics. The design synthesizes to 96 cells (24 flip-flops, 1105 µm²) and the flow takes about 70 s on 4 cores. The output budget sets the setup slack, and every path between registers has more than 55 ns of slack.
