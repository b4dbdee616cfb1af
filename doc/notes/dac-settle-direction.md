# Settling direction of the DAC steps

Every DAC step moves one half on each side. A rising difference top_p - top_n (up[k] asserted, a decision of 0) pulls P's half b from VREFN to VREFP through its pfet and N's half a from VREFP to VREFN through its nfet. A falling one (dn[k], a decision of 1) pulls P's half a down through its nfet and N's half b up through its pfet. So each step, whatever its direction, has one side going up through a pfet and the other going down through an nfet.

## What was seen

cdac_settle measured each channel once, C_8m and C_r stepping down and C_7 to C_4 stepping up, and fitted the differential step as a delayed single pole between 1/e and 1/e^n of the signed error. These were its time constants on the schematic.

| Step | tt (ns) | ss_cold (ns) | ff_hot (ns) |
|---|---|---|---|
| C_8 (channels 8 and 9), down | 0.59 | 1.41 | 0.34 |
| C_8m, down | 0.62 | 1.46 | 0.36 |
| C_7, C_6, C_5, up | 1.13, 1.12, 1.09 | 2.32, 2.31, 2.14 | 0.67, 0.68, 0.66 |
| C_4, up | 0.27 | 0.77 | 0.12 |
| C_r, down | 0.27 | 0.77 | 0.12 |

C_4 and C_r have the same switches on the same 87 fF and read alike in opposite directions, so the direction alone could not explain why C_7 to C_5 read twice as slow as C_8m.

## What was measured

We ran modified copies of the old testbench on the schematic at tt. None of them is kept. Each row changes one thing against the first row.

| Run | C_8m | C_7 | C_6 | C_5 | C_4 | C_r |
|---|---|---|---|---|---|---|
| old testbench | 0.62 | 1.13 | 1.12 | 1.09 | 0.27 | 0.27 |
| every decision inverted, so each step goes the other way | 0.62 | 1.13 | 1.12 | 1.09 | 0.27 | 0.27 |
| each channel alone from the start state (C_8m and C_7 both ways) | 0.62 | 0.99 | | | 0.27 | 0.27 |
| 1 mΩ in place of the 10 Ω reference resistors | 0.60 | 1.13 | 1.11 | 1.09 | 0.27 | 0.27 |
| the same waveforms fitted on the error's magnitude | 0.62 | 1.13 | 1.12 | 1.09 | 0.83 | 0.87 |
| every pfet switch 1.8 times as wide | 0.33 | 0.44 | 0.51 | 0.61 | 0.23 | 0.23 |

With every decision inverted the figures agree to three digits and only P and N trade places, which is expected since the two arrays are the same circuit. Stepped alone, a channel reads the same up and down. The references account for 4 % at most. The old steps fell on both clock edges (C_7 and C_5 on a rising one, C_6 on a falling one) and read alike, and the new testbench's steps, which fall between the edges, give C_7 the same 1.13 ns. So neither the direction, the references nor the clock explain the spread.

Each side's plate tells more. At tt the bottom plate pulled up through its pfet takes 3.3 ns (C_8m) and 3.9 ns (C_7) from 10 % to 90 % and ends on a tail of 1.2 to 1.3 ns, while the one pulled down through its nfet takes 1.4 ns and 1.8 ns and ends on 0.7 ns. The pfet is twice as wide and still about 1.8 times slower. The side pulled up settles without overshoot. The side pulled down overshoots by 6 % of its step for C_8m, 12 % for C_7 and 13 % for C_4 about 2 ns after the edge, and comes back with about 1 ns. As a plate moves, it pushes the bottom plates of the halves that do not switch by 30 mV to 65 mV through their capacitors. Those held by nfets are back within 3 ns, those held by pfets are still 12 mV off after 5 ns (N's half a of C_7 during the C_8m step), and the plate follows them.

The fitted figure then depends on how deep the fit goes. The old rule took n as far as 7 with the deep point above 0.3 mV, so n was 7 for C_8m, 6 for C_7 and 4 for C_4. On the old waveforms, fitted on the error's magnitude:

