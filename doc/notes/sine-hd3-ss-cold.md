# Third harmonic of the transistor sine at ss_cold

The transistor sine (benches/sine64.sp, `make sine-transistors CORNER=C`) converts a coherent sine of 7 cycles in 64 back-to-back conversions, 0.698 V peak differential at 109.4 kHz, and scripts/spectrum.tcl takes the spectrum of the 64 codes. With the first sampling gate (nfet_01v8_lvt 8/0.15 and pfet_01v8_lvt 20/0.35, both bodies on the rails) it gave these figures at ss_cold, against -87 dBc of HD3 at tt:

| sndr_db | sfdr_dbc | hd2_dbc | hd3_dbc | enob |
|---|---|---|---|---|
| 59.48 | 65.20 | below -300 | -65.20 | 9.59 |

Transient runs have no device noise, so these are distortion and quantisation only. The run took 51 CPU-minutes. Every figure in this note is from the schematic, and every run named here was made with `signoff sim` at the corner given.

## Cause

The gate's tracking sets HD3. While the gate tracks, the top plate lags the input by tau(v) times its slope, with tau(v) = (Ron(v) + 100 Ohm) C. A lag that varies with the input is a distortion. Its odd part in the input cancels between the two sides, but its even part gives the third harmonic. At ss_cold both devices of the first gate were near threshold around 0.93 V (body effect and cold), so Ron peaked there at 877 Ohm and fell to 137 Ohm at 0.5 V. That peak sits where the sine is fastest.

We told the causes apart with short scratch runs. The tracking run holds both gates, the phase driver, both capacitor arrays at their start state and the comparator, drives them with the same sine through 100 Ohm and reads the held differential voltage 30 ns after each opening. Its 64 values go through the same spectrum script.

| Run at ss_cold, first gate | HD3 (dBc) |
|---|---|
| Tracking run, 7 cycles in 64 | -62.1 |
| Tracking run, 1 cycle in 64 | -78.8 |
| Lag estimate from the Ron(v) sweep, tau(v) times the slope | -64.0 |
| Injection at nine levels from 0.5 V to 1.3 V, odd fit to the fifth power, on the sine | -95.6 (-80.7 at ff_hot) |
| Comparator input charge (the input_charge bench), Qp - Qn over one side's array, on the sine | -81.8 |

A lag scales with frequency, so 7 times fewer cycles should lower its HD3 by 16.9 dB, to -79.0 dBc. The 1-cycle run gives -78.8 dBc, which leaves no room for a static cause of any size. The converter's 64 codes agree with the held values of the tracking run within 0.73 codes after a fitted gain of 1.014, so the array, the comparator and the logic add nothing visible. The held values' third harmonic lies 91 degrees from the fundamental (a lag), and quantisation moved it to -65.2 dBc in the codes. Note that with 64 codes the quantisation error in the HD3 bin alone is about -80 dBc and adds with a random phase, so a record can read a few dB better or worse than its held values.

## Attempts

1. Resizing alone. A wider nfet flattens the even part of Ron(v) best. The lag estimate gives -71.2 dBc for 32/20, -73.0 dBc for 40/20 and -77.9 dBc for 64/20, and the tracking run gave -70.5 dBc for 40/20. The price is channel charge. In a scratch copy of the injection bench at ff_hot, the effective top-plate capacitance (open gate plus injected charge that grows with the input) rose from 48.2 fF to 75.2 fF for 28/20, 108.7 fF for 48/20 and 132.2 fF for 64/20, and the injection's own HD3 fell to -73.1, -67.0 and -66.6 dBc. The gain row (adc_gain) stood at 1.0275 at ff_hot with 5.03 nF... 
