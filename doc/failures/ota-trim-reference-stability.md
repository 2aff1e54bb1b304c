# Trim reference loop stability

The loop gain of the trim reference was measured with the loop broken at the gate of M19. The first cut had only
13 to 18 degrees of phase margin at a 30 to 40 MHz crossover, and a 10 mV step on vocm rang at vfb.
Its crossover is set by the amplifier's gm against the 2 pF of gate on vg, times the gain of the
master into the resistor string, and it sat close to the pole at vfb.

The first current-mirror version kept the 4/1 input pair and full-size output mirrors. It added
the mirror poles at a similar crossover and oscillated, with -3 to -9 degrees of margin at the signoff corners. The pair
is now 2/2 and the output mirrors take half of each side, which divides the amplifier's gm by about
four. The loop crosses over at 7 to 9 MHz with 65 to 68 degrees of margin at tt, ss_hot, ss_cold,
ff_cold and ff at 100 C, and keeps a DC loop gain of 240 to 340. The 50 fF capacitor on vg no
longer set any pole and was removed.
