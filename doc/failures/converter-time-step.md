# The converter's time step

CI on a clean clone failed after 2326 s: the convert deck at tt had not finished after its 25
minutes, so convert_typical, convert, power, vref_on_chip and static_error gave no value, and the
tools took 243 minutes of CPU against the 200 the project allows. On the work machine the same run
took 1146 s at tt, up from 967 s before the ota and mdac gained their clr devices, and every one of
its time points costs about 20 ms of BSIM4 evaluation over some 1500 transistors.

Cause: the logic's d_cosim device is an XSPICE A device, and with one in the deck ngspice cuts its
truncation-error tolerance trtol from 7 to 1 ("Reducing trtol to 1 for xspice 'A' devices" in
every converter log). That takes about two and a half times the time points of the analog default.

ngspice's `set xtrtol=N` sets the tolerance instead. Each setting was run on one held input, from
reset, at tt, 27 C and 1.8 V, against a reference with trtol = 1, reltol = 1e-4 and a 20 ps
largest step (15776 time points):

| trtol | time points | held at -197.27 mV | error | held at -123.05 mV | error |
|---|---|---|---|---|---|
| reference | 15776 | -197.674 mV | | -123.482 mV | |
| 1 | 2042 | -197.661 mV | 0.013 mV | -123.487 mV | 0.005 mV |
| 2 | 1519 | -197.670 mV | 0.004 mV | -123.456 mV | 0.026 mV |
| 3 | 1273 | -197.573 mV | 0.101 mV | -123.433 mV | 0.049 mV |
| 7 | 857 | -197.324 mV | 0.350 mV | -123.247 mV | 0.235 mV |
| 7, 0.2 ns largest step | 1566 | -197.446 mV | 0.228 mV | -123.356 mV | 0.126 mV |

The error at 7 grows with the input (about 0.18% of it), so it is the tracking of the held input
at the hold edge, not a fixed offset. At zero input it vanishes: three trim samples at tt gave
offsets of -0.053, +1.044 and -0.141 LSB at trtol = 1 and -0.058, +1.040 and -0.144 LSB at 7.

Fix: the convert deck and the trim runs run at trtol = 3, and the trim runs also at a 2 ns print
step, which caps the time step (their offsets stay within 0.005 LSB of trtol = 1 at 0.5 ns). The
threshold bench runs at trtol = 2 and 0.5 ns, because its comparator decides 0.5 mV from the trip
point: a clean-clone run at trtol = 3 and 2 ns read d1 = +1 at a held +124.06 mV, where trtol = 2
and 0.5 ns read 0 and put the trip at +124.58 mV, so the bisection found no change across its
bracket. A first clean-clone run with the trim runs at 7 lost one
sample: at ss, 27 C and 1.8 V (the tester search of ss_hot sample 4) the phases register stepped
to the pass-2 configuration 5 ns after the falling clock edge of pass 1, with the ota out of reset
and pair A still on the bus, so the ota ran to the rail and the bench stopped on a decision at
zero input. The same deck at trtol = 1, 2 and 3 keeps pass 1 whole and reads an offset of +1.3114,
+1.3115 and +1.3087 LSB. XSPICE's own cut to 1 is there for such digital edges, so 7 is used nowhere. The
convert deck's setting was chosen on the whole stepped input at tt (one run each, extracted ota
and mdac; static error of levels 2 to 14 in LSB):

| trtol | analysis time | codes | static error, levels 2 to 14 | worst | power |
|---|---|---|---|---|---|
| 1 | 1146 s | all right | +0.216 +0.286 +0.243 +0.104 +0.364 +0.386 +0.287 +0.319 +0.337 +0.312 +0.173 +0.055 -0.172 | 0.3857 | 1.0579 mW |
| 2 | 672 s | all right | +0.291 +0.348 +0.272 +0.111 +0.364 +0.386 +0.284 +0.319 +0.332 +0.314 +0.199 +0.025 -0.236 | 0.3863 | 1.0578 mW |
| 3 | 539 s | all right | +0.180 +0.265 +0.282 +0.143 +0.378 +0.389 +0.253 +0.315 +0.299 +0.282 +0.163 +0.075 -0.140 | 0.3892 | 1.0584 mW |
| 7 | 359 s | all right | +0.325 +0.409 +0.337 +0.179 +0.099 +0.375 +0.207 +0.294 +0.130 +0.208 +0.070 -0.050 -0.289 | 0.4085 | 1.0597 mW |

At 2 and 3 each level stays within 0.075 LSB of trtol = 1, which is about how far 1 and 2 differ
from each other; at 7 one level moves by 0.27 LSB. 3 halves the deck's time and moves the static
error row's figure by 0.004 LSB, well inside its 1 LSB. The clean-clone run of the convert deck at
3 met every converter row at every corner, in 12 minutes a corner with the machine fully loaded.
