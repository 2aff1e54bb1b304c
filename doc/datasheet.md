# adc8 datasheet

adc8 is an 8-bit, 2 MS/s analog-to-digital converter hard macro for the SKY130 process, intended for supply-droop and rail telemetry on a processor die. It is a redundant cyclic converter. A track-and-hold samples the differential input once a conversion, and one flip-around residue stage is then reused on eight passes of a 16 MHz clock. On each pass two StrongARM comparators at ±Vref/4 take a three-level decision, and the stage doubles the residue and subtracts the decision times Vref onto the other of two ping-pong capacitor pairs. The overlap of the decisions lets the correction logic absorb comparator offsets of up to ±Vref/4 on the lower comparator and from −Vref/4 to +Vref/8 on the upper one (Real-number model document, section Verification). A 5-bit current-injection trim on the ota input cancels the converter offset. It is set once on the tester at 27 °C and 1.8 V and then held at every supply and temperature.

## Features

- 8-bit resolution at 2 MS/s from a 16 MHz clock, one code every eight clock periods
- 1.0 Vpp differential input at 1.0 V common mode, full scale set by an external 0.5 V reference
- redundant three-level decisions, which absorb comparator offsets up to Vref/8 (62.5 mV)
- 5-bit offset trim with a tester procedure of about 4 ms a part
- one 1.71 to 1.89 V supply for the analog cells and the logic, 0 to 100 °C
- offset-binary output with a valid strobe, 9 clock periods of latency

## Pins

| pin | direction | level | function |
|---|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V | one supply for analog and logic |
| inp, inn | analog in | 1.0 V common mode, ±0.25 V each | differential input, 1.0 Vpp full scale |
| vrefp, vrefn | analog in | 0.75 V and 0.25 V | reference, Vref = vrefp − vrefn = 0.5 V |
| clk | digital in | 16 MHz, 50% duty | one pass a period |
| rst_n | digital in | | asynchronous reset, active low |
| trim[4:0] | digital in | static | trim4 polarity, trim3..0 magnitude, 00000 injects nothing |
| code[7:0] | digital out | | conversion result, offset binary |
| valid | digital out | | high for one clock period with each new code |

## Coding

The differential input vin = inp − inn spans −0.5 V to +0.5 V, so one LSB is 1 V / 256 = 3.906 mV. The code is offset binary and reads 128 at zero input. Every code transition lies a quarter LSB below that of an ideal quantizer, because the correction maps the sum of the decisions D to (D + 256)/2 rounded down, so an input within a quarter LSB below an ideal transition reads one code above an ideal quantizer. The offset figures below include this quarter LSB. At the four sign-off corners an input 20 mV beyond full scale (±0.52 V, the ends of the stepped input) reads the end code. At 100 °C and 1.89 V an input beyond full scale reads short of the end code, the further the larger the input, so a code short of the end does not show that the input stayed inside full scale. The conversion after an over-range one starts with the ota at its rails, and its second pass settles more slowly than the settling row states.

## Timing

A conversion takes eight clock periods (500 ns). The rising clk edge that ends pass 8 starts pass 1 of the next conversion and is its sampling instant. In pass 1 the ota is in reset and pair A takes the held input. Passes 2 to 8 amplify, with the pairs alternating. The track-and-hold resumes tracking about 6 ns into pass 2, once the configuration of pass 2 is registered, and tracks until the next sampling edge.

The code of a conversion appears at the rising edge that starts pass 2 of the next conversion, 9 periods (562.5 ns) after its own sampling edge, and holds until the next code. valid is high for the one period that follows. A receiver clocked by clk can take code at the rising edge at which valid reads high.

```
edge    0     1     2     3     4     5     6     7     8     9     10    11
        ┌──┐  ┌──┐  ┌──┐  ┌──┐  ┌──┐  ┌──┐  ┌──┐  ┌──┐  ┌──┐  ┌──┐  ┌──┐
clk   ──┘  └──┘  └──┘  └──┘  └──┘  └──┘  └──┘  └──┘  └──┘  └──┘  └──┘  └──┘
pass 8  │  1  │  2  │  3  │  4  │  5  │  6  │  7  │  8  │  1  │  2  │  3  │
sample  ▲ k                                             ▲ k+1
              ┌─────┐                                         ┌─────┐
valid ────────┘     └─────────────────────────────────────────┘     └───────
code  ══ k−2 ═╳══════════════════ code k−1 ═══════════════════╳ code k ═════
```

