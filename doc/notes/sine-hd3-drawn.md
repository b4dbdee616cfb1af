# Third harmonic below the LSB with the drawn gate and array

The transistor sine now also reads each frame below the LSB. Just before the last decision the plates' difference is the residue against that decision's threshold (the code with bit 0 set), so threshold plus residue in LSB is the converter's input without the quantiser, and its spectrum resolves harmonics far under the quantisation floor of 64 codes (benches/sine64.sp, fine.txt). With the drawn gate and array, `make sine-transistors` gave:

| Corner | HD3 of the 64 codes (dBc) | HD3 below the LSB (dBc) | HD2 below the LSB (dBc) | SNDR below the LSB (dB) | Model's 16384-code HD3 (dBc) |
|---|---|---|---|---|---|
| tt | -74.6 | -78.8 | -101.9 | 78.0 | -79.2 |
| ss_cold | -79.8 | -83.0 | -110.3 | 78.5 | -82.9 |

At ss_cold the third harmonic lies below -80 dBc. At tt it is 1.2 dB above it. The model, from the same corner's block runs, reads within 0.4 dB of the transistors at both corners, so we split the tt figure into its causes on the model. Each run below takes the model's tt parameters without noise and removes one cause from them: the on-resistance's dependence on the input (the gate's on-resistance and its tracking multipliers held at their 0.9 V values), the gate's injection (all nine levels at zero), or the comparator's input charge (all levels at zero). 16384 codes of the -1 dBFS sine at 99.91 kHz each, `build/model/convert_tb` on scratch copies of build/sine/C/model/parameters_0.txt.

| Model run | HD3 at tt (dBc) | HD3 at ss_cold (dBc) |
|---|---|---|
| all causes | -79.6 | -82.9 |
| on-resistance flat over the input | -82.4 | -93.0 |
| no injection | -82.0 | -82.4 |
| no input charge | -82.0 | -81.3 |
| none of the three | -89.0 | -101.4 |

At tt the three causes add about equally and in phase: each takes 2.5e-5 to 2.9e-5 of the fundamental (about -91 dBc) off the third harmonic's 1.05e-4 when it is removed, and what is left without them reads -89 dBc. At ss_cold the on-resistance's variation dominates, and the injection and input charge partly cancel it. So no single change reaches -80 dBc at tt with margin. What would remove them: a sampling switch whose gate follows the input (a bootstrapped gate) holds both the on-resistance and the injected charge constant over the range, which takes away the first two; the input charge is the comparator input pair's gate capacitance changing with the common mode of the residue, which a smaller pair or its neutralising devices sized for the drawn wiring would reduce. A wider gate lowers the on-resistance's variation but adds injection and plate capacitance, which the full scale cannot spare.

The model and the transistors disagree on when the sine is sampled. The 64 codes of the model differ from the transistors' in 40 of 64 at tt and 39 at ss_cold, by one code, alternating with the sine's slope. A fit of the model's codes against the transistors' below-LSB values gives a sampling instant 3.2 ns earlier in the model at both corners, and moving the model's sine by 3.2 ns leaves 6 and 1 codes that differ. A pure delay does not change a spectrum's harmonics, and the eight DC inputs of model_agree do not see it. The shift is older than the drawing: the tree before it, run again at tt on the same day, gives 36 of 64 codes differing, and 15 and 14 with the model's sine moved by 1.6 and 3.2 ns. The earlier record of 16 of 64 was made with an earlier model. The model samples at the logic's edge of sample, while on the transistors the gate opens after the bridge, the buffer and the phase driver, and the plate's lag is the tracking time constant, so a delay of a few ns is expected. It was not measured apart in this step.
