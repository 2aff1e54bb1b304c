# Recovery from an over-range conversion

With the ota and mdac extracted, the convert bench read 3 LSB high at ss_cold (and 1 LSB low at
ff_cold) on the level that follows the −0.52 V level, 20 mV beyond full scale. Beyond full scale
every decision is −1, the residue doubles its excess on each pass, and by pass 6 the ota sits at
its rails: outp at 10 mV, outn at 1.7 V, xp at vdd and xn at 0.33 V. The pass-1 reset of the next
conversion then shorts each output to its own input, so the input pair stays steered and xp can
only fall at about 20 V/µs. At the end of pass 1 the outputs still differed by 39 mV, and the first
residue carried a 17 mV error.

Shorting only the ota outputs together in early pass 1 was tried first. It balanced the pair, but
with no differential drive left xp and xn stayed apart and both outputs fell to ground. An nfet
(2/0.15 µm) now joins xp and xn, and a transmission gate joins the outputs, while phases' clr is
high (from the reset closing, about 6 ns into pass 1, to the falling clock edge); the plain reset
then has the second half of the pass to store the offset. The first residue after an over-range
conversion is now within 0.4 mV of ideal at ss_cold, and the converter reads at most 1 LSB off at
every level at ss_cold and ff_cold. The reset load keeps 63.8° at ff_cold, and the clear phase is a new common-mode load
of the loop bench.
