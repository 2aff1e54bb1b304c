# Comparator offset and kickback

The first comparator was a bare PMOS StrongARM with its signal and threshold pairs at 4/0.5 um.
Its offset was 14 mV rms over 30 mismatch samples, because the kit gives pfet_01v8_lvt a threshold
mismatch of 10.9 mV um, and four input devices add up. Input devices large enough for the offset
(12 to 24 um2) made the kickback unusable. Through 1 kohm the strobe moved the inputs by 40 to
55 mV differentially, and with both comparators on one bus the fast decision of one comparator
moved the other's threshold by more than 20 mV. A weak tail only traded this against speed.

A static preamplifier now sits ahead of the StrongARM. Both pairs (lvt, 8/2 um) sum into 100 kohm
res_high_po loads and stay in saturation, so the latch's kick ends on the preamplifier outputs and
the bus sees about 0.4 mV. The pairs must stay linear across the 125 mV threshold, so they run in
strong inversion and the gain is only about 1.7. The tails (lvt, 10/12 um) are large because a tail
mismatch changes the ratio of the two pairs' gm and so tilts the threshold, and a poly resistor sets
their current so that the load drop tracks over corners. The offset is now 7.2 mV rms over 30
samples, the trip point moves by less than 0.1 mV when the inputs are driven through 1 kohm, and
the decision at 1 mV takes at most 1.4 ns. The preamplifier and its bias cost about 11 uA of static current.
