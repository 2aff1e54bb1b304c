# adc8

adc8 is an 8-bit, 2 MS/s redundant cyclic ADC hard macro on SKY130 for supply-droop and rail telemetry on a processor die. One flip-around residue stage is reused on eight passes of a 16 MHz clock. On each pass two StrongARM comparators at ±Vref/4 take a decision d of −1, 0 or +1, and the stage writes 2·v − d·Vref onto the other of two ping-pong capacitor pairs. The overlap of the decisions lets the correction logic absorb comparator offsets up to ±Vref/4. A 5-bit current-injection trim on the OTA input pair cancels the converter offset, and the tester sets it once at 27 °C and 1.8 V.

```
 inp,inn ──► track_hold ──► sample bus ◄── s_ota ── ota ◄───────┐
            (TG, 0.5 pF,        │  │                ▲           │
             lvt followers)     │  └─► comparator ×2 ──► phases ─┤ switch controls
                                ▼          ▲                ▲    │
                          mdac: pairs A and B ───► sum nodes ┘    │
                          (flip-around, cap_mim_m3_1)             │
 vrefp,vrefn ──► ladder (taps 3/8, 1/2, 5/8) ──► comparators, vocm, vcmi
 clk ──► phases (kit cells) ◄──► logic (sequencer, correction) ──► code[7:0], valid
 trim[4:0] ──► ota (current injection on the first stage)
 bias (constant-gm on res_high_po, start-up) ──► ota, track_hold
```

## Pins

| pin | direction | level | function |
|---|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V | one supply for analog and logic |
| inp, inn | analog in | 1.0 V common mode, ±0.25 V each | 1.0 Vpp differential input |
| vrefp, vrefn | analog in | 0.75 V and 0.25 V | bench reference, Vref = 0.5 V |
| clk | in | 16 MHz, 50% duty | one pass per period |
| rst_n | in | | asynchronous reset, active low, changed at least 15 ns from a rising clk edge |
| trim[4:0] | in | | trim4 polarity, trim3..0 magnitude, 00000 no injection |
| code[7:0] | out | | offset binary, 128 at zero input, 9 clock periods after the sampling edge |
| valid | out | | high for one clock period with each new code |

## Results

Every figure below comes from one run of `.ci/run` on a clean clone of commit 075b405 (`signoff run signoff/adc8.toml`, 596 s of wall time on 8 cores). Transistor figures are from the schematic netlists with junction areas and estimated wire loads; nothing is drawn or extracted yet. The worst value over the corners tt, ss_hot, ss_cold and ff_cold is given, or over 20 fixed mismatch seeds at tt where the row has samples.

| row | limit | result | where | from |
|---|---|---|---|---|
| convert_typical: code error, stepped input, 15 levels | ≤ 1 LSB | 0 LSB | tt | transistors and logic |
| convert: the same at every corner | ≤ 1 LSB | 1 LSB | ss_cold | transistors and logic |
| power: supply and both reference pins | ≤ 4 mW | 1.035 mW | tt | transistors |
| offset_trimmed: code from 27 °C and 1.8 V | ±0.5 LSB | −0.166 to +0.250 LSB | tt, 20 seeds | transistors |
| offset_untrimmed (stretch): 3σ about the mean | ±6 LSB | −6.75 to +5.24 LSB | tt, 20 seeds | transistors |
| noise: from .noise and sampling kT/C (an estimate) | ≤ 0.3 LSB rms | 0.157 LSB rms | ss_hot | schematic |
| noise_stretch | ≤ 0.2 LSB rms | 0.157 LSB rms | ss_hot | schematic |
| settle: full-scale residue to 0.25 LSB | ≤ 40 ns | 25.5 ns | ff_cold | schematic (extracted layout not yet) |
| ota_pm_dm: over amplify A, amplify B, pass-1 reset | ≥ 60° | 63.5° | ff_cold | transistors |
| ota_pm_cm: the same loads | ≥ 60° | 71.2° | ff_cold | transistors |
| bias_startup: after a 10 µs supply ramp | ≤ 10 µs | 0 µs | every corner | transistors |
| sndr, dnl, model_agreement | | not measured | | the model is not parameterized yet |
| logic_bench: failed checks | 0 | 0 | | RTL in Icarus |
| logic_reset: unknown outputs | 0 | 0 | | RTL in Icarus |
| logic_route: violations after routing | 0 | 0 | | stock OpenROAD flow |
| logic_setup / logic_hold: slow and fast, 5% derate | ≥ 0 ns | 2.727 / 0.182 ns | | stock OpenROAD flow |

Rows of the project's own configuration, from the design review:

| row | limit | result | where |
|---|---|---|---|
| track_after_bus: tracking resumes after the pass-2 bus switch opens | ≥ 0.2 ns | 0.96 ns | ff_cold |
| vref_on_chip: vrefp − vrefn at the end of each pass | ≥ 0.4995 V | 0.49967 V | ff_cold |
| ota_tail_headroom: input common mode 0.35 to 0.65 V | ≥ 50 mV | 70.1 mV | ss_cold |
| ota_gm1_spread: the same sweep | ≤ 10% | 1.19% | ss_cold |
| trim_drift_cold / trim_drift_hot: step from 27 °C to 0 °C and 100 °C | ±5% | 0.73% / −2.32% | ff_cold |

The converter codes at tt, noise terms and settling times of each corner are in the run's build/signoff/adc8/spec folder. signoff/pending lists what is still open.

## Set-up and use

The project needs the sky130A PDK under $PDK_ROOT, ngspice with d_cosim and Icarus Verilog (ivlng), xschem, Icarus Verilog, the OpenROAD flow scripts under $FLOW_HOME, Python 3 with pip, and `signoff`, the sign-off command of this workplace. Only SIGNOFF PASS, the last line of `signoff run`, is signed off; SIGNOFF OPEN means that every failing item is listed in signoff/pending.

On a fresh machine these two commands do all of the set-up:

```
make convert    # netlists, logic, Python packages, then the whole converter at tt; prints its codes
make test       # the same build, then the Python tests
```

`make signoff` runs `signoff run signoff/adc8.toml` over every corner, and `.ci/run` is what CI runs on a clean clone.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf cells: bias, track_hold, ladder, comparator, ota, mdac, phases |
| spice/ | hand-written levels above them: residue stage, core and the adc8 top |
| rtl/ | sequencer and correction logic, and the d_cosim wrapper |
| model/ | real-number model of the analog side, used by the logic bench |
| tb/ | SystemVerilog benches of the logic |
| benches/ | ngspice decks and bench scripts that signoff runs |
| adc8/ | measurement, trim search and bench post-processing in Python |
| flow/ | the stock OpenROAD flow on the logic |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, planted faults (tests/faults) and test inputs |
| doc/ | design notes, the design review and notes on each design failure |

## Documents

- doc/design_review.rst: the findings of the design review and the test or run that covers each.
- doc/logic.md: the sequencer, correction, d_cosim mapping and flow.
- doc/failures/: one note for each design failure met, with its cause and fix.
