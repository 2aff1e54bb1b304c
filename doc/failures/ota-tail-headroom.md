# Input-pair tail headroom at ss_cold

After the fold, the tail margin at ss_cold and an input common mode of 0.65 V read 51 mV against a
50 mV limit. The first cut had read 57 mV only because its output common mode, to which the
open-loop bench ties the inputs, sat 22 mV low at vocm = 0.65 V. With the better common-mode
accuracy of the folded stage the inputs really sit at 0.65 V.

The input pair is now 16/1 instead of 12/1, which lowers its source-gate voltage by about 20 mV.
The margin is 70 mV and the gm1 spread 1.2% at ss_cold. The Miller capacitor grew with gm1, and the
master of the trim DAC went from 44 to 39 units so that the trim step stays at 0.67 mV at tt.
