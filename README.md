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

## Results

Every figure in the column "extracted" comes from one run of `.ci/run` on a clean clone of commit fce6b06 (`signoff run` on signoff/residue.toml and signoff/adc8.toml, 1514 s of wall time on 8 cores, 157.0 minutes of tool CPU time; both SIGNOFF PASS). In that run the ota and the mdac are simulated from their extracted layout (capacitance only) and every other cell from its schematic, with junction areas and estimated wire loads. The value given is the worst over the corners tt, ss_hot, ss_cold and ff_cold, or over the fixed mismatch samples where the row has samples. The column "schematic" comes from `signoff sim --schematic` runs of the same circuits at ss_hot, ss_cold and ff_cold only (the model at ff_cold, the converter at ss_cold, the converter's run on commit bab0fc2, whose circuits are those of fce6b06), and gives the worst of the corners run.

| row | limit | extracted | where | schematic | from |
|---|---|---|---|---|---|
| convert_typical: code error, stepped input, 15 levels at code centres | ≤ 1 LSB | 0 LSB | tt | | transistors and logic |
| convert: the same at every corner | ≤ 1 LSB | 0 LSB | every corner | 0 LSB (ss_cold) | transistors and logic |
| power: supply and both reference pins | ≤ 4 mW | 1.074 mW | tt | 0.774 mW (ss_cold) | transistors |
| offset_trimmed: code from 27 °C and 1.8 V | ±0.5 LSB | −0.157 to +0.285 LSB | tt, 20 samples | | transistors and logic |
| offset_untrimmed (stretch): 3σ about the mean | ±6 LSB | −4.60 to +4.51 LSB | tt, 20 samples | | transistors and logic |
| noise: from .noise and sampling kT/C, an estimate | ≤ 0.3 LSB rms | 0.123 LSB rms | ff_cold | 0.119 LSB rms (ff_cold) | transistors |
| noise_stretch | ≤ 0.2 LSB rms | 0.123 LSB rms | ff_cold | 0.119 LSB rms | transistors |
| settle: full-scale residue to 0.25 LSB | ≤ 40 ns | 29.8 ns | ss_cold | 25.7 ns (ss_hot) | transistors |
| ota_pm_dm: over amplify A, amplify B, pass-1 reset | ≥ 60° | 72.3° | ff_cold | 75.3° (ff_cold) | transistors |
| ota_pm_cm: the same loads | ≥ 60° | 81.4° | ff_cold | 89.5° (ff_cold) | transistors |
| bias_startup: after a 10 µs supply ramp | ≤ 10 µs | 0 µs | every corner | | transistors |
| sndr: near-Nyquist sine, 4096 coherent samples, worse mismatch sign | ≥ 45 dB | 49.00 dB | ff_cold | 49.01 dB (ff_cold) | model, from block runs at the corner |
| sndr_stretch | ≥ 47 dB | 49.00 dB | ff_cold | 49.01 dB | model |
| dnl: code density, 620000 samples, worse mismatch sign | ≤ 0.8 LSB | 0.134 LSB | tt | 0.120 LSB (ff_cold) | model |
| model_agreement: model against transistors, stepped input | ≤ 1 LSB | 0 LSB | every corner | 0 LSB (ss_cold) | model and transistors |
| logic_bench: failed checks | 0 | 0 | | | RTL and model in Icarus |
| logic_reset: unknown outputs | 0 | 0 | | | RTL in Icarus |
| logic_route: violations after routing | 0 | 0 | | | stock OpenROAD flow |
| logic_setup / logic_hold: slow and fast, 5% derate | ≥ 0 ns | 2.727 / 0.182 ns | | | stock OpenROAD flow |

The model also prints SFDR, ENOB and end-point INL from the same records, for each sign of the capacitor mismatch: at tt 70.7 and 69.8 dB, 7.89 and 7.90 bits, 0.102 and 0.122 LSB. It applies the kit's 3σ mismatch of Cs/Cf to the pairs in both directions and the rows judge the worse (Real-number model document).

The residue stage's own configuration (signoff/residue.toml, kind analog) passes with SIGNOFF PASS in the same run at its five corners, tt, ss_hot, ss_hot_lowrc (ss, 1.71 V, 100 °C, low resistance and capacitance), ff_cold and ff_hot_highrc (ff, 1.71 V, 100 °C, high resistance and capacitance): DRC clean in Magic and KLayout, LVS matched by netgen, ota 14436 µm² and mdac 13280 µm².

| row | limit | extracted | where |
|---|---|---|---|
| settle | ≤ 40 ns | 28.9 ns | ff_hot_highrc |
| ota_pm_dm | ≥ 60° | 70.2° | ss_hot_lowrc |
| ota_pm_cm | ≥ 60° | 81.4° | ff_cold |
| ota_tail_headroom: each corner at 0 °C and 100 °C | ≥ 50 mV | 97.9 mV | ss_hot_lowrc at 0 °C |
| ota_gm1_spread: the same | ≤ 10% | 6.95% | ff_cold at 100 °C |

Rows of the project's own configuration, from the design review (extracted, the same run):

| row | limit | result | where |
|---|---|---|---|
| pair_ratio: each pair's Cs/Cf from 1.000, pair A in passes 2 and 4, pair B in passes 3 and 5 | ≤ 0.1% | 0.073% | ss_hot |
| threshold_code: code of a conversion held at a comparator's trip point | ≤ 1 LSB | 1 LSB | tt |
| threshold_distance: held input from the trip point | ≤ 0.2 mV | 0.047 mV | tt |
| static_error: continuous error of each level | ≤ 1 LSB | 0.457 LSB | ss_cold |
| offset_trimmed_corners: trimmed at 27 °C and 1.8 V, judged at the corner | ±0.5 LSB | −0.090 to +0.157 LSB | 2 samples at each of ss_hot, ss_cold, ff_cold |
| comparator_offset_hi / _lo: 3σ about the mean | ±30 mV | −19.7 to +17.7 / −22.2 to +21.0 mV | tt, 20 samples |
| trim_loop_pm: trim reference loop | ≥ 60° | 69.3° | ff_cold |
| startup_fast_ramp / startup_brownout | ≤ 10 µs | 1.13 / 0.85 µs | ss_cold / ss_hot |
| ota_lockup_recovery: outputs released from vdd in the pass-1 reset | ≤ 1 µs | 0.40 µs | ss_hot |
| track_after_bus | ≥ 0.2 ns | 0.96 ns | ff_cold |
| first_hold_skew | ≤ 0.05 ns | 0.00013 ns | ss_cold |
| cmfb_after_configuration | ≥ 0.2 ns | 0.266 ns | ss_cold |
| vref_on_chip: vrefp − vrefn at the end of each pass | ≥ 0.4995 V | 0.49967 V | ff_cold |
| trim_drift_cold / trim_drift_hot | ±5% | +0.94% / −3.91% | ff_cold / ss_hot |

Planted faults, each a patch that the run applies to a copy: halved Miller capacitors of the ota (caught by ota_pm_dm, 46.9° at ff_cold), the ota's lock-up followers left out (ota_lockup_recovery, 1000 µs at every corner), a Cf unit of pair B wired as Cs in the mdac's schematic and layout (dnl, 2.80 to 2.91 LSB at every corner), a decision latched one pass late in the logic (logic_bench), and, in the residue configuration, a Cs unit of pair A wired into pair B in the layout alone (lvs). Every one was caught.

signoff/pending is empty: every row of both configurations is met and nothing of the specification is left unbuilt. Two of the model's own tests stand as listed misses (strict expected failures, tests/test_model.py): the ideal quantizer's codes sit a quarter LSB away from the converter's mapping, and an upper comparator offset of +100 mV moves some codes by 1 LSB.

### CPU time

The same run printed 157.0 minutes of tool CPU time. A clean-clone run of eb7b02f on the same machine with nothing else running printed 150.2 minutes and 1538 s, so the sign-off costs about as much as before, not a third less. The time that the cuts saved (settle, convert, trim, threshold, the lock-up fault and the model records) went to what the sign-off now holds that it did not: the residue stage at five corners with its loop and headroom benches, the model's second mismatch sign and its longer residue run. The table gives each bench's share, as the summed wall time of its runs in each CI run. Every run is one ngspice or Python process on one thread and the machine had no more runs than cores, so these sums stand for CPU time; they add up to within 1% of the printed totals, which also count the build and the tests.

| bench | runs | eb7b02f | fce6b06 |
|---|---|---|---|
| convert (4 corners, with the model's block runs) | 4 | 47.1 min | 53.9 min |
| trim (20 samples at tt, 2 at each other corner) | 26 | 31.0 min | 36.3 min |
| planted faults | 4 | 20.1 min | 10.4 min |
| startup | 4 | 8.9 min | 12.9 min |
| model | 4 | 8.5 min | 9.4 min |
| settle, both configurations | 8 / 9 | 15.5 min | 8.8 min |
| threshold | 1 | 6.4 min | 6.0 min |
| phases_tb | 4 | 4.1 min | 5.0 min |
| comparator_offset | 20 | 3.7 min | 3.7 min |
| loop, both configurations | 4 / 9 | 1.4 min | 4.2 min |
| logic flow | 1 | 1.4 min | 2.0 min |
| ota_open, lockup, noise, trim_loop | | 1.1 min | 3.2 min |

The lock-up fault's own bench is the largest cut (9.1 to 1.2 minutes), then settle's step cap. Benches whose circuits and settings did not change (logic flow, phases_tb) read 20 to 40% more in the second run, so the two runs differ by about that much on this machine, and the convert, trim and startup rows are no finer than that. The measures taken and the equivalence of their figures are in the failure notes "The converter's time step" and "OTA output lockup".

## Set-up and use

The project needs the sky130A PDK under $PDK_ROOT, ngspice with d_cosim and Icarus Verilog (ivlng), xschem, Icarus Verilog, Magic, Netgen, KLayout, the OpenROAD flow scripts under $FLOW_HOME, Verilator (the model bench runs its long records in it), Python 3 with pip (numpy, scipy, pytest and, for the plots, matplotlib), and `signoff`, the sign-off command of this workplace, which the project needs for its sign-off. Only SIGNOFF PASS, the last line of `signoff run`, is signed off; SIGNOFF OPEN means that every failing item is listed in signoff/pending.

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
