Design review
=============

The plan was reviewed once before design work, by readers who had only the specification and the plan. A second reading of the plan added one case on the trim bench. Every finding below was a failing case worked through by hand. The table keeps the case, its severity, the fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - The track-and-hold resumes tracking at the pass-2 edge, so a near-Nyquist full-scale input moves the sample bus by about 0.13 V before the d1 strobe, d1 is wrong beyond the redundancy and codes err by up to 9 LSB.
     - serious
     - The track switch closes only with the configuration registered about 5.5 ns into pass 2, after the bus switch has opened.
     - convert bench at every corner, where level 8 steps in by +188 mV 2 ns after the sampling edge of level 7, which must still read code 120; row track_after_bus (phases_tb), the time from the bus switch opening to tracking, at every corner.
   * - Untrimmed offset beyond the trim reach: the ota offset reaches the input as Vos/beta, about 2.3 Vos, so sigma is near 1.8 LSB and 3 sigma 5.5 LSB against a reach of 4.5 LSB.
     - serious
     - Trim steps of 0.4 LSB over +-15 codes, a reach of +-6 LSB.
     - trim bench over 20 fixed seeds (rows offset_trimmed and offset_untrimmed), with the step at 0.4 LSB (ota_open prints trim_step_mv_27). The 200-seed untrimmed run outside CI is not made yet and stands in the pending list.
   * - Reference drop in the 10 ohm pins: a 2.5 kohm ladder draws 200 uA and leaves 0.496 V on chip, a gain error of 0.9 LSB at 0.9 of full scale.
     - serious
     - Ladder of eight 5 kohm segments (40 kohm), a 0.05% drop.
     - convert bench with levels to +-0.98 of full scale at every corner; row vref_on_chip, the smallest on-chip vrefp - vrefn at the end of a pass while converting, at least 0.4995 V.
   * - The trim step drifts 14 to 24% from 27 to 100 C, so a part trimmed at the tester is off by up to 1 LSB hot. A search repeated at each corner would hide it.
     - serious
     - Trim set once at 27 C and 1.8 V, offset judged at the corner with that code. Trim unit current from a resistor matched to the bias resistor, input pair in strong inversion.
     - trim bench searches at 27 C and 1.8 V and measures at the corner's supply and temperature; rows trim_drift_cold and trim_drift_hot (ota_open) hold the step within 5% from 27 C to 0 C and 100 C at every corner's process and supply.
   * - OTA input pair without headroom: standard pfet_01v8 has a threshold near 1 V, and at ss_cold, 1.71 V and 0.5 V input common mode the tail leaves saturation.
     - serious
     - pfet_01v8_lvt input pair.
     - rows ota_tail_headroom (at least 50 mV) and ota_gm1_spread (at most 10%) from the ota_open sweep of the input common mode from 0.35 to 0.65 V at ss_cold; loop and settle at ss_cold.
   * - CI run time: the bench ceilings add to 160 to 213 CPU-minutes with a 2-minute trim search a sample.
     - minor
     - Trim search in three short runs for a typical sample (codes 0 and +15, then the estimate), four when the offset needs the other half of the trim (code -15 too), and more only where neighbours are checked.
     - Each deck prints its ngspice analysis time (rusage), the trim bench prints the CPU time of its runs, and .ci/run prints its wall time.
   * - Cs/Cf matching understated: the kit's MIM matching gives 3 sigma near 0.18%, not 0.05%, and DNL near 0.35 LSB.
     - minor
     - DNL budget corrected.
     - model DNL with the capacitor ratio from block runs, once the model is parameterized.
   * - A trim bench that nulls the first residue can pass while the converter is off: follower and ota offsets carry different weights over the eight passes (F + e/2 in the first residue, F + e over a conversion), so nulling the first residue leaves -1 LSB with F = +1 LSB.
     - serious
     - offset_lsb is the offset of a whole conversion: every trim run is the complete converter with comparators and logic, three passes long, and the offset is formed from the held input at full weight and the errors of the first two residues (pair A's in pass 2, pair B's in pass 3), each carried over the seven amplifying passes at the weight 2^-k of its pair's passes. Pass 2 follows the reset and can differ from pair A's later passes near the code ends; with a zero input the residues stay near zero, where that difference is smallest.
     - trim bench; the weights are checked in tests/test_trim.py against an ideal conversion with a known offset.

