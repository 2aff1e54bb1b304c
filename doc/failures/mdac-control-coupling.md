# Residue offset of the drawn mdac

The first extracted mdac gave a residue error of about +7 mV on a full-scale settle case and
+1.39 LSB of untrimmed offset at tt, where the schematic gives +0.25 LSB (the code mapping's
quarter LSB). Pair A's first residue at zero input read +6.0 mV and pair B's error +1.4 mV.

Three layout causes were found by removing classes of extracted capacitance from a copy of the
netlist, one at a time, and rerunning the untrimmed offset:

- The summing-node tracks ran the length of each switch bank beside moving nets, with 14.5 fF
  from outp to sumn and 14 fF from sump to sumn.
- The gate-control tracks ran on metal 1 directly under the metal-3 channel, so rst_b lay under
  bot_ap and coupled 0.8 fF into it while the node floated.
- The n side of each pair used the mirror image of the p side's column order, which put the
  a_amp gate drop beside bot_an's drop on one side only (0.55 fF against 0.05 fF).

The channel now orders its tracks so that the list reads the same with p and n swapped, with
every summing-node and bottom-plate track between static nets, the control tracks run between
the channel and the bank, and the n columns repeat the p columns' order with a gap between the
groups. The untrimmed offset of the extracted converter at tt is now +0.30 LSB, with the first
residue within 0.01 mV of zero.
