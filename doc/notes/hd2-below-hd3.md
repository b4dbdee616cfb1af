# Second harmonic of the model sine

The converter is symmetric from the sampling gates to the latch, so its transfer is odd and the second harmonic should cancel. The stretch row hd2_below_hd3 checks this on the model (model_sine, 16384 codes of 1637 cycles at -1 dBFS): HD2 must lie at least 15 dB below HD3 at each of five fixed mismatch seeds at tt. With the gate as signed off it reads 14.1 dB at seed 2, and 7.6 dB at ss_cold and 13.5 dB at ff_hot with nominal devices. The recorded runs put seed 2's second harmonic down to the injection mismatch of the two sampling gates. The runs below show that it comes from the quantiser instead, and that no change of the gate moves it in a steady direction.

Every figure here comes from the model. The converter runs are `signoff sim signoff/necsar.toml model_sine --corner tt --samples 5` and `--corner ss_cold,ff_hot --samples 0`. The runs called scratch took the parameters.txt that one of those runs wrote, changed a few lines by hand and ran the model and scripts/spectrum.tcl on it again, as model.tcl does. With the noise turned off means noise_rms and ktc_scale set to 0.

## Cause

An ideal quantiser whose thresholds sit symmetrically about the input's midpoint gives codes that are odd in the input, so every even harmonic vanishes. The comparator's offset moves all thresholds by the same amount, and the quantisation error of the sine then has an even part as well. For ideal code steps that part is zero when the offset is a whole multiple of half an LSB, and largest near an odd multiple of a quarter LSB. Its level in the HD2 bin depends on where the sine's two peaks fall between the codes, so it jumps by 10 dB or more when the amplitude moves by a few hundredths of a dB. The model's circuit tables matter only because they move the peaks.

| Scratch run, noise turned off | HD2 (dBc) | HD3 (dBc) |
|---|---|---|
| seed 2, as signed off (offset 1.15 mV) | -92.9 | -78.8 |
| seed 2, injection tables removed | -115.0 | -81.1 |
| seed 2, N side's injection table replaced by the P side's | -93.1 | -78.7 |
| seed 2, offset 0 | -114.1 | -78.0 |
| seed 2, offset 0.78 mV (about half an LSB) | -120.4 | -78.9 |
| seed 2, amplitude 0.03 dB higher | -103.4 | -78.3 |
| ss_cold, as signed off (offset 0.27 mV) | -96.9 | -85.5 |
| ss_cold, offset 0 | -125.6 | -85.3 |
| ss_cold, offset 0.78 mV | -105.9 | -83.9 |
| ff_hot, as signed off (offset 0.22 mV) | -98.8 | -87.9 |
| ff_hot, offset 0 | below -200 | -87.7 |

With identical injection tables on both sides, seed 2 keeps its second harmonic, while an offset of zero or of half an LSB removes it. The two gates' tables at seed 2 differ by at most 4 µV over the sine's range (0.55 V to 1.25 V a side), and a quadratic fit to the even part of their difference gives about -112 dBc on its own.

The same holds for an ideal converter: no gate, no injection and no input charge, with the measured ss_cold weights and a 0.39 mV offset (a quarter LSB). Over six amplitudes between 0.90 and 1.10 dB below full scale its HD2 ranged from -108.1 to -93.6 dBc, while its HD3 ranged from -117.7 to -100.9 dBc. The comparator's noise (110 to 156 µV rms, under 0.1 LSB) is too small to smear the code steps, so the runs with noise read within 3.5 dB of those without.

A 10-bit quantiser with an offset thus puts as much as -93.6 dBc (the highest of those six) into the HD2 bin of this record. The row is then sure to hold only where HD3 lies above about -78.6 dBc, and at ss_cold and ff_hot, where HD3 is near -86 dBc, it holds only when the bin happens to fall low.

## Attempts

Each attempt changed cells/tgate.spice only and was judged by model_sine at the five tt seeds and at ss_cold and ff_hot with nominal devices, by tgate_ron at the three corners, and by tgate_inject at the three corners.

