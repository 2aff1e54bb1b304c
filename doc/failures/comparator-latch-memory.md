# Comparator favouring its last decision

With the NOR latch driven straight from the StrongARM latch nodes, a 1 mV decision following one of
the other sign came out wrong. The input load of a NOR gate depends on the state of its other input,
so the two latch nodes carried different capacitance after each decision.

Each latch node now drives a kit inverter, and the inverters set a NAND latch. Both latch nodes see
the same load whatever the stored state, and the inverter inputs rest low between strobes.