| n | 3 | 4 | 5 | 6 | 7 | 8 | 9 |
|---|---|---|---|---|---|---|---|
| C_8m (ns) | 0.73 | 0.73 | 0.71 | 0.67 | 0.62 | 0.88 | 0.97 |
| C_7 (ns) | 1.11 | 1.16 | 1.15 | 1.13 | 1.12 | 1.11 | 1.10 |
| C_4 (ns) | 0.34 | 0.83 | 0.98 | 1.02 | 1.03 | 1.03 | 1.03 |

## Cause

Every differential step is the sum of a slow side, whose half goes up through its pfet, and a fast side that overshoots because the halves held by pfets return slowly behind its plate. Their slow parts have opposite signs. For C_8m they nearly cancel in the difference down to 1/e^7 of its step, so the fit ended before the slow part showed (0.62 ns, 0.88 ns at 1/e^8), while C_7 to C_5 keep a slow part of about 1.1 ns at any depth. For C_4 and C_r the difference itself overshoots by 2 % to 3 %, and the fit on the signed error never saw the return (0.27 ns where the magnitude gives 0.83 and 0.87 ns).

The direction matters only once the two arrays are in different states. After C_8m has stepped down, P's C_8 sits on its nfets and N's on its pfets, and C_7 then reads 1.13 ns up and 0.89 ns down at tt. From the start state both directions are mirror images and read the same, as C_8 and C_8m do below. Stepped alone, C_7 reads 0.99 ns, so the earlier decisions (not the tail of the earlier step, which is gone by then) add 15 % to the up step.

## The testbench now

cdac_settle steps the default frame's C_8 down at 3T as before (settle_ns and the skews keep their definitions) and then up. The redundant frame's channels follow in conversion order (C_8m, C_7 to C_4, C_r, C_3 to C_0), each first against its decision, then back, then with its decision, which it keeps. Both directions of a channel thus start from the same earlier decisions. The decisions (C_8m and C_r down, the others up) keep each plate within 0.3 V of vcm. Each fit now takes the error's magnitude, so a plate settles only when its overshoot has come back inside the band, and n never falls below 3, so C_0 to C_3 are measured instead of taking C_4's figures. The settle file holds a row for the difference and for each plate of every step, and the model takes the difference's rows.

The largest time step is now 0.25 ns (it was 0.1 ns). It keeps every fitted figure within 2 % of a run at 0.1 ns, and it moves settle_ns by up to 0.4 %, the skews by up to 0.3 ps and the latch clock's delay by up to 2.4 ps. On the shared 8-core machine a run took 17 to 20 CPU s at each corner, against 19 to 30 s for the old testbench.

Time constant and delay (ns) of the difference from cdac_settle on the schematic:

| Channel | tt up | tt down | ss_cold up | ss_cold down | ff_hot up | ff_hot down |
|---|---|---|---|---|---|---|
| C_8 (8 and 9) | 0.59, 0.40 | 0.59, 0.40 | 1.41, 0.67 | 1.41, 0.67 | 0.34, 0.27 | 0.34, 0.27 |
| C_8m | 0.62, 0.42 | 0.62, 0.42 | 1.47, 0.67 | 1.46, 0.67 | 0.36, 0.28 | 0.36, 0.28 |
| C_7 | 1.13, -0.02 | 0.89, 0.36 | 2.32, 0.08 | 1.90, 0.84 | 0.67, -0.03 | 0.53, 0.18 |
| C_6 | 1.12, 0.17 | 1.01, 0.34 | 2.31, 0.71 | 2.13, 1.01 | 0.68, 0.02 | 0.62, 0.13 |
| C_5 | 1.09, 0.34 | 1.06, 0.40 | 2.13, 1.54 | 2.07, 1.64 | 0.66, 0.10 | 0.64, 0.14 |
| C_4 | 0.82, -0.07 | 0.88, -0.10 | 0.78, 1.47 | 1.53, 0.72 | 0.52, -0.13 | 0.55, -0.15 |
| C_r | 0.83, -0.07 | 0.87, -0.10 | 0.77, 1.47 | 1.53, 0.73 | 0.53, -0.13 | 0.55, -0.15 |
| C_3 | 0.92, -0.48 | 0.94, -0.49 | 1.81, -0.87 | 1.84, -0.88 | 0.56, -0.26 | 0.57, -0.27 |
| C_2 | 0.45, 0.54 | 0.46, 0.53 | 0.88, 1.00 | 0.90, 0.99 | 0.26, 0.38 | 0.27, 0.37 |
| C_1 | 0.42, 0.44 | 0.42, 0.44 | 0.82, 0.76 | 0.82, 0.76 | 0.23, 0.34 | 0.23, 0.34 |
| C_0 | 0.42, 0.34 | 0.43, 0.33 | 0.87, 0.42 | 0.89, 0.40 | 0.23, 0.28 | 0.24, 0.27 |

