# Offset trim

The trim injects a current into the first-stage nodes of the ota. trim4 gives the polarity and
trim3..0 the magnitude, and 00000 injects nothing. One step moves the converter offset by about
0.43 LSB (0.82 mV at the ota input at tt, which reaches the converter input as Vos/β). The unit current is
vocm across a res_high_po string matched to the bias resistor, so the step holds over temperature.
The code is set once, on the tester at 27 °C and 1.8 V, and the part then runs with it at every
supply and temperature.

## Tester procedure

adc8/trim.py holds the procedure as the tester runs it. An offset is read by applying a DC
staircase from −16 to +16 LSB in quarter-LSB steps, taking 16 conversions a level and finding the
input at which half of the codes reach 128. The offset is how far that transition lies below zero.

1. Read the offset at codes 0 and +15. The straight line through them gives the step of the
   + half of the trim range.
2. If that line moves the offset toward zero, measure the code it puts nearest zero offset,
   clamped at +15.
3. Otherwise read the offset at −15, take the step of the − half from the line through codes 0
   and −15, and measure the code that line puts nearest zero offset, clamped at −15.
4. If that offset is outside ±0.5 LSB, measure the next code toward zero offset, in the direction
   the line gives, for up to three codes. The walk stops at the first offset inside ±0.5 LSB.
5. Take the measured code with the smallest offset.

The search needs no sign convention for the trim, so it converges from offsets of either sign
and with either polarity of the injection. The line lands within half a step on a trim that is
straight, whatever its step, so a part that the + half corrects costs three offsets and one that
needs the − half costs four. With offsets of either sign equally likely, that is 3.5 offsets on
average. The count is lower where the estimate is a code already read, at 0 or at either end.
The walk is needed only where the trim bends, for example at a step error at the magnitude carry
between codes 7 and 8, which the line spreads over the whole half.

A part that cannot be trimmed stops the procedure with a TrimError, which names the best code
measured and its offset. This happens when:

- a half that is read moves the offset by less than 1 LSB (the trim does not move),
- both halves are read and move the offset in opposite directions (the trim is not monotonic),
- the walk reaches ±15 outside ±0.5 LSB (the offset is outside the reach),
- two neighbouring codes lie on either side of the band (the trim steps over it),
- three neighbours pass without an offset inside ±0.5 LSB.

A part that the + half corrects is never read on the − half, so a fault confined to that half
passes. Such a part never applies a code from it.

| step | offsets | conversions | time at 2 MS/s |
|---|---|---|---|
| one offset (129 levels of 16) | 1 | 2064 | 1.0 ms |
| part corrected by the + half | 3 | 6192 | 3.1 ms |
| part that needs the − half | 4 | 8256 | 4.1 ms |
| longest walk | 7 | 14448 | 7.2 ms |

## Command line

`python3 -m adc8.trim RECORD` replays the procedure on a tester record. It prints each code tried
with its offset in the order measured, then the chosen code, on stdout:

```
code +0 offset -3.083 LSB
code +15 offset +3.292 LSB
code +7 offset -0.083 LSB
chosen code +7 offset -0.083 LSB
```

The record is CSV with the header line `trim_code,level_lsb,code` and one conversion a row, in
any order. Every trim code in the record must have at least 16 conversions at each of the 129
staircase levels, and all of them are used. A record normally holds only the codes the procedure
tried, and a code it asks for that the record lacks is an error.

| column | values | content |
|---|---|---|
| trim_code | integer, −15 to +15 | trim code applied |
| level_lsb | −16 to +16 in steps of 0.25 | DC input in LSB |
| code | integer, 0 to 255 | output of one conversion |

| exit status | result | output |
|---|---|---|
| 0 | part trimmed | codes tried and chosen code on stdout |
| 1 | part cannot be trimmed | codes tried and the reason with the best code and its offset on stderr |
| 2 | record missing, short or garbled, or without a code the procedure asks for | message on stderr |

## Trim bench

The trim bench runs the same search on transistors with fixed-seed mismatch: three short runs
for a sample that the + half corrects, four for one that needs the − half, up to three more
where the neighbours are needed, and one more away from the tester. Each run is the whole
converter, comparators and logic included, with a zero input at 27 °C and 1.8 V and the corner's
process. A staircase of codes would take far too long in transistors, so the run reads the offset
from analog nodes instead:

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
A sample that the search cannot trim is reported in the bench's log, and its best code is still
judged at the corner.
