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
