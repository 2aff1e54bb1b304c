# Static error at ss_cold

The static error of a conversion is its continuous error, formed from the decisions d1 to d7 and
the last residue, against the input; the stepped-input code error can only show it rounded to
whole codes. Row static_error holds it to 1 LSB at every corner, so that a level at a code centre
keeps half an LSB before it reads one code off.

ss_cold (ss, 1.71 V, 0 °C, high RC) is the corner with the largest static error. The figures below
come from one run of the convert bench at ss_cold (`signoff sim signoff/adc8.toml convert --corner
ss_cold`) on commit d335f53, with the ota and mdac from their extracted layout, and from one run of
track_hold_tb at ss_cold. A straight line through the static errors of the 13 in-range levels
splits them into an offset, a gain error and what is left over.

| term | measured at ss_cold | at −0.49 V | from |
|---|---|---|---|
| code mapping (transitions a quarter LSB low) | +0.25 LSB | +0.25 LSB | design |
| analog offset, trim code 00000 | +0.03 LSB | +0.03 LSB | line fit |
| track-and-hold gain, held value | 0.99795 (−0.205 %) | +0.26 LSB | track_hold_tb |
| on-chip reference (vrefp − vrefn) | 0.49974 V (+0.05 % of converter gain) | −0.07 LSB | convert |
| residue stage: capacitor ratio, coupling in the drawn array, finite ota gain | −0.18 % | +0.23 LSB | line fit less the two terms above |
| left over after the line (pedestal curvature, decision-dependent residue errors) | up to 0.23 LSB | | line fit |
| sum of the linear terms at −0.49 V | | +0.70 LSB | |

The largest measured static error is +0.62 LSB, at −396 mV; at −490 mV it is +0.59 LSB. The margin
to the 1 LSB row is 0.38 LSB, above the 0.25 LSB at which the largest term would have been cut. The
gain terms, not the offset, carry the error at the ends of the range. On the schematic the same
run gave a gain error of −0.18 %, the track-and-hold's alone, so the drawn residue stage added
about −0.16 %.

## After the reset coupling was balanced

The drawn stage's share came from the ota reset switch in the mdac, whose drops coupled about 2 fF
from each output to its own summing node in parallel with Cf, and from top-plate lanes that
crossed one summing node and not the other (mdac reset coupling note). Both are balanced now, and
each pair's Cs/Cf reads within 0.073 % of 1.000 at every corner (row pair_ratio). In the CI run of
commit fce6b06 the largest static error at ss_cold is +0.457 LSB, at −490 mV. A straight line
through its 13 in-range levels gives a gain error of −0.25 % (the track-and-hold's −0.2 % is now
most of it), an offset of +0.17 LSB with the mapping's quarter LSB in it, and at most 0.03 LSB left
over, where 0.23 LSB had been. The other corners read +0.27 (tt), +0.32 (ss_hot) and +0.44 LSB
(ff_cold) at most, so the row keeps more than half an LSB of margin everywhere.
