# Trim reference amplifier output range at ff, 1.89 V and 100 C

The first reference amplifier took its output from the drain of its lvt input device, so vg could
rise only to about vocm plus one lvt threshold. At ff and 100 C that is about 0.7 V, while the hvt
master at 1.89 V needs vg near 0.87 V. The output device went into triode, the loop gain fell from
about 200 to 13, vfb sat 36 mV above vocm and the trim step grew by 10% from 27 to 100 C.

The amplifier is now a current-mirror OTA. Both halves of the lvt pair load nfet diodes, and vg is
driven by a pfet mirror from one side and an nfet mirror from the other, so it can swing from about
0.2 V to vdd minus 0.3 V. vfb now stays within 3 mV of vocm at every corner and temperature, and
the step drifts by -2.4 to +0.8% from 27 C to 0 and 100 C at all four corners.
