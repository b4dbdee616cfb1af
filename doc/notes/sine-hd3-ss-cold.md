# Third harmonic of the transistor sine at ss_cold

The transistor sine (benches/sine64.sp, `make sine-transistors CORNER=C`) converts a coherent sine of 7 cycles in 64 back-to-back conversions, 0.698 V peak differential at 109.4 kHz, and scripts/spectrum.tcl takes the spectrum of the 64 codes. With the first sampling gate (nfet_01v8_lvt 8/0.15 and pfet_01v8_lvt 20/0.35, bodies on the rails) it gave an SNDR of 59.48 dB, an SFDR of 65.20 dBc and a third harmonic of -65.20 dBc at ss_cold, against -87 dBc at tt. Transient runs have no device noise, so these figures hold distortion and quantisation only.

Every figure in this note is from the schematic and was made with `signoff sim signoff/necsar.toml BENCH --corner C`, or with the same command on a scratch deck where a run is called scratch. The scratch decks were not kept in the project.

## Cause

The gate's tracking sets the third harmonic. While the gate tracks, the top plate lags the input by tau(v) times the input's slope, with tau(v) = (Ron(v) + 100 Ohm) C. A lag that varies with the input is a distortion. Its part that is odd in the input cancels between the two sides, but its even part gives the third harmonic. At ss_cold both devices of the first gate were close to threshold near 0.93 V (body effect and cold), so Ron peaked there at 877 Ohm and fell to 137 Ohm at 0.5 V. The peak sits where the sine is fastest.

We told the causes apart with scratch runs. The tracking run holds both gates, the phase driver, both capacitor arrays at their start state and the comparator, drives them with the same sine through 100 Ohm, and reads the held differential voltage 30 ns after each opening. Its 64 values go through the same spectrum script.

| Run at ss_cold, first gate | HD3 (dBc) |
|---|---|
| tracking run, 7 cycles in 64 | -62.1 |
| tracking run, 1 cycle in 64 | -78.8 |
| lag estimate, tau(v) from a 12.5 mV Ron sweep times the slope | -64.0 |
| injection at nine levels from 0.5 V to 1.3 V, fitted to the fifth power and applied to the sine | -95.6 (-80.7 at ff_hot) |
| comparator input charge (the input_charge bench), Qp - Qn over one side's array, applied to the sine | -81.8 |

A lag scales with frequency, so 7 times fewer cycles should lower its third harmonic by 16.9 dB, to -79.0 dBc. The 1-cycle run gives -78.8 dBc, which leaves no room for a static cause of any size. The converter's 64 codes agree with the tracking run's held values within 0.73 codes after a fitted gain of 1.014, so the array, the comparator and the logic add nothing visible. The held values' third harmonic lies 91 degrees from the fundamental, as a lag should.

Note that with 64 codes the quantisation error in the third-harmonic bin alone is about -80 dBc and adds with a random phase. It moved the -62.1 dBc of the held values to -65.2 dBc in the codes, and it can move a later record either way by a few dB.

## Attempts

1. Resizing alone. A wider nfet flattens the even part of Ron(v) best. The lag estimate gives -71.2 dBc for 32/20, -73.0 dBc for 40/20 and -77.9 dBc for 64/20, and the tracking run gave -70.5 dBc for 40/20. The price is channel charge. In a scratch copy of the injection bench at ff_hot (phase driver scaled with the gate), the effective top-plate capacitance (the open gate plus the injected charge that grows with the input) rose from 48.2 fF to 75.2 fF for 28/20, 108.7 fF for 48/20 and 132.2 fF for 64/20, and the injection's own third harmonic rose to -73.1, -67.0 and -66.6 dBc. The gain row (adc_gain) read 1.0275 at ff_hot against its limit of 1.035, with 5.03 pF a side, which leaves the gate about 37 fF and the nfet about 28 µm, for an estimated -70 dBc. Slower s and sb edges (230 and 590 ps instead of 100 ps) brought the injection of 48/20 back to -87.4 and -82.0 dBc but its effective capacitance only to 106.6 and 101.4 fF.
2. The pfet's n-well switched. With the n-well tied to the input while tracking and pulled to vdd in the hold by a weak standard-Vt pfet (0.42/1), the lag estimate of 8/20 improved by 4.6 dB to -68.6 dBc, and the n-well's step after opening even lowered the effective capacitance to 37.6 fF at ff_hot. A 48/24 gate reached only -72.3 dBc in the tracking run, though, and -74.7 dBc with 1 cycle, so a static error had appeared. The likely reason, which we did not probe, is that the weak pull-up had not brought the n-well to vdd when the held value was read.
3. Both bodies switched, which is the fix below.

## Fix

The nfet of the gate sits in its own p-well inside a deep n-well tied to vdd. While the gate tracks, minimum switches tie the p-well and the pfet's n-well to the input, so neither device has body effect and both conduct further across the middle of the range. When the gate opens, two more minimum switches return the p-well to vss and the n-well to vdd, so no junction on the top plate can forward-bias while the input moves during the hold. In a scratch copy of the injection bench with the cells as committed, the p-well reaches vss within 2 ns and the n-well reaches vdd within 5 ns of the opening at ss_cold, long before the first decision 42 ns later. Each well step moves the top plate through its drain junction by a charge that falls with the input, which takes a little off the gain. The nfet went from 8 to 16 µm and the pfet stayed at 20 µm. The phase driver's s inverter was doubled for the larger nfet gates, and in the same run s still falls in 108 ps at ss_cold with sb rising 14 ps after it, as before.

| Figure | Bench | ss_cold | tt | ff_hot |
|---|---|---|---|---|
| worst on-resistance over 0.5 V to 1.3 V (Ohm), before | tgate_ron | 876.5 | 386.7 | 289.6 |
| worst on-resistance (Ohm), after | tgate_ron | 431.4 | 294.6 | 217.1 |
| open-gate capacitance on the top plate (fF), after | tgate_ron | 19.5 | 18.4 | 17.0 |
| effective top-plate capacitance (fF), after | tgate_inject | 37.5 | | 42.5 |
| inject_nonlinearity_lsb, after | tgate_inject | -0.024 | | 0.067 |
| inl_lsb, before and after | convert8 | 0.405, 0.405 | 0.429, 0.464 | 0.310, 0.452 |
| gain_lsb, before and after | convert8 | 1.0171, 1.0177 | 1.0212, 1.0220 | 1.0275, 1.0266 |
| tracking run HD3 (dBc), 7 and 1 cycles, after | scratch | -87.8, -91.9 | | |

The transistor sine with the new gate:

| Corner | sndr_db | sfdr_dbc | hd2_dbc | hd3_dbc | enob |
|---|---|---|---|---|---|
| ss_cold | 61.13 | 69.34 | -88.09 | -85.52 | 9.86 |
| tt | 61.11 | 70.42 | -78.07 | -89.79 | 9.86 |
| ff_hot | 61.29 | 70.88 | -82.60 | -84.09 | 9.89 |

The largest spur is now a high-order bin of the quantisation error (bin 18 of 64 at ss_cold), not a low harmonic, so the SFDR of a 64-code record says little about the circuit. Each of these runs took 51 to 53 CPU-minutes.

The well capacitances (32 fF for the p-well to the deep n-well, 30 fF for the n-well to the substrate) are estimates, since the kit's MOS models leave them out. In the layout the deep n-well adds its spacing around the nfet of each gate.
