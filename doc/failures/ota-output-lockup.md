# OTA output lockup with the input pair cut off

The first loop bench found a second operating point, at tt without any remedy and again at ss_hot
with a weak one. Both outputs sat between 1.4 V and vdd, the sum nodes followed them through the
unity-gain DC path (the one that reset closes), and the pfet input pair was cut off with its tail
at vdd. The first-stage loads then held xp and xn low, so the second stage could not pull the
outputs down, and the CMFB pair could inject only half of what the loads sink. The same state
could follow power-up if the outputs rise while the reset switches are closed.

An nfet follower now runs from the tail node to each first-stage node. In normal use its
gate-source voltage is the tail minus xp, about 0.5 V, and it leaks at most 0.2 uA. When the tail
rises to vdd it lifts xp and xn until the second stage conducts and the loop recovers. A 2/1 um
device was too weak at ss_hot, so the followers are 10/0.5 um. The loop and startup benches now
find the normal operating point at every corner.

## Lock-up bench

The lockup bench holds the residue stage in its pass-1 reset at full supply, with the bias, the
ladder and the track-and-hold around it and the CMFB clocks running. Both outputs are clamped to vdd
through 100 ohm until 20 ns, which puts the stage in the state above: sum nodes at the outputs, pair
cut off, tail at vdd. The bench reports the time from the release until the output common mode
stays within 5% of vocm. A stage still outside that band after 1 µs of the 2 µs run reads 1000.
Row ota_lockup_recovery holds it to 1 µs at every corner, and the planted fault that leaves the
followers out is aimed at this row. The startup rows keep their own bench.

From `signoff sim` of the lockup bench at each corner, on the working tree that became the commit
adding it (extracted ota and mdac), and on a copy with the fault patch applied:

| corner | followers in | followers left out |
|---|---|---|
| tt | 0.392 µs | 1000 (common mode +1300 mV, tail 1.80 V) |
| ss_hot | 0.425 µs | 1000 (+1210 mV, tail 1.71 V) |
| ss_cold | 0.427 µs | 1000 (+1210 mV, tail 1.71 V) |
| ff_cold | 0.387 µs | 1000 (+1390 mV, tail 1.89 V) |

With the followers the outputs fall through vocm within 30 ns and the CMFB then brings the common
mode from about −400 mV back into its band (ss_cold). Without them the stage stays locked for the
whole run. A run takes about 20 s of CPU time at a corner, against about 2 minutes for the three
supply cases of the startup bench.
