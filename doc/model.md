# Real-number model

model/adc8_model.sv models the analog side of adc8 in real numbers: the track-and-hold, the ladder with its two comparators, and the residue stage with pairs A and B. It follows the sequencer outputs as the phases block would. It registers pass1, parity and last 5.5 ns after each clock edge (REGISTER_DELAY), holds the input at the edge after pass 8, strobes the comparators 1 ns after each edge (STROBE_DELAY) on whatever drives the sample bus, and forms each residue from the pair that sampled during the pass before. The pass schedule is the one in the Logic document, section Pass schedule.

## Track-and-hold

At the edge after pass 8 the input vin and its slope (dvin/dt in V/ns, a port of the model) give

x = vin − th_tau·slope

held = th_gain·(x + th_a2·x² + th_a3·x³) + th_offset + th_noise·n

where n is a fresh unit Gaussian draw. The held value drives the sample bus during pass 1 and is the model's sample output.

## Ladder and comparators

At each strobe the bus voltage v is compared with the two thresholds:

high = v > ladder_hi + cmp_hi_offset + cmp_noise·n1

low = v < ladder_lo + cmp_lo_offset + cmp_noise·n2

The decision d is +1 when only high is true, −1 when only low is true and 0 otherwise, as the correction reads dhi and dlo. A comparator whose threshold lies more than 10·cmp_noise from the bus takes no draw, because its noise cannot change the decision there (the chance is below 1e-22 a strobe), and a noisy run saves most of its comparator draws.

## Residue stage

In pass 1 the OTA is in reset and its output is 0. In every later pass the pair p that sampled in the pass before (A in passes 2, 4, 6 and 8, B in passes 3, 5 and 7) amplifies the voltage v that it holds, with the decision d strobed at the start of the pass:

target = ((1 + r_p)·v − r_p·d·vref_chip) / (1 + 1/(ota_a0·β_p)) + res_offset + trim_step·trim

s = target − previous

output = target + res_settle_lin·s + res_settle_sq·s·|s| + res_noise·n

Here r_p is res_ratio_a_pass2 for pair A in pass 2, res_ratio_a for pair A in passes 4, 6 and 8 and res_ratio_b for pair B. β_p is res_beta_a or res_beta_b, and previous is the OTA output at the end of the pass before. Pass 2 has a ratio of its own because it is the only pass of pair A that follows the pass-1 reset, and a capacitance in parallel with Cf that the reset empties can make it read differently from the later passes. The output is the value at the end of the pass. The model applies it as soon as the configuration closes, because the bus is read only at the next edge (by the pair that opens there) and at the strobe 1 ns after it, before the configuration changes again.

## Parameters

Every setting below is a module parameter under its name in capitals (TH_GAIN for th_gain) and can be changed at run time from a parameter file under its own name. The defaults are those of an ideal converter with trim 0, so the logic bench needs no file.

| name | unit | meaning | default |
|---|---|---|---|
| th_gain | V/V | track-and-hold gain | 1 |
| th_offset | V | track-and-hold offset | 0 |
| th_a2 | 1/V | second-order term | 0 |
| th_a3 | 1/V² | third-order term | 0 |
| th_tau | ns | tracking time constant at the hold edge | 0 |
| th_noise | V rms | sampling kT/C and follower noise | 0 |
| ladder_hi | V | upper threshold at the bus | +Vref/4 |
| ladder_lo | V | lower threshold at the bus | −Vref/4 |
| cmp_hi_offset | V | offset of the comparator at ladder_hi | 0 |
| cmp_lo_offset | V | offset of the comparator at ladder_lo | 0 |
| cmp_noise | V rms | input noise of each comparator, drawn at every strobe | 0 |
| res_ratio_a_pass2 | V/V | Cs/Cf of pair A in pass 2 | 1 |
| res_ratio_a | V/V | Cs/Cf of pair A in passes 4, 6 and 8 | 1 |
| res_ratio_b | V/V | Cs/Cf of pair B | 1 |
| res_beta_a, res_beta_b | V/V | feedback factor Cf/(Cs + Cf + Cpar) of each pair | 0.5 |
| ota_a0 | V/V | open-loop dc gain of the OTA | 1e9 |
| vref_chip | V | vrefp − vrefn on chip | Vref |
| res_offset | V | offset at the stage output | 0 |
| trim_step | V | stage-output offset per trim code (about 0.4 LSB at the input) | 1.6 mV |
| trim | integer | signed trim code, −15 to +15 | 0 |
| res_settle_lin | V/V | linear settling error left at the end of a pass | 0 |
| res_settle_sq | 1/V | square-law settling error left at the end of a pass | 0 |
| res_noise | V rms | stage-output noise of one pass | 0 |