| parameter | value |
|---|---|
| clk frequency | 16 MHz, 50% duty (62.5 ns) |
| conversion time | 8 periods, 500 ns |
| sampling instant | rising clk edge that starts pass 1 |
| tracking window | from about 6 ns into pass 2 to the sampling edge, about 430 ns |
| latency | 9 periods, 562.5 ns from the sampling edge to the code |
| code and valid after a rising clk edge | within 5 ns (worst setup slack 2.727 ns, hold slack 0.182 ns in the logic flow) |
| rst_n change | at least 15 ns away from a rising clk edge |
| first valid code after reset | at the tenth rising edge after release |

Reset parks the sequencer in pass 8, so the first rising edge after release takes the first sample. The clock should run for at least one edge during reset, so that the first conversion holds its input at its own edge. Reset clears code and valid to 0, and valid never flags a partial conversion. The Logic document (section Reset) describes these conditions.

## Electrical characteristics

Conditions are the four sign-off corners and 20 fixed mismatch samples at tt:

| corner | process | vdd | temperature | resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 °C | typical |
| ss_hot | ss | 1.71 V | 100 °C | high |
| ss_cold | ss | 1.71 V | 0 °C | high |
| ff_cold | ff | 1.89 V | 0 °C | low |

Every figure in the table comes from one CI run of the sign-off (`signoff run signoff/adc8.toml`) on commit fce6b06. The column "from" says how each was obtained. Extracted layout means transistor simulation with the ota and mdac from their extracted layout and every other cell on its schematic. Model means the real-number model of the analog side around the RTL, with every parameter set from block runs at the same corner, as the Real-number model document describes in section Parameters from block runs. The model applies the kit's 3σ Cs/Cf mismatch to the two capacitor pairs in both directions, and its figures are those of the worse direction. Typ is the value at tt, and min and max are the least and greatest over the corners the row runs at, unless the conditions name samples. For the untrimmed offset, min and max are the mean less and plus three standard deviations over the samples. The limit is the sign-off limit of the row.

| parameter | conditions | min | typ | max | unit | limit | from |
|---|---|---|---|---|---|---|---|
| power, vdd and both reference pins | tt, converting | | 1.074 | | mW | ≤ 4 | extracted layout |
| code error, stepped input | 15 levels at code centres from −0.52 to +0.52 V | | 0 | 0 | LSB | ≤ 1 | extracted layout |
| static error, stepped input | the 13 levels inside full scale, continuous | | 0.267 | 0.457 | LSB | ≤ 1 | extracted layout |
| SNDR | 0.980 MHz sine at 0.998 of full scale, 4096 samples | 49.00 | 49.26 | 49.40 | dB | ≥ 45 | model |
| SFDR | the same records, worse direction | | 69.8 | | dB | | model |
| ENOB | the same records, worse direction | | 7.89 | | bit | | model |
| DNL, largest magnitude | code density, 620000 samples of a sine at 1.02 of full scale | | 0.134 | 0.134 | LSB | ≤ 0.8 | model |
| INL, largest magnitude, end point | the same records, worse direction | | 0.126 | | LSB | | model |
| model against transistors | stepped input, largest code difference | | | 0 | LSB | ≤ 1 | model, extracted layout |
| input-referred noise | .noise and sampling kT/C, an estimate | 0.103 | 0.118 | 0.123 | LSB rms | ≤ 0.3 | extracted layout |
| offset, trim 00000 | tt, 20 samples | −4.60 | | +4.51 | LSB | ±6 | extracted layout |
| offset, trimmed | tt, 20 samples | −0.157 | | +0.285 | LSB | ±0.5 | extracted layout |
| offset, trimmed at 27 °C and 1.8 V, run at the corner | ss_hot, ss_cold and ff_cold, 2 samples each | −0.090 | | +0.157 | LSB | ±0.5 | extracted layout |
| trim step change, 27 °C to 0 °C | | +0.81 | | +0.94 | % | ±5 | extracted layout |
| trim step change, 27 °C to 100 °C | | −3.91 | | −3.15 | % | ±5 | extracted layout |
| residue settling to 0.25 LSB | full-scale residue after an in-range conversion, from the amplify edge | 15.0 | 19.4 | 29.8 | ns | ≤ 40 | extracted layout |
| ota phase margin, differential | smallest over the amplify A, amplify B and reset loads | 72.3 | 74.1 | | ° | ≥ 60 | extracted layout |
| ota phase margin, common mode | the same loads | 81.4 | 83.1 | | ° | ≥ 60 | extracted layout |
| Cs/Cf of each pair, from 1.000 | pair A in passes 2 and 4, pair B in passes 3 and 5 | | 0.056 | 0.073 | % | ≤ 0.1 | extracted layout |
| bias start-up | 10 µs supply ramp, currents within 5% | | | 0 | µs | ≤ 10 | extracted layout |
| start-up | 1 µs supply ramp, every block within 5% | | | 1.13 | µs | ≤ 10 | extracted layout |
| recovery from a brown-out | 1 µs dip to 0.8 V | | | 0.85 | µs | ≤ 10 | extracted layout |
| recovery from outputs at vdd | pass-1 reset, outputs released from vdd | | 0.39 | 0.40 | µs | ≤ 1 | extracted layout |
| vrefp − vrefn on chip | end of each pass, 10 Ω per reference pin | 0.49967 | | | V | ≥ 0.4995 | extracted layout |

