# Output common mode of the folded first stage

With the fold sinks mirrored from nb and the vocm side of the CMFB pair moved to fp and fn, the
output common mode sat 20 to 50 mV below vocm. Two effects added up. The sinks run at the fold
voltage, about 0.35 V, and lost 5% of their current to channel-length modulation against the nb
reference, so the CMFB had to make up about 1.5 uA per side. The CMFB pair also ran unbalanced,
because its sense half drained into an nfet diode near 0.8 V and its vocm half into the fold nodes.

The sinks now copy one pb unit through a replica (Mrepp, Mrepc, Mreps) whose unit device sits at
the fold voltage behind a scaled cascode. The sinks then carry exactly the pb currents of the pair
and the top sources. The sense diode and its mirrors are lvt, which keeps M4 in saturation, and the
mirror ratio of 4/8.5 centers the output. The output common mode is within -3 to +9 mV of vocm at
tt, ss_hot, ss_cold and ff_cold, and within -8 mV at ff and 100 C.
