# Trim step short of 0.4 LSB

With the trim master at 39 unit fingers, one trim step moved the converter offset by about
0.325 LSB (0.673 mV at the ota input at tt), so the ±15 codes reached only ±4.9 LSB. A first trim
bench run of four seeds already showed untrimmed offsets down to −4.2 LSB, and the untrimmed
spread of the plan (σ near 1.8 LSB) needs the full ±6 LSB of reach.

The master now has 32 fingers, which raises the unit current by 39/32. ota_open gives a step of
0.819 mV at tt (0.789 mV at ss and 0.853 mV at ff, 1.89 V), about 0.4 LSB at the converter input,
and the drift from 27 °C to 0 °C and 100 °C stays within −2.3% to +0.7%.

After the input pair grew to 32/1 against the untrimmed spread, gm1 rose and the step fell to
0.374 LSB, a reach of ±5.6 LSB over 20 seeds at tt. The master now has 26 fingers, and ota_open
gives 0.787 mV at tt, about 0.40 LSB at the converter.
