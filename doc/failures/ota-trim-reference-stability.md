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

Those figures hold only at trim code 00000 with the loop broken by an inductor, which also drops
M19's gate from vfb. The trim_loop bench reads the loop from outside as H/(1 − H) with vocm
driven, and a full code, whose fifteen unit gates load vg, costs about 5.6°: 60.5° to 63.2° on the
schematic, and 48.9° to 51.4° once the drawn ota added about 84 fF on vg and 68 fF on vfb. A Tian
probe at M19's gate reads about 3° less than the bench. A 14 × 14 µm MIM capacitor from vg to
vfb, its top plate on vg, now splits the two poles. The extracted ota gives 69.4° to 71.7° at
every corner over all three codes, with a crossover of 1.8 to 2.9 MHz.
