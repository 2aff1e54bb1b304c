# Decisions lost to the simulator tolerance

At ff_cold the comparator bench decided 1 mV inputs the wrong way, every time, and a trip-point ramp
showed 7 mV of false hysteresis. The preamplifier outputs sit near 0.9 V during the strobe, so the
default reltol of 1e-3 allows an error as large as the signal, and a 0.2 ns print step made it
worse. With reltol=1e-4 and a step of 0.1 ns or less the decisions are right and the trip point
agrees with a 0.05 ns run to 0.01 mV. The comparator benches set reltol=1e-4, and any bench that
decides near a threshold needs the same.
