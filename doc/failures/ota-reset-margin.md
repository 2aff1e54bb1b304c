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
