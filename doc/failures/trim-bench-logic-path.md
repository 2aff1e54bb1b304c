# Trim bench lost its logic in a clone with capitals in its path

The first CI run on a fresh clone failed every trim and threshold run, with "a decision fired on a
zero input" and a held value that did not follow the input. The converter had never left reset,
because the trim bench writes its own decks and kept the logic image's path from spice/adc8.spice
in d_cosim's sim_args, and ngspice lowers the case of that path. The clone's temporary folder had
capitals in its name, so Icarus found no image. In the work tree the path was all lower case.

Each trim run now links the image into its run folder and names it there as ./adc8_logic.vvp,
which is what signoff does for the decks that it writes. A clone under a folder with capitals in
its name was run once with the untrimmed bench, and read the same offset as the work tree.
