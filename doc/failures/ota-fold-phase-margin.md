# Phase margin lost to the fold pole

The cascode source node adds a pole, and with 1 um cascodes the reset load (unity feedback, 185 MHz
crossover at ff_cold) lost about 10 degrees. The differential margin fell to 54 degrees there, and a
larger zero resistor helped the amplify loads but made the reset load worse.

The cascodes are now 6/0.35, which puts the fold pole near 2 GHz, and the second stage runs at 12 pb
units instead of 10, which moves its output pole up. The Miller capacitor is 247 fF and the zero
resistor 3.6 kohm, to keep GBW near 100 MHz at ss_hot. The smallest differential margin is 63.5
degrees (ff_cold, reset) against 64.3 before, and the common-mode margin is at least 71 degrees.
