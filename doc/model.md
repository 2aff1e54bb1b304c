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

Here r_p is res_ratio_a or res_ratio_b, β_p is res_beta_a or res_beta_b, and previous is the OTA output at the end of the pass before. The output is the value at the end of the pass. The model applies it as soon as the configuration closes, because the bus is read only at the next edge (by the pair that opens there) and at the strobe 1 ns after it, before the configuration changes again.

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
| res_ratio_a, res_ratio_b | V/V | Cs/Cf of pair A and pair B | 1 |
| res_beta_a, res_beta_b | V/V | feedback factor Cf/(Cs + Cf + Cpar) of each pair | 0.5 |
| ota_a0 | V/V | open-loop dc gain of the OTA | 1e9 |
| vref_chip | V | vrefp − vrefn on chip | Vref |
| res_offset | V | offset at the stage output | 0 |
| trim_step | V | stage-output offset per trim code (about 0.4 LSB at the input) | 1.6 mV |
| trim | integer | signed trim code, −15 to +15 | 0 |
| res_settle_lin | V/V | linear settling error left at the end of a pass | 0 |
| res_settle_sq | 1/V | square-law settling error left at the end of a pass | 0 |
| res_noise | V rms | stage-output noise of one pass | 0 |

Vref is the module parameter VREF (0.5 V). The module parameters HOLD_GAIN, HIGH_OFFSET and LOW_OFFSET of the earlier model are kept for the logic bench and set the defaults of TH_GAIN, CMP_HI_OFFSET and CMP_LO_OFFSET. SEED (default 1) starts the noise generator, and STROBE_DELAY and REGISTER_DELAY set the timing above.

## Run-time settings

| plusarg | effect |
|---|---|
| +params=FILE | reads lines `name = value` with the names of the parameter table |
| +trim=N | sets the trim code, after the file |
| +seed=N | sets the noise seed, after the file |

Blank lines and lines starting with # are skipped. A missing file, an unknown name, a line without `=`, a value that is not a number, a trim code that is not an integer or lies outside ±15, a negative noise, and a non-positive ota_a0 or feedback factor stop the simulation with $fatal. Noise draws come from $dist_normal with the seed, never from the clock, and a noise setting of zero takes no draw, so a run with every noise at zero is exactly deterministic.

## Testbench

tb/adc8_model_tb.sv runs adc8_logic around the model and writes the code of every conversion, one integer a line, in the order of sampling. `bash benches/model_tb.sh` compiles it into build/model (or $SIGNOFF_DIR) and passes its arguments to vvp, and file names are taken from the caller's folder. The testbench prints `conversions = N` at the end, and the script fails without that line.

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
| res_offset = 4 mV, and trim −5 in the file overridden by +trim=4 | mean code moves by e·(127/128)/LSB |
| noise | zero noise ignores the seed, equal seeds repeat, th_noise = 1 LSB and cmp_noise = 10 mV (at the pass-8 decision) give their rms |
| bad or missing parameter file | $fatal with the line and the reason |

The code mapping (D + 256)/2 rounded down puts every transition a quarter LSB below that of the ideal quantizer. The offset of the high comparator is absorbed only from −Vref/4 to +Vref/8, not to +Vref/4. Above +Vref/8 the residue r7 can exceed 3Vref/4, and the code takes no carry from the high comparator of pass 8, so such a conversion reads 1 LSB low. The logic bench allows 1 LSB and does not show it.

| run in Icarus 13, one thread, vvp alone | time |
|---|---|
| sine, 4096 samples, ideal parameters | 0.4 to 0.7 s |
| sine, 600000 samples, ideal parameters | 55 s |
| sine, 600000 samples, th_noise 1 mV, cmp_noise 1 mV, res_noise 0.5 mV | 66 s |
| tests/test_model.py | 8 s |

## Parameters from block runs

The model bench and the convert bench set every parameter from short block runs of their own, at the corner that they run, through the corner's header and the cells that the run simulates (the ota and the mdac from their extracted layout). No bench reads another's results.

| parameter | block run | how it is read |
|---|---|---|
| th_gain, th_offset, th_a2, th_a3 | track_hold with one capacitor pair and both comparators as load (benches/model_track_hold.sp) | a cubic fit of the tracked DC transfer from −0.5 to +0.5 V gives the shape, and three holds (0, ±0.45 V) read 5 ns into the hold give gain and offset with the hold step |
| th_tau | the same deck, .ac while tracking | 1/(2π f) at the −3 dB frequency |
| ladder_hi, ladder_lo, cmp_hi_offset, cmp_lo_offset | both comparators on the ladder, slow ramps (benches/comparator_offset.sp) | the on-chip taps and each trip point against its tap |
| ota_a0 | the ota open loop (benches/ota_open.sp) | dc gain |
| res_ratio_a, res_ratio_b, res_offset | the residue stage with bias, ladder and comparators, a stand-in held input through 1.5 kΩ and every switch control timed as phases times it (benches/model_residue.sp, controls written by adc8/blocks.py) | five conversions of three passes at 16 MHz, the first only warming the stage; a least-squares fit of out = (1 + r)·v − r·d·vref_chip + offset for each pair over the last four, with each pass's settled value taken from its last 17 ns |
| res_settle_lin, res_settle_sq | the same run | end-of-pass value against the settled value, fitted on the step that each pass made |
| trim_step | the ota open loop | the ota's input offset a code at 27 °C over the feedback factor, negative because a positive code lowers the offset (a stage run at code +15 read −1.741 mV a code at tt, against −1.775 mV this way) |
| vref_chip | the same run | vrefp − vrefn at the end of each pass |
| th_noise, res_noise | the noise estimate (benches/noise.sp) | hold, follower and pair kT/C at the held sample, and the ota's noise across the pair that samples each residue |
| cmp_noise | none | 1 mV rms, an upper estimate, because ngspice's devices are silent in transient |
| res_beta_a, res_beta_b | none | 0.45, the drawn value; it enters only through ota_a0·β |

One offset stands for both pairs, weighted as the passes carry each to the input (0.664 for pair A and 0.328 for pair B). The capacitor mismatch of the pairs is the kit's matching data for cap_mim_m3_1 (σ(ΔC/C) = 4.7e-3 µm / √(W·L), one 7.75 µm square unit), 0.043% on each pair's differential ratio. The model bench applies it at 3σ with the pairs apart, pair A up and pair B down. The convert bench leaves out the mismatch and every noise term, because the transient it is held against has neither.

## Schematic and extracted layout

The block runs read a different residue stage from the schematic and from the extracted layout. On the schematic at ff_cold (`signoff sim --schematic` of the model bench) pair A's Cs/Cf reads 1.0008 and pair B's 0.9991, and the model gives 0.066 LSB of DNL and 49.2 dB of SNDR. With the ota and mdac extracted, CI's block runs read 0.9885 and 0.9923 at tt, so the drawn stage amplifies by about 1.989 instead of 2, and the model's DNL rises to 0.25 to 0.32 LSB over the corners. The settle bench shows the same gain error directly: its full-scale residue ends 4.0 mV short of ideal on the extracted stage and 0.14 mV short on the schematic. Extraction adds about 1% of parasitic capacitance in parallel with Cf against Cs. Every row still holds with it, and the array's lane wiring is the place to look when the mdac is next drawn.
