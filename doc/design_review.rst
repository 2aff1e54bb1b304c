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
     - Trim search in at most four short runs a sample (codes 0, +15 and -15, then the chosen code).
     - Each deck prints its ngspice analysis time (rusage), the trim bench prints the CPU time of its runs, and .ci/run prints its wall time.
   * - Cs/Cf matching understated: the kit's MIM matching gives 3 sigma near 0.18%, not 0.05%, and DNL near 0.35 LSB.
     - minor
     - DNL budget corrected.
     - model DNL with the capacitor ratio from block runs, once the model is parameterized.
   * - A trim bench that nulls the first residue can pass while the converter is off: follower and ota offsets carry different weights over the eight passes (F + e/2 in the first residue, F + e over a conversion), so nulling the first residue leaves -1 LSB with F = +1 LSB.
     - serious
     - offset_lsb is the offset of a whole conversion: every trim run is the complete converter with comparators and logic, and the offset is formed from d1 to d7 at their pass weights plus the last residue at the weight of pass 8.
     - trim bench; the weights are checked in tests/test_trim.py against an ideal conversion with a known offset.
