# OTA DC gain below 70 dB

The first cut gave 63 to 69 dB. Its first stage reached only about 25 dB at ss_hot, because xp
carried the output conductance of the L=1 lvt input device at about 0.5 V, the loads, and both
CMFB devices. The static residue error in the settle bench was -0.5 to -1 mV.

There is no room for a pfet cascode under the pair at an input common mode of 0.35 V, so the first
stage is now a folded cascode. The pair drains into the fold nodes fp and fn near 0.3 to 0.45 V,
nfet cascodes (6/0.35) carry the fold current up to xp and xn, and three pb units per side source
it from the top. The CMFB and trim currents now enter at fp and fn, where their output conductance
does not matter. DC gain is 82 to 92 dB at the four corners and the settle bench's static residue
error is -0.1 to -0.23 mV. The extra branches raise the OTA power at tt from 0.53 to 0.73 mW.