1. Half-size dummies on the plate side (nfet_01v8_lvt 8/0.15 with its gate on sb in the p-well, pfet_01v8_lvt 10/0.35 with its gate on s in the n-well, both ends on the plate), to take back the channel charge and so shrink the difference between the two gates. The dummies overcompensate (the slope of the injection turns from +0.41 % to -0.37 % at tt), their charge bends strongly in the lower half of the range, and they stay on during the hold. HD3 rose by 3.7 to 13.4 dB at every case, SFDR fell to 67.2 dBc, and the attenuation at ff_hot fell from 0.9786 to 0.9666, which would take convert8's gain near 1.039, over the 1.035 of adc_gain (an estimate from the model's weights run, convert8 was not run).
2. Both switch devices 1.44 times larger at the same W/L (nfet 19.2/0.18, pfet 24/0.42), for 0.83 times the threshold mismatch. The on-resistance stayed (424 Ω worst at ss_cold) and the injection slope rose by about half. HD3 rose by 0.4 dB at tt nominal and 0.6 dB at seed 4 and fell elsewhere, by 4.4 dB at ff_hot, and SFDR fell by 1.3 dB at ss_cold, where the largest spur is not a low harmonic. The row was met at the five tt seeds and at ss_cold but not at ff_hot (5.4 dB), where HD2 rose from -100.0 to -96.2 dBc while HD3 fell to -90.9 dBc. In a scratch run of its ff_hot parameters with the noise and the offset removed, HD2 was below -200 dBc.
3. The pfet's n-well tied to vdd, so the plate sees no n-well step when the gate opens (the p-well is still switched). HD3 at tt fell by 0.4 to 8.8 dB, but the pfet's body effect raised the worst on-resistance at ss_cold from 431 to 521 Ω, and HD3 rose by 7.3 dB at ss_cold and 1.7 dB at ff_hot. The row missed ff_hot (10.4 dB).

HD2 below HD3 (dB):

| Case | Signed off | 1 | 2 | 3 |
|---|---|---|---|---|
| tt, nominal | 32.8 | 30.5 | 27.7 | 21.7 |
| tt, seed 1 | 21.5 | 32.4 | 21.6 | 18.3 |
| tt, seed 2 | 14.1 | 22.1 | 17.7 | 29.5 |
| tt, seed 3 | 23.8 | 21.3 | 21.0 | 22.2 |
| tt, seed 4 | 25.7 | 39.6 | 26.9 | 29.5 |
| tt, seed 5 | 24.4 | 26.0 | 16.7 | 21.9 |
| ss_cold, nominal | 7.6 | 23.4 | 16.3 | 19.7 |
| ff_hot, nominal | 13.5 | 11.0 | 5.4 | 10.4 |

HD2 and HD3 (dBc):

| Case | Signed off | 1 | 2 | 3 |
|---|---|---|---|---|
| tt, nominal | -109.7, -76.8 | -99.3, -68.9 | -104.1, -76.4 | -102.4, -80.7 |
| tt, seed 1 | -96.4, -74.9 | -100.8, -68.3 | -96.7, -75.1 | -97.5, -79.3 |
| tt, seed 2 | -92.7, -78.6 | -91.7, -69.6 | -96.5, -78.8 | -108.5, -79.0 |
| tt, seed 3 | -96.7, -72.9 | -88.5, -67.2 | -94.4, -73.3 | -103.9, -81.7 |
| tt, seed 4 | -101.1, -75.4 | -107.8, -68.2 | -101.7, -74.9 | -109.4, -79.9 |
| tt, seed 5 | -100.4, -76.0 | -94.6, -68.5 | -93.0, -76.3 | -102.7, -80.7 |
| ss_cold, nominal | -93.9, -86.3 | -96.3, -72.9 | -103.5, -87.2 | -98.7, -79.0 |
| ff_hot, nominal | -100.0, -86.5 | -93.9, -82.8 | -96.2, -90.9 | -95.2, -84.8 |

SFDR (dBc) and SNDR (dB):

