# adc8

adc8 is an 8-bit, 2 MS/s redundant cyclic ADC hard macro on SKY130 for supply-droop and rail telemetry on a processor die. One flip-around residue stage is reused on eight passes of a 16 MHz clock. On each pass two StrongARM comparators at ±Vref/4 take a decision d of −1, 0 or +1, and the stage writes 2·v − d·Vref onto the other of two ping-pong capacitor pairs. The overlap of the decisions lets the correction logic absorb comparator offsets. In the real-number model an offset of the upper comparator from −120 mV to +60 mV changes no code, and one of +100 mV moves some codes by 1 LSB, because the decision of pass 8 has no later pass to correct it. The logic bench holds lanes with offsets of ±100 mV on both comparators within 1 LSB. A 5-bit current-injection trim on the OTA input pair cancels the converter offset, and the tester sets it once at 27 °C and 1.8 V.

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

@@RESULTS@@

## Set-up and use

The project needs the sky130A PDK under $PDK_ROOT, ngspice with d_cosim and Icarus Verilog (ivlng), xschem, Icarus Verilog, Magic, Netgen, KLayout, the OpenROAD flow scripts under $FLOW_HOME, Python 3 with pip (numpy, scipy, pytest and, for the plots, matplotlib), and `signoff`, the sign-off command of this workplace, which the project needs for its sign-off. Only SIGNOFF PASS, the last line of `signoff run`, is signed off; SIGNOFF OPEN means that every failing item is listed in signoff/pending.

On a fresh machine these two commands do all of the set-up:

```
make convert    # netlists, layout, logic, Python packages, then the whole converter and its model at tt
make test       # the same build, then the Python tests
```

`make signoff` runs `signoff run` on signoff/residue.toml and signoff/adc8.toml over every corner, and `.ci/run` is what CI runs on a clean clone. `make untrimmed-spread`, `make trim-corners` and `make crossings` run the longer sweeps whose results are recorded in doc/. `python3 doc/plots.py build/signoff/adc8` draws the datasheet's plots from a sign-off run, and `python3 -m adc8.trim RECORD` chooses the trim code from a tester's record.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf cells: bias, track_hold, ladder, comparator, ota, mdac, phases |
| spice/ | hand-written levels above them: residue stage, core and the adc8 top |
| rtl/ | sequencer and correction logic, and the d_cosim wrapper |
| model/ | real-number model of the analog side, used by the model bench and the logic bench |
| layout/ | Magic scripts of the drawn cells (ota, mdac) and the script that draws their pictures |
| tb/ | SystemVerilog benches of the logic and of the model |
| benches/ | ngspice decks and bench scripts that signoff runs |
| adc8/ | measurement, block runs, the tester trim procedure and bench scripts in Python |
| flow/ | the stock OpenROAD flow on the logic |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, planted faults (tests/faults) and test inputs |
| doc/ | datasheet, design notes, the design review, notes on each design failure, and the plot script |

## Documents

- doc/datasheet.md: the datasheet for an integrator.
- doc/design_review.rst: the findings of the design review and the test or run that covers each.
- doc/model.md: the real-number model, its equations and the block runs that set it.
- doc/trim.md: the offset trim and the tester procedure.
- doc/offset.md, doc/static_error.md and doc/crossings.md: the offset spread, the static error budget and the crossings of the ranges.
- doc/logic.md: the sequencer, correction, d_cosim mapping and flow.
- doc/failures/: one note for each design failure met, with its cause and fix.