Vref is the module parameter VREF (0.5 V). SEED (default 1) starts the noise generator, and STROBE_DELAY and REGISTER_DELAY set the timing above. The logic bench sets TH_GAIN, CMP_HI_OFFSET and CMP_LO_OFFSET of each lane.

## Run-time settings

| plusarg | effect |
|---|---|
| +params=FILE | reads lines `name = value` with the names of the parameter table |
| +trim=N | sets the trim code, after the file |
| +seed=N | sets the noise seed, after the file |

Blank lines and lines starting with # are skipped. A number is an optional sign, digits with at most one decimal point and an optional exponent. The model checks that form itself before it scans the value, because Icarus and Verilator scan a malformed number such as 1.0.5 differently, and both then refuse it alike. A missing file, an unknown name, a line without `=`, a value that is not a number, a trim code that is not an integer or lies outside ±15, a negative noise, and a non-positive ota_a0 or feedback factor stop the simulation with $fatal. Noise draws come from $dist_normal with the seed, never from the clock, and a noise setting of zero takes no draw, so a run with every noise at zero is exactly deterministic.

## Testbench

tb/adc8_model_tb.sv runs adc8_logic around the model and writes the code of every conversion, one integer a line, in the order of sampling. `bash benches/model_tb.sh` compiles it in Icarus into build/model (or $SIGNOFF_DIR) and passes its arguments to vvp, and file names are taken from the caller's folder. The testbench prints `conversions = N` at the end, and the script fails without that line.

The model bench compiles the same sources with Verilator (`verilator --binary --timing -j 1`) and runs its long records there, because Verilator runs them about twelve times faster. The two simulators give the same codes from the same settings and seed, noise included, and the tests hold them to it. The logic bench, the tests and the convert bench's short runs stay in Icarus.

| plusarg | mode | meaning | default |
|---|---|---|---|
| +mode=sine or +mode=steps | | input | required |
| +codes=FILE | both | code file | required |
| +samples=N | sine | number of conversions | required |
| +bin=J | sine | input frequency J/N·2 MHz | required |
| +amp=V | sine | amplitude | 0.499 V |
| +phase=RAD | sine | phase at the first sample | 0 |
| +levels=FILE | steps | one differential level a line, each held for one conversion | required |

Reset is released 18.75 ns after a clock edge, and the first rising edge after release (edge 1) samples conversion 0. Conversion k is sampled at edge 8k + 1 and its code comes with valid at edge 8k + 10. In sine mode conversion k samples amp·sin(2π·J·k/N + phase) at t = k/(2 MHz), and the slope port gets the derivative of the sine at that instant. The input of the next conversion is applied at the edge that starts pass 8. A valid that comes out of step with the sampling edges, or an unknown code, stops the run.

## Verification

tests/test_model.py compiles the testbench through the script and runs these checks, all with 4096-sample sines at bin 1499 or a ramp of 16 levels an LSB:

