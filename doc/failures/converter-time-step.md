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

## Run lengths, the step cap and the operating point

With trtol at 3 (2 in the threshold bench), the converter runs still took most of CI's CPU time.
We looked at where a run spends its time points and cut only the points that no figure reads.

A trim run (tt sample 2, code 0, 27 C, 1.8 V) takes 1004 time points, 760 of them accepted, with
5281 Newton iterations in the transient and 939 in the operating point. The points crowd the clock
edges. In a period of the convert deck about 110 fall in the 7 ns after the rising edge and 70 in
the cmfb2 pulse after the falling edge, and the step sits at its cap between them, where a point
costs about two iterations. The direct
operating point never converges, not with itl1 = 1000 and not from nodesets taken from another run
of the sample, so every run starts dynamic gmin stepping, which begins again from zero. Some runs
(tt sample 1 at code 0) then fall back to true gmin stepping.

### Changes

| runs | before | after |
|---|---|---|
| convert deck | 0.5 ns print step, which caps the time step | 2 ns |
| trim runs | stop at 214.75 ns, 2 ns after the edge that ends pass 3 | stop at 212.4 ns, 0.15 ns after the last reading and before that edge |
| threshold, bisection runs | stop at 152.25 ns, d1 read before the edge that ends pass 2 | stop at 99.75 ns, d1 read 10 ns after the edge that starts pass 2 |
| threshold, trip runs | stop at 652.25 ns, code read half a period after valid | stop at 599.75 ns, code read 10 ns after valid |
| threshold, bracket | ±1.5 mV, five bisections | ±0.75 mV, moved once toward the trip out to ±1.5 mV, then bisected to the same 0.094 mV |
| every converter run | direct operating point tried first | noopiter |
| lock-up fault | reruns the startup bench | reruns the lockup bench (note "OTA output lockup with the input pair cut off", section Lock-up bench) |

The phases register holds d1 from 5.2 ns after the edge that starts pass 2 until pass 3, at the
trip point as well (all 16 runs of the threshold bench at tt). The code and valid change within
0.2 ns of their edge. Readings are now taken a whole number of periods after the sampling edge,
because the clock edges of every run lie within 0.006 ps of that grid, and a reading outside the
record is refused, since interpolation would silently hold its last sample.

The bracket change keeps the threshold bench on the same grid of inputs. A bracket of ±0.75 mV
bisected four times meets the same points as one of ±1.5 mV bisected five times, and a first
bracket that misses the trip is moved to the half that holds it. Every search within reach then
takes six decisions instead of seven.

### Equivalence

Each comparison below is between `signoff sim` of the parent commit 36746ca and of the working
tree that became this commit, or, where marked, between scratch copies of one run folder with
only the changed line edited. Extracted ota and mdac throughout.

Convert deck, static error of levels 2 to 14 in LSB (the four corners):

| corner | step | codes | static error, levels 2 to 14 | worst | power | vref_chip_min |
|---|---|---|---|---|---|---|
| tt | 0.5 ns | all right | +0.181 +0.293 +0.283 +0.141 +0.379 +0.392 +0.257 +0.317 +0.300 +0.276 +0.162 +0.068 -0.137 | 0.3917 | 1.0580 mW | 0.49971 V |
| tt | 2 ns | the same | +0.183 +0.295 +0.284 +0.144 +0.377 +0.390 +0.183 +0.299 +0.305 +0.283 +0.168 +0.075 -0.137 | 0.3897 | 1.0581 mW | 0.49971 V |
| ss_hot | 0.5 ns | all right | +0.359 +0.408 +0.324 +0.169 +0.362 +0.346 +0.192 +0.258 +0.241 +0.178 +0.044 -0.071 -0.300 | 0.4077 | 1.0017 mW | 0.49975 V |
| ss_hot | 2 ns | the same | +0.319 +0.410 +0.326 +0.169 +0.360 +0.346 +0.193 +0.257 +0.238 +0.176 +0.041 -0.073 -0.303 | 0.4104 | 1.0020 mW | 0.49975 V |
| ss_cold | 0.5 ns | level 2 one high | +0.621 +0.636 +0.511 +0.319 +0.489 +0.431 +0.221 +0.329 +0.288 +0.213 +0.015 -0.140 -0.421 | 0.6363 | 0.7794 mW | 0.49974 V |
| ss_cold | 2 ns | the same | +0.624 +0.636 +0.514 +0.311 +0.488 +0.431 +0.228 +0.329 +0.286 +0.211 +0.014 -0.143 -0.415 | 0.6361 | 0.7792 mW | 0.49974 V |
| ff_cold | 0.5 ns | all right | -0.038 +0.183 +0.154 +0.034 +0.344 +0.413 +0.349 +0.356 +0.396 +0.405 +0.301 +0.207 -0.036 | 0.4127 | 1.3015 mW | 0.49967 V |
| ff_cold | 2 ns | the same | -0.032 +0.179 +0.154 +0.031 +0.343 +0.413 +0.380 +0.356 +0.392 +0.404 +0.309 +0.204 -0.032 | 0.4129 | 1.3017 mW | 0.49967 V |