The model's DNL and SNDR carry the residue stage as extracted, whose pairs read a Cs/Cf within 0.073% of 1.000 at every corner, and the kit's 3σ capacitor mismatch on top in the worse direction. On the schematic the model gives 0.120 LSB of DNL and 49.01 dB of SNDR at ff_cold (`signoff sim --schematic` of the same commit), so the drawn stage adds no linearity error of its own that the model sees. SFDR, ENOB and INL are not sign-off rows. They are printed by the model bench at tt from the same records as SNDR and DNL, for each direction of the mismatch; the table gives the worse. The noise is an estimate, because ngspice has no periodic noise analysis. Each sampling step is simulated as a copy of the circuit frozen in that phase, and its .noise is integrated and referred to the input. These terms and the sampling kT/C add in power.

## Plots

The plots are drawn from the same run by `python3 doc/plots.py build/signoff/adc8`, which prints the files each one was drawn from.

![Output spectrum of the model at tt](plot_spectrum.png)

Output spectrum of the model at tt, from the record of the SNDR row in the direction of the capacitor mismatch with the lower SNDR. The level is relative to a full-scale sine, and no window is applied because the record is coherent.

![DNL and INL of the model at tt](plot_linearity.png)

DNL and end-point INL of the model at tt from the code-density record of the DNL row, in the direction of the mismatch with the larger DNL.

![Residue settling at every corner](plot_settle.png)

Residue of the settling bench at every corner, with the ota and mdac from their extracted layout. Time runs from the amplify edge, when the switches of pair A close. The lower panel shows the residue against its value at the end of the pass with the 0.25 LSB band. The step near 26 ns is the CMFB refresh at the falling clock edge, which sets the settling time at the slow corners. The plot shows the first of the bench's two cases (d = +1), and the row takes the slower of the two.

![Trim transfer of the mismatch samples](plot_trim.png)

Converter offset at 27 °C and 1.8 V against the trim code for the 20 mismatch samples at tt. Each sample shows the codes that the tester procedure measured, and the filled marker is the code it chose.

![Loop gain of the ota at tt](plot_loop.png)

Differential loop gain of the ota at tt in each closed-loop configuration, read with a Tian probe at the ota outputs. Each CMFB clock phase is run separately. The markers show the unity-gain frequency and the phase there, and the smallest phase margin is marked.

## Offset trim

The trim injects a current into the first-stage nodes of the ota. The code is signed, trim4 gives its sign and trim3..0 its magnitude:

| trim code | trim4 | trim3..0 |
|---|---|---|
| 0 | 0 | 0000 |
| +1 to +15 | 0 | code |
| −1 to −15 | 1 | magnitude of the code |

One step moves the converter offset by about 0.43 LSB at tt (Offset trim document), so the reach is about ±6.4 LSB. The unit current is derived from a resistor matched to the bias resistor, so the step holds over temperature. The direction of a step is not specified, and the tester procedure does not depend on it.

