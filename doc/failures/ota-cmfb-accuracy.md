# Output common-mode error of the CMFB

With only the vocm side of the CMFB pair feeding xp and xn, the output common mode sat 15 to
25 mV above vocm (tt to ss_cold). The input pair's tail runs with about 0.55 V across it, so it
delivers a few percent less than its pb reference, and the CMFB pair had to unbalance by that
error to make up the missing 2 uA per side.

The sense side's current is now mirrored through an nfet diode, and half of it is taken from each of xp
and xn. Both halves of the pair then act on the first stage, which doubles the CMFB gain, and the
first-stage loads drop to three nb units. The output common mode is now within 3 to 6 mV of vocm
at every corner. The CMFB crossover rose from about 24 to 42 MHz at tt, with at least 75 degrees
of margin.