| check | result |
|---|---|
| ideal parameters, sine: code against floor(v/LSB + 128.25) of the held sample | equal for every conversion |
| ideal parameters, sine: code against floor(v/LSB + 128) | about a quarter of the codes 1 high (expected failure) |
| ideal parameters, ramp | DNL 0 on codes 1 to 254 |
| track-and-hold terms, then every parameter at once, against the equations above in Python | equal for every conversion |
| th_offset = 4 LSB | every unclipped code 4 higher |
| cmp_hi_offset = −120 mV, −100 mV, +60 mV | no code changes |
| cmp_hi_offset = +100 mV | codes up to 1 LSB low (expected failure) |
| res_ratio_b = 1.1, ramp | DNL from −1 (missing codes) to +1 LSB |
| res_ratio_a_pass2 = 1.03, then res_ratio_a = 1.03 | each equal to the equations with that ratio on its own passes, and not to the other |
| res_offset = 4 mV, and trim −5 in the file overridden by +trim=4 | mean code moves by e·(127/128)/LSB |
| noise | zero noise ignores the seed, equal seeds repeat, th_noise = 1 LSB and cmp_noise = 10 mV (at the pass-8 decision) give their rms |
| bad or missing parameter file, old name hold_gain, bad +trim or +seed | $fatal with the line and the reason |
| Verilator against Icarus: every parameter changed with noise, a ramp from a level file, three bad parameter files and two bad levels | equal codes, and $fatal with the same reason |

The code mapping (D + 256)/2 rounded down puts every transition a quarter LSB below that of the ideal quantizer. The offset of the high comparator is absorbed only from −Vref/4 to +Vref/8, not to +Vref/4. Above +Vref/8 the residue r7 can exceed 3Vref/4, and the code takes no carry from the high comparator of pass 8, so such a conversion reads 1 LSB low. The logic bench allows 1 LSB and does not show it.

| run, one thread | time |
|---|---|
| Icarus 13, sine, 4096 samples, ideal parameters | 0.4 to 0.7 s |
| Icarus 13, sine, 600000 samples, ideal parameters | 55 s |
| Icarus 13, sine, 600000 samples, th_noise 1 mV, cmp_noise 1 mV, res_noise 0.5 mV | 66 s |
| Verilator 5.046, compiling the testbench | 10 to 12 s |
| Verilator 5.046, sine, 4096 samples, the block runs' parameters at ff_cold | 0.05 s |
| Verilator 5.046, sine, 620000 samples, the same | 5.6 s |
| tests/test_model.py, Verilator compile included | 25 s |

## Parameters from block runs

The model bench and the convert bench set every parameter from short block runs of their own, at the corner that they run, through the corner's header and the cells that the run simulates (the ota and the mdac from their extracted layout). No bench reads another's results.

| parameter | block run | how it is read |
|---|---|---|
| th_gain, th_offset, th_a2, th_a3 | track_hold with one capacitor pair and both comparators as load (benches/model_track_hold.sp) | a cubic fit of the tracked DC transfer from −0.5 to +0.5 V gives the shape, and three holds (0, ±0.45 V) read 5 ns into the hold give gain and offset with the hold step |
| th_tau | the same deck, .ac while tracking | 1/(2π f) at the −3 dB frequency |
| ladder_hi, ladder_lo, cmp_hi_offset, cmp_lo_offset | both comparators on the ladder, slow ramps (benches/comparator_offset.sp) | the on-chip taps and each trip point against its tap |
| ota_a0 | the ota open loop (benches/ota_open.sp) | dc gain |
| res_ratio_a_pass2, res_ratio_a, res_ratio_b, res_offset | the residue stage with bias, ladder and comparators, a stand-in held input through 1.5 kΩ, trim at code 0 and every switch control timed as phases times it (benches/model_residue.sp, controls written by adc8/blocks.py) | pairs of conversions at 16 MHz that differ only in the decision of the pass read, in passes 2, 3, 4 and 5 (below) |
| res_settle_lin, res_settle_sq | the same run | end-of-pass value against the settled value, fitted on the step that each pass made (0.125, 0.25 and about 0.5 V) |
| trim_step | the ota open loop | the ota's input offset a code at 27 °C over the feedback factor, negative because a positive code lowers the offset (a stage run at code +15 read −1.741 mV a code at tt, against −1.775 mV this way) |
| vref_chip | the same run | vrefp − vrefn at the end of each pass |
| th_noise, res_noise | the noise estimate (benches/noise.sp) | hold, follower and pair kT/C at the held sample, and the ota's noise across the pair that samples each residue |
| cmp_noise | none | 1 mV rms, an upper estimate, because ngspice's devices are silent in transient |
| res_beta_a, res_beta_b | none | 0.45, the drawn value; it enters only through ota_a0·β |