A negative delay means that the error first falls faster than its tail (a step that overshoots), and the model takes it as zero. C_4 and C_r at ss_cold read 0.78 ns up and 1.53 ns down because the difference overshoots by 2.06 % of its step when it falls and 1.78 % when it rises, on either side of the deep point of 1/e^4 (1.83 %).

## Switch sizes

We widened every pfet switch 1.8 times in a scratch copy of the array and ran the new testbench on it. The slow tail halves. C_7 reads 0.44 ns up and 0.46 ns down at tt and 1.02 ns and 0.90 ns at ss_cold, C_8m 0.33 ns and 0.74 ns, and the MSB settles to 0.1 LSB in 4.5 ns at tt and 8.3 ns at ss_cold instead of 7.8 ns and 14.0 ns. Up and down agree within 5 % at tt and 14 % at ss_cold, so switches that give each half the same time constant up and down at ss_cold (a pfet somewhat more than 1.8 times today's width) would remove the direction's part. They would not make the difference a single pole, since the halves' time constants still differ from channel to channel, and C_4 and C_r would keep an overshoot (0.55 ns by magnitude at tt, 0.23 ns on the signed error). The wider gates also load today's minimum drivers: C_8m's delay grew from 0.42 ns to 0.68 ns at tt and from 0.67 ns to 1.29 ns at ss_cold, so the drivers would have to grow with the switches.

## Switch sizes chosen

Near the end of a step, with 10 mV across the switch, a pfet_01v8 needs 5.1 times the width of a 4 µm nfet to conduct as well at tt, 6.0 times at ss_cold and 4.6 times at ff_hot, and with 0.4 V or more across the switch the nfet loses another 10 % to 35 % against the pfet. No ratio matches the two edges at every corner, so the switches are matched at ss_cold, where settling is slowest. Trials on the schematic with cdac_settle, as the worst up/down mismatch of the fitted tau among C_8 to C_r ("plate" is the worse top plate, "diff" their difference):

| Trial (nfet / pfet in µm: C_8m, C_7, C_6, C_5, smallest) | ss_cold plate | ss_cold diff | tt plate | ff_hot plate | settle_ns at ss_cold |
|---|---|---|---|---|---|
| old sizes (4/8, 2/4, 1/2, 0.5/1, 0.42/0.84) | 98 % | 23 % | 137 % | 115 % | 13.06 |
| every pfet 4 times its nfet | 83 % | 8 % | 46 % | | 6.65 |
| every pfet 5 times its nfet | 48 % | 8 % | 46 % | 67 % | 5.49 |
| every pfet 6.5 times its nfet | 122 % | 3 % | 154 % | | 5.63 |
| 4/22.4, 2.2/11.9, 1.2/6, 0.67/3, 0.42/1.3 | 35 % | 12 % | 62 % | 101 % | 5.04 |
| 4/24, 2.2/12.8, 1.2/6.4, 0.67/3.2, 0.42/1.3 | 16 % | 10 % | 58 % | 98 % | 4.62 |
| 4/25, 2/11.6, 1/5, 0.5/2, 0.42/1.3 | 14 % | 5 % | | | 5.98 |
| 4/25, 2/11.6, 1.2/6.2, 0.67/3, 0.42/1.3 (chosen) | 12 % | 4 % | 62 % | 93 % | 4.06 |

Between these ratios a plate's fitted tau jumps, because a small overshoot crosses the fit's deep point (1/e^7 for C_8, 0.09 % of the step), and 13 % of error in the ratio makes the plate overshoot by 0.2 % to 0.5 %. The nfets of C_5 and C_6 were widened so that per unit of capacitance they conduct as C_8m's does at ss_cold, since held halves slower than the moving half make it overshoot (with the old C_5 and C_6 nfets the MSB took 5.98 ns instead of 4.06 ns at ss_cold). C_7 keeps its 2 µm nfet, with which its two directions agree within 4 % at ss_cold (9 % with 2.2 µm). The smallest switches take a 1.3 µm pfet, where C_4 and C_r settle alike at ss_cold. The plates of C_0 to C_3 step by 0.8 mV to 6 mV and overshoot by several percent on minimum switches, so their plate figures are no guide.

The wider gates load the drivers. C_8m's channel now has output stages twice the minimum (dac_driver's out_n), which keeps its gate edge within 12 % of the old one. C_7 keeps the minimum driver and its gate edge is up to 19 % later at ff_hot.

