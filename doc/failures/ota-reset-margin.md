# Reset phase margin after the pair grew and after extraction

The reset load (outputs shorted to the inputs, feedback factor 1) sets the ota's lowest phase
margin. With the input pair at 32/1 the unity-gain frequency in reset rose, and the margin at
ff_cold fell from 64.7° to 53.4° on the schematic. Miller capacitors of 14 × 14 µm (from 10 × 12)
brought it back to 69.5°; a larger second-stage current did not help, and a longer nulling
resistor made it worse.

The extracted ota and mdac then gave 55.5° in reset at ff_cold. Output and fold-node wiring add
about 65 fF and 40 fF, and the mdac's output and summing-node tracks load the same nodes. Miller
capacitors of 14 × 18.3 µm gave 70.9° but left the residue 42 ns from settling at ss_hot. The
capacitors are now 14 × 16 µm, the area at which both rows hold on the extracted layout: 64.5°
in reset at ff_cold and 33.9 ns of settling at ss_hot.

## Compensation of the reset on its own

The review of the drawn stage ran the loop at the crossings of the ranges and found 56.6° in the
reset at ss, 1.71 V, 100 °C with low resistance and capacitance, while the residue took 40.2 ns to
settle at ff, 1.71 V, 100 °C with high resistance and capacitance. Both follow from the constant-gm
bias against MIM capacitors: gm/C goes as 1/(RC), so the reset crossover is highest with low RC and
the amplify crossover lowest with high RC. One Miller capacitance cannot serve both, and the
amplify loads had 77° to 82° of margin at every corner.

The Miller capacitors are now 14 × 13 µm, and a second capacitor of 14 × 12 µm on each side joins
them only while rst is high. Its top plate reaches xp through a 6/0.15 nfet, whose resistance adds
to the nulling resistor; with 2 µm the reset margin was 54° at ss_hot_lowrc, because xp sits near
0.8 V and the switch is weak there. In amplify the open top plate leaves only its small parasitic
on xp. In the clean-clone CI run of fce6b06, with the mdac's couplings balanced as well, the
residue configuration reads a smallest differential margin of 70.2° (the reset with cmfb2 at
ss_hot_lowrc, where the amplify loads read 71.1° to 71.9°) and 28.9 ns of settling at worst
(ff_hot_highrc).
