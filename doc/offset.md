# Converter offset and its trim

The converter's offset comes almost entirely from the residue stage. The ota's input offset
reaches the input at about twice its value, and over 20 seeds at tt the held value of the
track-and-hold varied by 0.7 mV rms against about 9 mV rms for the first residue of the first
converter. The input pair (lvt, 32/1 per side) and the folding sinks (24/4) are sized against it,
and the trim of 15 steps either way takes out what is left once, on the tester, at 27 °C and 1.8 V
(the tester procedure is in the trim note).

## Untrimmed spread against the reach

`make untrimmed-spread` runs the untrimmed bench at tt over 200 fixed seeds, one whole-converter
run each with trim code 00000, and summarises the offsets with `python3 -m adc8.spread`.

| run | netlists | mean | sigma | least | greatest | abs(mean) + 3 sigma |
|---|---|---|---|---|---|---|
| make untrimmed-spread, commit 7d674eb | ota and mdac extracted | +0.081 LSB | 1.460 LSB | −4.221 LSB | +3.401 LSB | 4.46 LSB |
| the same target, commit 253a55d | schematic | +0.205 LSB | 1.458 LSB | −3.742 LSB | +4.877 LSB | 4.58 LSB |

The reach is the offset that codes ±15 move. Over the 20 seeds of the trim bench at tt (a CI run
of signoff/adc8.toml on the extracted layout) one step was 0.43 LSB on average and 0.394 LSB at
the least, a reach of ±6.4 LSB. The spread takes 70% of that reach, inside the 90% that leaves a
margin for the trim step's drift over temperature. The first converter's 20 seeds had reached
−6.75 LSB at −3σ against a reach of ±6.6 LSB.

## Trimmed offset at the corners

The trim bench finds each sample's code at 27 °C and 1.8 V on the corner's own process and then
measures the offset with that code at the corner's supply and temperature. CI holds 20 seeds at
tt (row offset_trimmed) and 2 seeds at each of ss_hot, ss_cold and ff_cold (row
offset_trimmed_corners). `make trim-corners` runs 20 seeds at each of the three. Each run is three passes of the whole converter from reset with a zero input, and the offset is formed from the held value and the first two residues at their pass weights (Offset trim document, section Trim bench), not from all eight decisions.

| corner | seeds | mean | sigma | least | greatest | limit |
|---|---|---|---|---|---|---|
| ss_hot (1.71 V, 100 °C) | 20 | −0.145 LSB | 0.120 LSB | −0.393 LSB | +0.167 LSB | ±0.5 LSB |
| ss_cold (1.71 V, 0 °C) | 20 | +0.029 LSB | 0.101 LSB | −0.176 LSB | +0.162 LSB | ±0.5 LSB |
| ff_cold (1.89 V, 0 °C) | 20 | +0.055 LSB | 0.122 LSB | −0.180 LSB | +0.250 LSB | ±0.5 LSB |

These come from one run of `make trim-corners` on commit 7d674eb (the ota and mdac
extracted), 240 whole-converter runs. Every sample holds. The hot corner moves the mean by about
−0.15 LSB, the drift of the trim step and of the follower offset from 27 °C to 100 °C, and its worst
sample keeps 0.11 LSB of margin.