Review of the first converter
-----------------------------

The first converter's netlists, benches, post scripts and one CI log were read again, without simulation, and findings 8 and 11 were then checked by short runs. Each finding below was first run as one bench at one corner. Figures named "extracted" come from the ota and mdac as drawn; all other blocks are schematics with estimated wire loads.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - The trimmed offset is judged only at the tester condition (tt is 27 C and 1.8 V), so follower offset and follower leakage that drift with temperature go unseen.
     - serious
     - Each sample's code, found at 27 C and 1.8 V on its own process, is applied at ss_hot, ss_cold and ff_cold.
     - Row offset_trimmed_corners (trim bench, 2 fixed seeds at each of the three corners, within +-0.5 LSB). make trim-corners runs 20 seeds at each; that run gave -0.393 to +0.250 LSB over 60 samples, every one inside the limit (offset note).
   * - Start-up shows a dead bias, not a wrong one: the ota's lockup state (outputs near vdd, pair cut off) is steady and passed.
     - serious
     - The startup bench powers bias, the real track_hold, the ladder and the residue stage in its pass-1 reset, and judges every block current and the ota tail against their full-supply values, the ota output common mode and the trim reference output against vocm, after a 10 us ramp, a 1 us ramp and a brown-out to 0.8 V.
     - Rows bias_startup, startup_fast_ramp and startup_brownout at every corner. The planted fault tests/faults/ota_no_lockup_followers.patch (followers left out of schematic and layout) reads 1000 us at ss_hot and ss_cold and is caught by signoff.
   * - The stepped-input code error cannot show the static margin: an integer error of 0 or 1 hides how close a level is to the next code.
     - serious
     - convert prints static_error_lsb, the continuous error of each in-range level from d1 to d7 and r7.
     - Row static_error (at most 1 LSB, half an LSB inside a one-code error) at every corner. At ss_cold, extracted, the largest is 0.62 LSB, a margin of 0.38 LSB, so no term was cut; the budget is in the static error note.
   * - Track-and-hold sink headroom at the bottom of the range.
     - minor after a check
     - None needed.
     - track_hold_tb sweeps +-0.52 V while tracking and prints end-point INL: 0.017 LSB and a lowest output of 0.236 V at ss_cold, gain 0.9964.
   * - Noise integrated from 1 kHz only and read on the bus.
     - moderate
     - The band starts at 1 Hz (a 1 s record, longer than the code-density record), and the residue's sampling noise is read across pair B, top plates less bottom plates.
     - Row noise: 0.113 LSB rms at ss_hot on the schematic, and 0.115 LSB rms at worst (ff_cold) with the ota and mdac extracted. The hot, low-capacitance crossing (ss, 1.71 V, 100 C, low RC) gave 0.132 LSB rms (crossings note).
   * - Untrimmed offset against the trim reach: mean -0.76 LSB and sigma near 2.0 LSB put -3 sigma at -6.75 LSB against a reach of about +-6.6 LSB.
     - minor now
     - Input pair 32/1 and folding sinks 24/4 (ota offset 4.3 to 2.9 mV rms over 100 ota seeds); trim master 26 fingers to keep 0.40 LSB a step.
     - make untrimmed-spread, 200 seeds at tt, extracted: mean +0.08 LSB, sigma 1.46 LSB, |mean| + 3 sigma 4.46 LSB against a reach of +-6.4 LSB, so 70% of it (offset note). Rows offset_trimmed and offset_untrimmed (stretch) over 20 seeds.
   * - The CMFB refresh edge coincides with the sampling edge.
     - minor
     - cmfb1 now runs from a 7 ns tap to the falling clock edge and cmfb2 from 0.5 ns after that edge to its 7 ns tap.
     - Row cmfb_after_configuration (phases_tb): cmfb1 closes at least 0.2 ns after the amplify switches, 0.245 ns worst at ss_cold. settle and convert were run after the change.
   * - The loop bench took vocm from an ideal source and held cmfb1 only.
     - minor
     - vocm and vcmi come from the ladder's middle tap through a series injection source, and every load is run with cmfb1 and with cmfb2 high.
     - Rows ota_pm_dm and ota_pm_cm, extracted, now also over an output-clear load (common mode only).
   * - Wire loads counted twice on the bus and the outputs.
     - minor
     - Each estimate stands once, in residue_wires (bus, outputs, sum nodes) or core_wires (hold outputs, ladder taps, strobe); the drawn mdac and ota carry none.
     - Netlist read of spice/residue.spice and spice/core.spice.
   * - The settle tolerance reads as twice as strict as its row.
     - minor
     - The tolerance stays 0.98 mV, a quarter LSB on the residue's own scale, which is 0.125 LSB at the input for the first residue; the post script says so.
     - settle_post and the README table.
   * - Follower deep n-well capacitance missing.
     - minor
     - 130 fF from each follower output to vdd, the p-well junction of a 24 x 17 um well at 1.2 V reverse bias. The kit's diode model gave a false operating point above the supply and was not kept.
     - track_hold netlist; track_hold_tb at ss_cold.
   * - MIM bottom plates on the summing-node side.
     - minor
     - Every Cs and Cf unit is turned, so the summing node sees the top plate.
     - mdac netlist; settle and loop from the extracted layout.
   * - The trim reference loop's margin was seen only once, at code 00000, with the loop broken at M19's gate.
     - serious
     - A 14 x 14 um MIM capacitor from vg to vfb. On the extracted ota a full code had given 48.9 to 51.4 degrees.
     - Row trim_loop_pm (trim_loop bench, H/(1 - H) with vocm driven): 69.4 to 71.7 degrees over all corners and codes, extracted.
   * - Comparator offset had only a scratch mismatch run.
     - minor
     - None needed.
     - Rows comparator_offset_hi and comparator_offset_lo, 20 fixed seeds at tt, 3 sigma within -22.2 to +21.0 mV against the 30 mV that the redundancy gives them.
   * - An undecided comparator keeps its earlier output, and decisions within 1 mV of a threshold need reltol=1e-4, which the converter benches leave at the default.
     - minor
     - None: either output is inside the redundancy.
     - Rows threshold_code and threshold_distance (threshold bench at tt). The held input was brought within 0.047 mV of each comparator's trip point at the default tolerance; the codes read +1 and 0 LSB from ideal, the first being the converter's offset and mapping a tenth of an LSB below a code transition.
   * - The convert deck's operating point converged only through the transient fallback.
     - minor
     - A 1 Tohm shunt on every node gives the plates between open switches a DC path.
     - convert and trim benches. With the shunt the convert deck's operating point converged by gmin stepping at tt, ss_cold and ff_cold, and signoff no longer notes the transient fallback.
   * - The first conversion after reset sampled 5.5 ns late, because phases reset its copy of the last flag low.
     - minor
     - The last flag's register resets high, as the sequencer does.
     - Row first_hold_skew (phases_tb, first conversion against the next): 0.00007 ns worst.
   * - A conversion beyond full scale leaves the ota at its rails, and at ss_cold the next conversion read 3 LSB high.
     - serious
     - In pass 1, from the reset closing to the falling clock edge, an nfet joins the ota's first-stage outputs and a transmission gate the ota outputs.
     - convert at every corner, whose levels 1 and 15 lie 20 mV beyond full scale. At ss_cold, extracted, the level after the over-range one now reads +1 LSB (static +0.59 LSB, like its neighbours) where it had read +3 LSB.