| Case | Signed off | 1 | 2 | 3 |
|---|---|---|---|---|
| tt, nominal | 76.8, 60.53 | 68.9, 59.90 | 76.4, 60.55 | 80.7, 60.57 |
| tt, seed 1 | 74.9, 60.49 | 68.3, 59.79 | 75.1, 60.49 | 79.3, 60.52 |
| tt, seed 2 | 78.6, 60.52 | 69.6, 60.03 | 78.8, 60.53 | 79.0, 60.51 |
| tt, seed 3 | 72.9, 60.40 | 67.2, 59.62 | 73.3, 60.42 | 81.7, 60.56 |
| tt, seed 4 | 75.4, 60.33 | 68.2, 59.86 | 74.9, 60.38 | 79.9, 60.55 |
| tt, seed 5 | 76.0, 60.43 | 68.5, 59.91 | 76.3, 60.43 | 80.7, 60.52 |
| ss_cold, nominal | 81.0, 60.69 | 72.9, 60.28 | 79.7, 60.60 | 79.0, 60.53 |
| ff_hot, nominal | 84.1, 60.45 | 82.8, 60.30 | 86.1, 60.49 | 84.8, 60.52 |

The gate itself, with nominal devices (ss_cold, tt, ff_hot):

| Figure | Bench | Signed off | 1 | 2 | 3 |
|---|---|---|---|---|---|
| worst on-resistance, 0.5 V to 1.3 V (Ω) | tgate_ron | 431, 295, 217 | 431, 295, 217 | 424, 295, 223 | 521, 311, 223 |
| open-gate capacitance on the plate (fF) | tgate_ron | 19.5, 18.4, 17.0 | 64.7, 73.9, 73.1 | 23.4, 22.1, 20.4 | 19.5, 18.4, 17.0 |
| injection slope (% of the input) | tgate_inject | 0.28, 0.41, 0.50 | -0.24, -0.37, -0.45 | 0.42, 0.63, 0.78 | 0.37, 0.55, 0.74 |
| effective top-plate capacitance (fF) | tgate_inject | 37.5, 41.6, 42.5 | 49.3, 52.6, 49.9 | 50.3, 57.7, 59.9 | 42.9, 49.5, 54.6 |
| injection departure from a line (LSB) | tgate_inject | -0.024, -0.037, 0.067 | -0.132, -0.182, 0.148 | 0.019, -0.033, 0.091 | -0.035, -0.071, -0.060 |

Across the attempts HD2 rises at some cases and falls at others by up to 16 dB, with no link to the gates' mismatch, as the quantiser's even part would have it.

## Conclusion

The second harmonic that sets the row is the quantisation error's even part, made by the comparator's offset, and not the sampling gates. No attempt met the row at ss_cold and ff_hot as well as at the five tt seeds, and each cost HD3 or the gain somewhere, so the gate stays as signed off. Each attempt met seven of the eight cases and missed ff_hot. Attempt 2 came closest, since it alone kept HD3 within 0.6 dB and the on-resistance of the signed-off gate, but its passes at seed 2 and ss_cold came from the shuffle of the HD2 bin, and its ff_hot figure fell to 5.4 dB. Since an ideal 10-bit quantiser with an offset reaches -93.6 dBc in this bin, the row is out of reach for a converter whose HD3 lies below about -78.6 dBc unless the offset is made a multiple of half an LSB or the code steps are smeared by noise. Neither is a change to the gate.

## Later

When the model took the gate's slower tracking in its first 30 ns (doc/notes/model-redundant.md), the CI run of model_sine read 21.9, 18.9, 27.4, 26.6 and 24.7 dB for the five seeds at tt, so the stretch row now holds there, and 5.9 and 14.0 dB with nominal devices at ss_cold and ff_hot. Nothing in the gate changed. The HD2 bin moved because the sine's peaks now fall elsewhere between the codes, as the cause above says, so the margin at tt is chance as much as design. signoff refuses a pending row over a row that holds, so the corners' figures stand in signoff/pending under the project's own key hd2_below_hd3_corners.
