# Follower gain

The first follower, an nfet_01v8_lvt with its body on its source, its drain on vdd and a sink of
nb units (4/2 um at the reference density), had a gain of about 0.985. Half of the loss came from
the follower's own output conductance, since its drain-source voltage moved with the signal, and the
rest from the sink's output conductance. At ss_cold the sink also left saturation below 0.25 V.

A native nfet_03v3_nvt follower from the hold node now drives the follower drain, so the
drain-source voltage stays near 0.6 V and moves by about a tenth of the signal. The sinks are copied
from one nb unit into a local 32/8 um diode at half the density, which keeps them saturated down to
0.23 V and lowers their conductance. The tracked gain is now 0.9965 to 0.9969 at every corner, and
the held gain is 0.9976 to 1.0013, because the switch charge adds a pedestal that grows with the
signal.
