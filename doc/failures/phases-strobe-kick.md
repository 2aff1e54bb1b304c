# Comparator reset in the middle of settling

The first phases block strobed the comparators with the clock delayed by 1 ns, so the strobe fell
about 32 ns into each pass. The StrongARM reset then kicked the sample bus by about 60 mV in
common mode and 7 mV differentially while the new residue was settling onto it. The settle bench
went from 22 to 26 ns without the comparators to 34 to 37 ns with them.

The strobe is now the window from the 1 ns tap to the 6 ns tap. The comparators reset as the new
configuration closes, when the residue has only started to move, and the SR latches on their
outputs keep the decisions until the configuration register has taken them at 5.5 ns.