cdac_settle on the first drawn array (extracted, before and after the new sizes), tau of the difference up/down in ns:

| Channel | tt | ss_cold | ff_hot |
|---|---|---|---|
| C_8 | 0.95/0.95 → 0.50/0.50 | 1.96/1.94 → 0.86/0.86 | 0.62/0.62 → 0.36/0.36 |
| C_8m | 0.98/0.98 → 0.49/0.49 | 2.03/2.03 → 0.71/0.71 | 0.64/0.64 → 0.36/0.36 |
| C_7 | 1.58/1.29 → 0.60/0.60 | 3.01/2.55 → 0.90/0.93 | 1.02/0.85 → 0.42/0.42 |
| C_6 | 1.57/1.41 → 0.49/0.51 | 2.94/2.76 → 0.87/0.87 | 1.03/0.93 → 0.32/0.33 |
| C_5 | 1.59/1.50 → 0.52/0.52 | 2.72/2.64 → 0.96/0.96 | 1.04/0.98 → 0.32/0.33 |
| C_4 | 0.63/0.61 → 0.71/0.71 | 1.47/1.45 → 1.59/1.58 | 0.36/0.35 → 0.46/0.47 |
| C_r | 0.53/0.61 → 0.66/0.66 | 1.37/1.44 → 1.47/1.46 | 0.64/0.34 → 0.42/0.43 |
| C_3 | 1.26/1.30 → 0.61/0.60 | 2.30/2.35 → 0.70/0.70 | 0.81/0.84 → 0.42/0.42 |
| C_2 | 0.70/0.68 → 0.60/0.60 | 2.09/2.07 → 1.17/1.18 | 0.46/0.44 → 0.41/0.40 |
| C_1 | 0.56/0.55 → 0.18/0.17 | 1.02/0.97 → 0.93/0.94 | 0.36/0.33 → 0.14/0.14 |
| C_0 | 0.58/0.62 → 0.13/0.14 | 1.06/1.08 → 0.28/0.27 | 0.36/0.40 → 0.12/0.11 |

The difference now agrees up and down within 3 % at ss_cold, 6 % at tt and 3 % at ff_hot (C_0, whose tau is 0.12 ns, 14 %). Each plate agrees within 10 % at ss_cold except C_8m (18 %), C_7 (13 %) and C_0 (14 %), and at tt and ff_hot, where the pfets are the stronger switch, the plates differ by up to 82 %. The MSB settles to 0.1 LSB in 4.7 ns at tt, 8.1 ns at ss_cold and 3.5 ns at ff_hot (11.1, 19.0 and 7.4 ns before), and the true and complement skew stays under 54 ps against 100 ps. convert8 at tt gives the same codes and draws 0.29 µA more. The switch gate width grows from 60 µm to 128 µm a side.
