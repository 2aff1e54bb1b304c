# Follower deep n-well junction as a kit diode

The follower's p-well to deep n-well junction was first added to the track_hold schematic as the
kit's parasitic diode (sky130_fd_pr__model__parasitic__diode_pw2dn, 408 µm² and 82 µm, from the
follower's drawn size estimate). The track_hold bench at ss_cold then found an operating point
with both outputs at 1.93 V, above the 1.71 V supply, and its transient aborted.

The junction is now a 130 fF capacitor from each output to vdd, which is what that diode model
gives at the 1.2 V reverse bias of normal operation. It stays an estimate until the
track-and-hold is drawn.