One offset stands for both pairs, weighted as the passes carry each to the input (0.5 for pass 2, 0.164 for pair A's later passes and 0.328 for pair B). The convert bench leaves out the capacitor mismatch and every noise term, because the transient it is held against has neither.

### Pair ratios

Each ratio is read from two conversions that are alike up to the pass read and differ there only in its decision, +1 in one and −1 in the other. The passes before bring the residue back to within a few millivolts of zero, so the pass read steps to about +0.5 V and −0.5 V. From the two readings

r = (Δout/k − Δv) / (vref₊ + vref₋ + Δv), with Δout = out₋ − out₊, Δv = v₋ − v₊ and k = 1/(1 + 1/(ota_a0·β))

which is the model's equation passed through both points. Here out is the settled value of the pass, v the sample bus at the edge where the amplifying pair stopped sampling (the held input as the pair took it, or the residue of the pass before), and vref each pass's own vrefp − vrefn at its end. The offset of the pass is the mean of the two readings less the equation at their inputs. An offset, an offset that follows the size of the decision, and whatever the stage keeps of earlier passes are alike in both conversions and drop out of the difference.

| pass read | held input | decisions before it | pairs | pair |
|---|---|---|---|---|
| 2 | 0 | none | 2, one after a residue of −0.5 V and one after +0.5 V | A after the pass-1 reset |
| 3 | 0.25 V | +1 | 1 | B |
| 4 | 0.125 V | 0, +1 | 1 | A |
| 5 | 0.0625 V | 0, 0, +1 | 1 | B |

A first conversion of three passes only warms the stage up, and both conversions of each pair follow one that ended on the same full-scale residue. The run is 35 passes long. res_ratio_a_pass2 is the pass-2 reading, res_ratio_a the pass-4 reading and res_ratio_b the mean of passes 3 and 5. The model bench prints the four readings, without mismatch, as ratio_a_pass2, ratio_a_pass4, ratio_b_pass3 and ratio_b_pass5, and ratio_error_pct, the largest |r − 1| of the four in percent.

We first fitted the model's equation by least squares over eight conversions of both signs, as the earlier bench did over four. Runs of that fit outside the bench read the schematic's equal capacitors at 0.9971 to 1.0000 at ff_cold depending on the pass, with 0.2 to 0.45 mV left over in the fit. The stage has terms that the model lacks, and a fit over many levels lets them lean on the ratio. On the schematic the output carries about 0.25 mV for each unit of the previous decision, and on the extracted stage the output with d = 0 sits 0.5 to 0.8 mV below that with d = ±1. The pairs cancel both.

The reading is good to a few hundredths of a percent. These checks were run at tt on the extracted stage and at ff_cold on the schematic, each a scratch run of the block run alone:

| check | change of a reading |
|---|---|
| simulator tolerance reltol = 1e-4 against the default | 0.004% at most |
| print and largest step 0.5 ns against 1 ns | 0.001% |
| end-of-pass value in place of the settled value | 0.009% on the schematic at ff_cold, none at tt extracted, where the tail is flat |
| finite-gain correction left out, and β = 0.40 in place of 0.45 | 0.005% and 0.0006% |
| order of the pairs reversed | 0.03% in pass 2 on the extracted stage, 0.003% at most elsewhere |

Two things limit it. Pass 2 reads the residue that the stage held before the pass-1 reset: on the extracted stage at tt it reads 0.9932 after −0.5 V and 0.9927 after +0.5 V, so the bench averages both. And the schematic, whose capacitors are equal, reads the same shortfall in all four readings (0.99986 at tt and 0.99976 at ff_cold), which the bench does not separate into its causes. The ota's loop gain at a 0.5 V output below its small-signal ota_a0, and the reset switch's own capacitance, are the likely ones.

The pairs read the coefficient of the decision, Cs over the feedback capacitance. In pass 2 a capacitance in parallel with Cf that the reset has emptied also lowers the gain on the held input, by as much again, and no single ratio in the model's equation fits both. The model takes the coefficient of the decision, because the weights of the decisions against each other depend on pass 2 only through it, and the gain of pass 2 sets only the converter's overall gain. A scratch Python model of the code transfer with a coupling of 0.8% gives 0.24 LSB of DNL for the true stage and for the model so set, and 0.75 LSB with the gain of pass 2 taken as 1 + r.

### Capacitor mismatch

The capacitor mismatch of the pairs is the kit's matching data for cap_mim_m3_1 (σ(ΔC/C) = 4.7e-3 µm / √(W·L), one 7.75 µm square unit), 0.043% on each pair's differential ratio. The model bench applies it at 3σ with the pairs apart in both directions: pair A up and pair B down (a_up), then pair A down and pair B up (a_down), both ratios of pair A moving together. It runs the spectrum and the code density for each, prints every figure of each with the suffix _a_up or _a_down, and prints sndr_db, sfdr_db and enob as the lower of the two and dnl_lsb and inl_lsb as the larger, so that the rows sndr and dnl judge the worse direction.

## Schematic and extracted layout

The block runs read a different residue stage from the schematic and from the extracted layout. The figures below come from `signoff sim signoff/adc8.toml model` of the working tree of this commit, with `--schematic` for the schematic columns.

| figure | tt, extracted | ff_cold, extracted | tt, schematic | ff_cold, schematic |
|---|---|---|---|---|
| ratio_a_pass2 | 0.99300 | 0.99197 | 0.99986 | 0.99976 |
| ratio_a_pass4 | 0.99248 | 0.99139 | 0.99986 | 0.99976 |
| ratio_b_pass3 | 0.99238 | 0.99127 | 0.99986 | 0.99976 |
| ratio_b_pass5 | 0.99238 | 0.99127 | 0.99986 | 0.99976 |
| ratio_error_pct | 0.762 | 0.873 | 0.014 | 0.024 |
| sndr_db, a_up and a_down | 48.89, 48.58 | 48.45, 48.06 | 49.21, 49.17 | 49.09, 49.04 |
| dnl_lsb, a_up and a_down | 0.170, 0.288 | 0.187, 0.304 | 0.120, 0.119 | 0.106, 0.133 |

On the extracted stage every reading is 0.7 to 0.9% low, both pairs alike, so the drawn stage amplifies by about 1.992 instead of 2 in the passes after pass 2. Pair A reads 0.05 to 0.06% higher in pass 2 than in pass 4. The direction with pair A down and pair B up is the worse one on the extracted stage, by 0.3 to 0.4 dB of SNDR and 0.12 LSB of DNL, because it moves pair A, whose pass 2 weighs most, further below 1. The settle bench shows the same gain error directly: its full-scale residue ends 4.0 mV short of ideal on the extracted stage and 0.14 mV short on the schematic.

The shortfall is the ota's reset switch in parallel with Cf (Design review, section Review of the drawn residue stage, finding 20). Each reset transmission gate, outp to sump and outn to sumn, runs its two metal-2 drops 0.9 µm apart for 16 to 20 µm, about 2 fF in the extraction, which the amplifying pair sees as extra feedback capacitance. The neutralising switch and shield of that finding are for the ota and mdac layout, and a project row on ratio_error_pct (at most 0.1%) will hold the extracted readings against it.