Review of the drawn residue stage
---------------------------------

After the ota, the mdac and the model landed, the layout scripts, the extracted netlists of a clean-clone CI run, the benches, the model and its block runs, the trim procedure and the documents were read again. The residue stage's configuration now runs at tt, ss_hot, ss_hot_lowrc (ss, 1.71 V, 100 C, low resistance and capacitance), ff_cold and ff_hot_highrc (ff, 1.71 V, 100 C, high resistance and capacitance), with settle, both phase margins and the ota headroom rows; the converter keeps its four corners.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - The ota reset switch sits in parallel with Cf: its two metal-2 drops coupled 2.16 fF (outp to sump) and 1.88 fF (outn to sumn), so the extracted Cs/Cf read 0.9885 on pair A and 0.9923 on pair B.
     - serious
     - A held-off copy of each reset switch, wired crosswise (outn to sump, outp to sumn), with the same drops and a vss strap between the drops of each, in schematic and layout. The differential imbalance of the four couplings fell from 3.45 fF to 0.017 fF (mdac reset coupling note). The model and static error documents no longer put the shortfall on the lane wiring.
     - Row pair_ratio (model bench, every corner): each pair's extracted Cs/Cf, pair A in passes 2 and 4 and pair B in passes 3 and 5, within 0.1% of 1.000. In the clean-clone CI run of fce6b06 the largest distance is 0.073% (ss_hot), against 1.1% before; the model's DNL is 0.134 LSB at worst.
   * - The sign-off corners left out the worst corners of two binding rows: 56.6 degrees in the reset at ss_hot_lowrc, and 40.2 ns of settling at ff_hot_highrc.
     - serious
     - The reset is compensated on its own: rst joins a second Miller capacitor of 14 x 12 um on each side through a 6/0.15 nfet, and the amplify Miller capacitors shrank from 14 x 16 to 14 x 13 um (reset margin note).
     - Rows settle, ota_pm_dm and ota_pm_cm of the residue configuration at its five corners, extracted. In the clean-clone CI run of fce6b06: 70.2 degrees differential (the reset with cmfb2 at ss_hot_lowrc; the amplify loads there read 71.1 to 71.9 degrees), 81.4 degrees common mode and 28.9 ns of settling (ff_hot_highrc).
   * - The model's capacitor mismatch was applied in the favourable direction only, and pair A's pass-2 ratio stood in for its later passes.
     - serious
     - The model bench runs the kit's 3 sigma mismatch in both directions and prints sndr_db and dnl_lsb as the worse of the two; the model takes pair A's pass-2 ratio for pass 2 and its later-pass ratio for passes 4, 6 and 8 (Real-number model document).
     - Rows sndr and dnl at every corner, on the worse direction. In the clean-clone CI run of fce6b06: SNDR 49.00 dB and DNL 0.134 LSB at worst, and the planted fault of a Cf unit of pair B wired as Cs reads 2.80 to 2.91 LSB of DNL.
   * - The ota tail kept 37.8 mV above saturation at ss, 1.71 V, 0 C with low resistance.
     - minor
     - The tail mirrors a diode of twice the pb unit's width, fed by one nb unit, so it runs at about 0.7 of the pb overdrive (tail headroom note).
     - Rows ota_tail_headroom and ota_gm1_spread of the residue configuration at each of its corners at 0 C and 100 C. In the clean-clone CI run of fce6b06: 97.9 mV at ss_hot_lowrc and 0 C, and a gm1 spread of 6.95% at ff_cold and 100 C.
   * - The review table said the trim bench forms the offset from d1 to d7 and r7, and the offset document said four samples a corner where the row runs two.
     - minor
     - Both documents now say what is run: three passes from reset with a zero input, the offset from the held value and the first two residues at their pass weights, and 2 samples at each of ss_hot, ss_cold and ff_cold.
     - Read of the Offset trim and Offset documents and of this table against adc8/trim_bench.py and signoff/adc8.toml.
   * - The model kept old parameter names (HOLD_GAIN, HIGH_OFFSET, LOW_OFFSET) beside TH_GAIN and the comparator offsets.
     - minor
     - One name each; the logic bench lanes use TH_GAIN, CMP_HI_OFFSET and CMP_LO_OFFSET.
     - Row logic_bench, whose lanes set the remaining names; tests/test_model.py checks that a parameter file with the old name hold_gain stops the model.
   * - The datasheet said an input beyond full scale reads the end code. At 100 C and 1.89 V it reads short of it.
     - minor
     - The datasheet states this in sections Coding and Limitations.
     - None. No project bench runs this case.
