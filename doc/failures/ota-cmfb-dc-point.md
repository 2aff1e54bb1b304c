# Switched-capacitor CMFB without a DC operating point

The planned CMFB stored the level shift between the output common mode and the control gate on
the sense capacitors, refreshed between vocm and nb. Its control node touches only capacitors and
switch junctions. In a small ngspice deck with such a gate node, .op fell back to gmin stepping
and left the node at an arbitrary 14 mV, and .ic did not reach the operating point of .ac. The
output common mode depends on that node through two high-gain stages, so no .op, .ac or .noise
bench would have had a meaningful operating point. Holding the clocks in any static phase does not
help, because the refresh sets the charge only when it switches.

The CMFB was changed so that its sense node cms sits at the output common mode itself. The refresh
capacitors are emptied on cmfb2 and put across the sense capacitors on cmfb1, and an lvt pfet
pair compares cms with vocm and acts on xp and xn. Two 0.42/20 um lvt pfets from the outputs to
cms (5 Mohm at ff and 100 C, over 100 Mohm at ss_cold) define the same DC point as the refresh.
With cmfb1 held high every small-signal bench finds the regulated point, and the leak is open
from about 150 kHz up, far below the CMFB crossover.
