# Trim reference amplifier out of range at fast and hot

The trim current is vocm across a res_high_po string, forced by a small lvt-input amplifier that
drives the gate vg of the pfet master and of the DAC units. With standard pfets the step grew by
13% from 27 to 100 C at ff, 1.89 V. The master's gate-source voltage shrinks when fast and hot,
so vg rose above the amplifier's tail and its output device left saturation.

The master and the DAC units are now hvt pfets, which lowers vg by about 0.15 V. The step drifts
by less than 2% from 0 to 100 C at tt, ss (1.71 V) and ff at 1.71 V. At ff with 1.89 V it still
grew by about 10% at 100 C, which the trim_drift_hot row sees at the ff_cold corner's process and
supply. The amplifier's output range, not the master, was the limit there.