The tester sets the code once at 27 °C and 1.8 V, as the Offset trim document describes in section Tester procedure. For each code it tries, a DC staircase from −16 to +16 LSB in quarter-LSB steps is applied with 16 conversions a level, and the offset is the input at which half of the codes reach 128, taken below zero. The offset is measured at codes 0 and +15, and the straight line through them gives the code nearest zero offset. If that code is not positive, the part needs the other half of the range, so code −15 is measured and the line through 0 and −15 is used instead. The estimated code is measured, and if its offset lies outside ±0.5 LSB, up to three neighbouring codes toward zero offset are measured in turn. The measured code with the smallest offset is chosen and held on trim[4:0] for the life of the part. A typical part needs three offsets (6192 conversions, 3.1 ms at 2 MS/s), a part on the other half of the range four (4.1 ms), and the longest search seven (7.2 ms).

A part that cannot be trimmed is reported with the best code measured and its offset. This happens when a half of the range that was measured moves the offset by less than 1 LSB, when both halves were measured and move it in opposite directions, when the offset lies beyond the reach, or when no measured code falls inside ±0.5 LSB. `python3 -m adc8.trim RECORD` replays the procedure on a tester record (CSV with the columns trim_code, level_lsb and code) and exits with status 0 for a trimmed part, 1 for a part that cannot be trimmed and 2 for a record that is short or garbled.

trim[4:0] sets a static current and should be driven from a register or tied, and held while converting.

## Input drive

Each input pin connects through a transmission gate (lvt devices, 4 µm wide, nfet 0.15 µm and pfet 0.35 µm long, with half-size dummies) to a hold capacitor of 0.5 pF (cap_mim_m3_1, 15.6 × 15.6 µm). The sampling capacitance seen by the source is therefore 0.5 pF per side plus the switch junctions. Lvt source followers buffer the held value onto the sample bus, and the capacitor pairs of the residue stage load the followers, not the pins. Each pair holds 250 fF of sampling capacitance (Cs) and 250 fF of feedback capacitance (Cf) per side, each made of two 125 fF units, and both comparators also sit on the bus.

At the start of the tracking window each hold capacitor still carries the previous sample, so the source must recharge up to 0.5 pF per side through as much as full scale and settle within the window of about 430 ns. Every converter figure above was obtained with each input driven from an ideal source through 1 kΩ, at 1.0 V common mode. A source of higher impedance, or a driver that settles slower than that source, has not been simulated.

## Reference

The reference pins feed the 40 kΩ ladder that sets the comparator thresholds (taps at 3/8, 1/2 and 5/8, each decoupled on chip by 2 pF to vrefn) and the common mode of the residue stage (the middle tap, 0.5 V). They also feed the sampling capacitors of the amplifying pair (250 fF per side), which switch to vrefp or vrefn on every pass whose decision is +1 or −1, at up to 16 MHz. The conversion is ratiometric to vrefp − vrefn at the pins. No decoupling capacitor is placed across the pins in the macro.

Every figure above was obtained with each reference pin driven from an ideal source through 10 Ω and with no capacitor at the pins. Under that condition vrefp − vrefn inside the macro stays at or above 0.49967 V at the end of every pass, and the 40 kΩ ladder drops 0.05% of Vref in the pin resistance. A reference with a higher output impedance must be decoupled at the pins so that the impedance seen by the macro during the pass transients stays near 10 Ω. That case has not been simulated.

## Layout

The ota and the mdac of the residue stage are drawn, and every transistor bench of the sign-off simulates them from their extracted layout. The ota occupies 14436 µm² and the mdac 13280 µm², as reported by the residue stage's own sign-off. The logic synthesizes to 96 cells with 1105 µm² of cell area in the stock OpenROAD flow (Logic document, section Flow). The bias, track-and-hold, ladder, comparator and phases cells are not drawn yet, so the macro's outline and pin placement are still open.

![Layout of the ota](ota_layout.png)

![Layout of the mdac](mdac_layout.png)

## Limitations

- At 100 °C and 1.89 V an input beyond full scale reads short of the end code (section Coding).
- The conversion after an over-range one settles more slowly in its second pass than the settling row states (section Coding).
- The input has been simulated only from an ideal source through 1 kΩ per pin at 1.0 V common mode (section Input drive).
- The reference has been simulated only from ideal sources through 10 Ω per pin with no capacitor at the pins (section Reference).
- The bias, track-and-hold, ladder, comparator and phases cells are not drawn yet, so the macro's outline and pin placement are open (section Layout).
