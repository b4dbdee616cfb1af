# Comparator input charge while sampling

While the array samples, each comparator input follows its top plate to as far as 0.4 V from the common mode, so the preamp saturates. The charge that the comparator holds at the moment the gates open is shared with the array once the plates return to the common mode. Any part of it that is not linear in the input is an error in the sampled value. benches/input_charge.sp measures it as Qp - Qn against the differential input vd. Each of its 33 points is a step from a balanced input to vd, held for the two sampling cycles (167 ns) with the latch clock high, and the charge into each input pin is integrated over that time. scripts/input_charge.tcl fits a least-squares line and prints the worst departure in LSB of differential charge, which is one side's array capacitance times 1.5625 mV (8.76 fC at tt).

## Results

All figures are from the schematic with its estimated wire loads, from `signoff sim signoff/necsar.toml input_charge --corner C`. Without the comparator's wire-load estimates the same bench gives 0.1156, -0.0655 and 0.0289 LSB. The sign at ff_hot flips because two points of opposite sign lie within 0.001 LSB of the worst there.

| Corner | input_charge_departure_lsb | input_capacitance_ff | side_capacitance_ff |
|---|---|---|---|
| tt | 0.1153 | 44.59 | 5607 |
| ss_cold | -0.0656 | 51.83 | 6275 |
| ff_hot | -0.0287 | 40.30 | 4973 |

input_capacitance_ff is the slope of the line, which is the capacitance that one input presents to a differential drive, averaged over ±0.8 V. The noise bench reads 39 fF at tt for the balanced small-signal value. The sign is that of the worst point on the upper half of the range, so a positive departure lies above the line there (and below it at the mirrored point). At tt the worst points are the ends, and the charge grows faster than linear towards both of them. At ss_cold the worst points are at ±0.1 V, where the curve has fallen below its line because the balanced input capacitance is lower than the average, and the ends lie above the line by 0.045 LSB. At ff_hot the curve wanders within ±0.029 LSB of its line.

At tt the departure is 0.015 LSB above the 0.1 LSB that we aim for.

## Cause

The preamp's neutralising devices (m5 and m6, nfet_01v8_lvt 15/0.15 with drain and source on the opposite output) are sized at 1.5 times the pair's gate-drain overlap. In the linear range they cancel more than the Miller charge of the pair, so the balanced input capacitance is lower than the capacitance of a saturated preamp, whose outputs no longer move. The curve therefore steepens at the ends. We told the parts apart with scratch copies of the tt run, each changing only the preamp:

| Preamp in the scratch copy | Departure at tt (LSB) | Shape |
|---|---|---|
| as drawn (m5, m6 at W = 15 µm) | 0.115 | steeper at the ends |
| m5 and m6 removed | 0.355 | steeper in the middle, from the pair's Miller charge |
| m5 and m6 as linear 11.57 fF capacitors (their value at balance) | 0.264 | steeper at the ends |

The MOS neutralisers are better than linear capacitors, because their gate capacitance rises from 10.3 to 20.3 fF as a channel forms when the input is above the opposite output, and that partly compensates. The remaining error is set by their size. A sweep of their width (scratch copies, every other device unchanged) gives:

| m5, m6 width (µm) | tt | ss_cold | ff_hot |
|---|---|---|---|
| 12 | 0.046 | -0.016 | 0.119 |
| 13 | 0.069 | -0.030 | 0.087 |
| 14 | 0.092 | -0.048 | 0.056 |
| 15 | 0.115 | -0.066 | -0.029 |

A width of 13 or 14 µm stays under 0.1 LSB at all three corners on the schematic. The input capacitance changes by under 0.3 fF.

## Fix

We first took 13 µm. On the extracted comparator that read 0.059, -0.021 and 0.102 LSB at tt, ss_cold and ff_hot, because the extraction adds wiring on the inputs and outputs and so moves the Miller balance. At 14 µm (three units of 4.665 µm a side in the layout) the extracted comparator reads 0.082, -0.039 and 0.071 LSB (`signoff sim signoff/necsar.toml input_charge --corner C`, with the comparator's layout key). The extracted noise is 134, 111 and 156 µV at tt, ss_cold and ff_hot, and the decision at ss_cold takes 1.51 ns, so the change costs nothing elsewhere.

## The slow output of a saturated preamp

The output on the side that the input turns off carries no current, so its diode load charges it towards vdd over microseconds (1.435 V after 167 ns at tt, 1.776 V at the operating point). The input charge of a saturated preamp therefore depends on how long it has been saturated. A slow ramp over ±0.82 V (a scratch version of the bench) gave 0.1313, 0.1322, 0.1322 and 0.1315 LSB for ramps of 1.64, 3.28, 6.56 and 13.12 µs, so the figure is settled against the rate, but the curve was not odd, because the lower end started from the operating point. The step held for the converter's two sampling cycles gives the charge that the converter sees and an odd curve. Holding for four cycles instead moved the figure from 0.1153 to 0.1182 LSB, and halving the time step moved it by 0.0003 LSB.

The latch clock is held high in the bench. In the converter the latch also fires during the two sampling cycles, and its kickback onto the high-impedance preamp output is not measured here.

## Together with the gate's injection

With the first sampling gate (nfet 8/0.15), the gate's differential injection at tt was compressive (inject_nonlinearity_lsb = -0.087 from tgate_inject), and the input charge is expansive, so the two nearly cancelled there. Adding the two curves at the nine injection levels, as a hand estimate that treats both as errors in the held differential voltage, gives 0.004 LSB at tt, -0.048 LSB at ss_cold and -0.022 LSB at ff_hot. A cubic that departs by 0.05 LSB at ±0.8 V puts the third harmonic near -80 dBc, so neither effect explains a third harmonic near -65 dBc at ss_cold.

The body-switched gate that followed reads -0.024, -0.037 and 0.067 LSB of injection departure at ss_cold, tt and ff_hot, so that cancellation no longer holds, and neither effect needs it.
