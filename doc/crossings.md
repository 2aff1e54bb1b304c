# Crossings of the ranges

The sign-off corners pair slow transistors with high resistance and capacitance and fast ones with
low. Each block's shortest bench was run once more at five crossings that they leave out, with the
ota and mdac from their extracted layout and every other block on its schematic. The runs are one
`make crossings` on commit 7d674eb (five workers, one for each crossing); they are not part of CI.

| crossing | process | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| ss_cold_lowrc | ss | 1.71 V | 0 °C | low |
| ss_hot_lowrc | ss | 1.71 V | 100 °C | low |
| ff_hot_low | ff | 1.71 V | 100 °C | low |
| ff_hot_highrc | ff | 1.71 V | 100 °C | high |
| ff_cold_highrc | ff | 1.89 V | 0 °C | high |

Figures against the rows that hold them at the sign-off corners:

| figure (row) | limit | ss_cold_lowrc | ss_hot_lowrc | ff_hot_low | ff_hot_highrc | ff_cold_highrc |
|---|---|---|---|---|---|---|
| loop.pm_dm_deg (ota_pm_dm), smallest load | ≥ 60° | **59.0°** (reset) | **56.6°** (reset) | 62.3° | 78.6° | 80.0° |
| loop.pm_cm_deg (ota_pm_cm) | ≥ 60° | 76.9° | 76.9° | 75.9° | 79.0° | 79.2° |
| trim_loop.pm_deg (trim_loop_pm) | ≥ 60° | 70.3° | 69.0° | 68.4° | 70.6° | 71.9° |
| settle.time_ns (settle) | ≤ 40 ns | 25.7 ns | 17.2 ns | 25.8 ns | **40.2 ns** | 39.3 ns |
| noise.input_lsb (noise) | ≤ 0.3 LSB | 0.112 | 0.132 | 0.135 | 0.118 | 0.100 |
| startup.time_us / fast_ramp_us / brownout_us | ≤ 10 µs | 0 / 0.86 / 0.60 | 0 / 0.79 / 0.85 | 0 / 0.76 / 0.81 | 0 / 0.97 / 0.86 | 0 / 0.98 / 0.56 |
| ota_open.tail_margin_mv (ota_tail_headroom) | ≥ 50 mV | **37.8 mV** | 67.4 mV | 250 mV | 371 mV | 481 mV |
| ota_open.gm1_spread_pct (ota_gm1_spread) | ≤ 10 % | 2.1 % | 3.7 % | 6.1 % | 2.2 % | 0.4 % |
| ota_open.trim_drift_pct_0 / _100 | ±5 % | +0.7 / −3.0 | +0.7 / −3.0 | +0.9 / −3.0 | +0.7 / −3.4 | +0.6 / −3.2 |
| phases_tb.track_after_bus_ns | ≥ 0.2 ns | 1.19 | 1.20 | 1.16 | 1.16 | 0.96 |
| phases_tb.cmfb1_after_close_ns | ≥ 0.2 ns | 0.27 | 0.32 | 0.56 | 0.56 | 0.40 |
| track_hold_tb.inl_lsb, end points ±0.52 V | | 0.037 | 0.064 | 0.025 | 0.011 | 0.009 |
| comparator_tb.decision_ns, 1 mV overdrive | | 1.39 | 1.25 | 0.97 | 0.98 | 0.78 |

The bold cases miss their row and stand in the pending list:

- The reset phase margin falls below 60° with slow transistors and low capacitance. The Miller
  capacitors are MIM, so at low capacitance the reset crossover rises while the slow second
  stage keeps its pole low. Raising the Miller capacitance to mend it would slow settling, which
  already reaches 40.2 ns at the opposite crossing (fast transistors, high capacitance, hot).
- The input-pair tail keeps 37.8 mV above saturation at ss, 0 °C and low resistance, where the
  constant-gm bias, set by a resistor at its low end, runs the tail at a higher current than at
  ss_cold.

The comparator offsets at the crossings (1.2 mV at most, no mismatch) and the ladder's taps and kick
recovery were read too and are far inside their budgets.
