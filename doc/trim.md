# Offset trim

The trim injects a current into the first-stage nodes of the ota. trim4 gives the polarity and
trim3..0 the magnitude, and 00000 injects nothing. One step moves the converter offset by about
0.4 LSB (0.82 mV at the ota input at tt, which reaches the converter input as Vos/β). The unit current is
vocm across a res_high_po string matched to the bias resistor, so the step holds over temperature.
The code is set once, on the tester at 27 °C and 1.8 V, and the part then runs with it at every
supply and temperature.

## Tester procedure

adc8/trim.py holds the procedure as the tester runs it.

1. For each of the codes 0, +15 and −15, apply a DC staircase from −16 to +16 LSB in quarter-LSB
   steps, take 16 conversions a level, and find the input at which half of the codes reach 128.
   The offset is how far that transition lies below zero.
2. Treat each half of the trim range as a straight line through the code-0 offset and the offset
   at its end, and take the code nearest zero offset on the half that moves toward zero. Codes
   beyond the reach clamp at ±15.
3. Measure the offset once more at the chosen code and log it with the three search points.

The search needs no sign convention for the trim, so it converges from offsets of either sign
and with either polarity of the injection. A trim that does not move the offset, or moves it the
same way at both ends, stops the procedure with an error.

| step | conversions | time at 2 MS/s |
|---|---|---|
| one offset (129 levels of 16) | 2064 | 1.0 ms |
| search and check | 8256 | 4.1 ms |

## Trim bench

The trim bench runs the same search on transistors with fixed-seed mismatch, at most four short
runs a sample. Each run is the whole converter, comparators and logic included, with a zero input
at 27 °C and 1.8 V and the corner's process. A staircase of codes would take far too long in
transistors, so the run reads the offset from analog nodes instead:

- held, the track-and-hold output that pair A samples, carries the front-end offset at full weight,
- r1 and r2, the first two residues with d1 = d2 = 0, give the errors that pairs A and B add on
  their passes (e_A = r1 − 2·held, e_B = r2 − 2·r1),
- the pairs alternate over the seven amplifying passes, so the error of pass k reaches the input
  divided by 2^k, and the offset is held + Σ e_k/2^k, plus the quarter LSB by which the code
  mapping puts every transition below the ideal one.

A first residue alone cannot stand for the converter offset, because the front end and the
residue stage carry different weights over a conversion. During design, one tt mismatch sample
with a first-cut track-and-hold read +5.276 LSB from the two residues and +5.272 LSB from the same
conversion carried over all eight passes (d1 to d7 at their weights plus r7), both at code 0. The
equivalence on an ideal stage with known errors is a unit test (tests/test_trim.py). The chosen
code is then applied at the corner's supply and temperature and the offset measured the same way.