The ss_cold and ff_cold rows at 2 ns come from scratch copies (noopiter and the step edited), and
a scratch rerun at 0.5 ns reproduced the sign-off run to the last digit. The codes, and with them
model_diff_lsb, are the same at every corner. Every level stays within 0.075 LSB of the 0.5 ns
run, the spread we already accept between trtol 1, 2 and 3, and the worst level within 0.003 LSB.
The largest move is level 8 at tt (0.074 LSB): its r6 lies 1.8 mV above the upper threshold, d7
reads +1 at 0.5 ns and 0 at 2 ns, and the remaining pass takes the other branch of the redundancy.
A 1 ns step moved that level by 0.020 LSB and saved 8% of the Newton iterations at tt, against
11.5% at 2 ns.

Threshold bench at tt: the 12 runs that both versions make read the same held values to 0.1 µV and
the same d1, so the trip runs sit at the same inputs (+124.4844 and −124.4844 mV) and read codes
160 and 96, static errors +0.324 and +0.325 LSB and 0.0345 and 0.0346 mV from the trip point, as
before.

Trim bench, every sample of offset_trimmed and offset_trimmed_corners (20 at tt, 2 at each of
ss_hot, ss_cold and ff_cold): each search tried the same codes and chose the same code. Every run's
held value agrees to the 1 µV printed and its residues within 2 µV, and offset_lsb moves by at most
0.0002 LSB.

noopiter alone left a trim run's data file identical, byte for byte, at tt.

### Time

CPU time of one bench at one corner, user and system, from `/usr/bin/time` around `signoff sim`.
Each pair ran side by side on the 8-core work machine, which other runs shared, so the seconds
vary with its load. The counts of runs and accepted time points do not. The second trim run at
ff_cold followed the first instead, and the startup and lockup benches ran alone at different
times.

| bench | corner | before | after | runs | accepted time points |
|---|---|---|---|---|---|
| convert | tt | 836 s | 661 s | 1 | 35025 to 26954 |
| convert | ss_hot | 637 s | 540 s | 1 | 31017 to 22864 |
| threshold | tt | 581 s | 486 s | 16 to 14 | 18633 to 13572 |
| trim | tt, 20 samples | 1207 s | 1134 s | 65 | 48923 to 45826 |
| trim | ss_cold, 2 samples | 144 s | 135 s | 7 | 4753 to 4426 |
| trim | ff_cold, 2 samples | 180 s | 155 s | 8 | 6053 to 5634 |
| row of the lock-up fault | tt | 132 s (startup) | 22 s (lockup) | | |

The convert deck's transient at tt took 768 s of analysis before and 591 s after. Its cost follows
the accepted time points more closely than the Newton iterations (11.5% fewer), because each point
also carries the logic's events and the truncation check. The lock-up fault reruns its row at every
corner, and the lockup bench took 18 to 24 s at each, with and without the fault. A whole sign-off
run was not made, so CI's own total is not measured here.

### Tried and left out

- chgtol above its default of 1e-14 C sets most of the step near the edges: 2e-14, 5e-14 and 1e-13
  cut a trim run's time points by 38%, 60% and 69%. The offset moved by 0.007 and 0.015 LSB at the
  first two, and at 1e-13 both comparators fired on a zero input. Like trtol above 3, it loosens
  exactly the small digital nodes that XSPICE's own cut protects.
- bypass = 1 gave a decision on a zero input. method = gear took 68% more time points.
- itl4 = 30 and minbreak = 10 ps changed nothing. A 5 ns cap on the trim runs saved 3% of their
  iterations.
- gminfactor = 3 halved the operating point's iterations but moved the offset by 0.002 LSB,
  because floating plates settle wherever gmin stepping leaves them.
- Several runs of a sample in one ngspice session (alter, then tran again) do not work, since
  d_cosim cannot restart Icarus ("mismatched XSPICE/co-simulator input counts: 4/0").
