# Untrimmed offset too close to the trim reach

The first converter's untrimmed offset, from 20 fixed seeds of the trim bench at tt, had a mean of
−0.76 LSB and a 3σ range of −6.75 to +5.24 LSB, against a measured reach of about ±6.6 LSB. The
residue stage carried nearly all of it: the held value varied by about 0.7 mV rms, the first
residue by about 9 mV rms.

A 100-seed mismatch run of the ota alone, in unity feedback, gave an input offset of 4.31 mV rms.
Runs with one device group at four times its area split it into the input pair (about 3.1 mV),
the folding sinks (2.0 mV), the top sources (1.5 mV) and the CMFB devices (1.3 mV). The pair is
lvt at 16/1 per side, and its sinks were 24/2.

The pair is now 32/1 per side (nf = 4) and the sinks 24/4 with their replica at 4/4. The ota's
offset fell to 2.9 mV rms over the same 100 seeds. Three knock-on effects were met and mended:

- The larger pair raised gm1 by about 28%, and the reset phase margin at ff_cold fell to 53°
  (see the note on the reset phase margin).
- The trim step fell to 0.374 LSB, a reach of ±5.6 LSB. The trim master went from 32 to 26
  unit fingers, which gives 0.787 mV at the ota input at tt, about 0.40 LSB at the converter.
- Sinks at 48/4 had first been tried; their drain capacitance on the fold nodes cost phase
  margin, and 24/4 gives the same offset for the sinks' share at half the capacitance.

On the schematic, 20 seeds at tt then gave a 3σ range of −4.22 to +3.47 LSB, and the 200-seed
record is in the offset note of the design documents.
