# Input-pair tail headroom at ss_cold

After the fold, the tail margin at ss_cold and an input common mode of 0.65 V read 51 mV against a
50 mV limit. The first cut had read 57 mV only because its output common mode, to which the
open-loop bench ties the inputs, sat 22 mV low at vocm = 0.65 V. With the better common-mode
accuracy of the folded stage the inputs really sit at 0.65 V.

The input pair is now 16/1 instead of 12/1, which lowers its source-gate voltage by about 20 mV.
The margin is 70 mV and the gm1 spread 1.2% at ss_cold. The Miller capacitor grew with gm1, and the
master of the trim DAC went from 44 to 39 units so that the trim step stays at 0.67 mV at tt.

## The low-resistance crossing

The crossings of the ranges then showed 37.8 mV at ss, 1.71 V, 0 °C with low resistance and
capacitance (Crossings of the ranges document, run of 7d674eb). The constant-gm bias runs its
largest current there, 66 µA in the tail against 56 µA at tt, and the tail's saturation voltage
follows the pb unit's, 0.24 V on the schematic. A wider pair would have lowered the source-gate
voltage by about 45 mV but added about 180 fF of gate capacitance to each summing node and moved
the trim step.

The tail now has a gate of its own. One nb unit (4/2) sinks 10 µA from a pfet diode of 16/2, twice
the pb unit's width, and the tail is six 16/2 fingers of that diode, so it still carries 60 µA but
at about 0.7 of the pb overdrive. The residue configuration judges the margin at all five of its
corners at 0 °C and 100 °C; on the extracted ota the smallest is 97.9 mV (ss_hot_lowrc at 0 °C)
and the gm1 spread at most 6.95% (ff_cold at 100 °C), from `signoff sim signoff/residue.toml
ota_open` on the working tree of this change. The trim step's drift from 27 °C to 100 °C grew from
−3.3% to −3.9% at ss_hot and reads −4.0% at ff_hot_highrc, against ±5%.
