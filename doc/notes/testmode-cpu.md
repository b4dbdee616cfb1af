# testmode CPU time

testmode is one transient of 44.7 µs, 535 clock cycles in 41 frames of 13 cycles, with the logic in d_cosim and the rest of the converter on transistors (the extracted comparator, the schematic elsewhere). The control block stops after every frame, sets the next input, test_en and force_code, and resumes. With `.option klu` and a 5 ns step limit the run took 486 CPU seconds at tt in the last CI run. The figures below come from runs of the same decks, built by signoff and started by hand with two extra saved nodes (the top plates) and `rusage all`, which change nothing in the solution.

## Where the time goes

| Item, old settings at tt | Value |
|---|---|
| Accepted timepoints | 59454 (111 a cycle) |
| Rejected timepoints | 17545 (33 a cycle) |
| Newton iterations | 315280 (4.1 for each timepoint tried) |
| Matrix load, that is device evaluation | 359 s, 72 % of the transient |
| KLU factor and solve | 38 s and 13 s |
| Truncation error | 17 s |
| Rest of the transient (convergence tests, events, output) | 73 s |
| Parsing, setup and the control block | 6.5 s |

Almost all of the time goes into the kit's BSIM4 models. perf put 89 % of the samples in ngspice itself and 7.5 % in libm's exp and log, against 0.4 % in XSPICE's digital models and 0.05 % in the Verilator logic. The 3585 equations are cheap to solve. The 41 stops, the alters and the twelve `meas` of each frame take a few seconds in all.

Timepoints fall by part of the clock cycle as below, counted from the start of the clock's rising ramp. ss_cold and ff_hot are within two timepoints of tt in every window.

| Window | What moves | Timepoints a cycle |
|---|---|---|
| 0 to 1.25 ns | clock ramp, latch clock, comparator reset | 28 |
| 1.25 to 5 ns | logic outputs 1 ns after the edge, bottom-plate drivers, array | 23 |
| 5 to 41.5 ns | settling tail of the array | 10 |
| 41.5 to 46.5 ns | falling edge, comparator decision, SR latch | 41 |
| 46.5 to 83.3 ns | nothing | 10 |

Cycles that hold edge 0 or edge 12 (sampling starts, done strobes, the run stops) take about 128 timepoints, the second tracking cycle 94 and the hold cycles about 105.

The step is cut by a factor of five or more about 4.3 times a cycle. The cuts come at the corners of the clock ramp, where the logic's outputs change (each dac_bridge sets a breakpoint at the change and another at the end of its 100 ps ramp) and at the falling edge. After each cut ngspice restarts at first order with a tenth of the smaller of the last step and the gap to the next breakpoint, so the cuts account for roughly 15 of the 111 timepoints of a cycle. The other edge timepoints are set by the truncation error of the gate edges. XSPICE lowers trtol from 7 to 1 in any deck with A devices (every log says "Reducing trtol to 1 for xspice 'A' devices"), and trtol 7 halved the timepoints of the short piece below. The rejected timepoints are all truncation rejections, because raising itl4 from 10 to 40 left every count unchanged.

## How close the figures sit to the numerics

Each figure comes from a bisection whose last step lies within 1/4 LSB of the transition, so it rests on the sign of a top-plate difference of a few hundred µV against the comparator's threshold. We compared the top-plate difference just before each decision with a converged run at reltol 1e-5, with which a run at reltol 1e-4 agrees to 1.1 µV rms. The old settings are 11.9 µV rms from it over the first four frames at tt, and any change of solver settings brings a new error of about that size. In five of the six searches at tt, some setting that changed the top-plate difference at the deciding edge by 26 µV or less moved the last step, once against the direction of the change, so the comparator's own numerics take part as well. The last step of the normal search for K = 512 lies at 383.3 µV, on the comparator's threshold, and trtol 2 flipped it while the top plates stayed the same to 0.1 µV. A faster setting can therefore be expected to keep every figure only if its own error is well below that of the old settings.

## What was tried

The first four frames at tt (4.5 µs) served as a short piece. CPU time on this machine, shared with other work, changed by a factor of up to 2.5 for the same deck over a day, so each setting was timed against the old settings run beside it. Where no such run was made, the counts stand alone. The error is the rms and the largest change of the top-plate difference at the 40 decisions of the piece against the converged run. trtol above 1 is set with `set xtrtol=N` in the control block.

| Settings on top of KLU and the 5 ns limit | Accepted, rejected | Iterations | CPU against old | Error, rms and max (µV) | Whole run |
|---|---|---|---|---|---|
| old: trtol 1, reltol 1e-3 | 6395, 1921 | 34048 | 1 | 11.9, 23.7 | reference |
| trtol 7 | 3208, 610 | 18418 | | gain code at +0.6 V 903 against 904 | |
| trtol 2 | 4968, 1352 | 26975 | 0.88 | 32.6, 102 | tt: three transitions moved by 1/4 LSB |
| bypass | 6398, 1896 | 33937 | 0.70 | 40.8, 79.7 | tt: transition_mv_8 moved |
| bypass, trtol 2 | 4963, 1329 | 26570 | 0.62 | 43.1, 72.1 | moved at every corner, error_lsb 0.24 |
| chgtol 1e-13 | 3334, 555 | 18937 | | codes moved | |
| abstol 1e-10 | 6404, 1914 | 33537 | | 11.5, 23.0 | |
| itl4 40 | 6395, 1921 | 34048 | same work | the same solution | |
| Gear | 8137, 2565 | 40335 | 1.29 | 18.1, 19.5 | |
| reltol 5e-4 | 7822, 2484 | 40090 | 1.25 | 3.6, 5.0 | |
| bypass, reltol 1e-4, trtol 7 | 7105, 2208 | 38847 | 0.86 | 10.7, 19.5 | |
| bypass, reltol 1e-4, trtol 10 | 6408, 1922 | 35575 | 0.70 | 10.6, 18.5 | tt: flip_mv_8 moved |
| bypass, reltol 5e-5, trtol 20 | 6387, 1920 | 35917 | 0.64 | 13.0, 25.8 | |
| bypass, reltol 5e-5, trtol 10 | 7807, 2480 | 41868 | 0.86 | 4.0, 7.2 | |
| bypass, reltol 5e-5, trtol 14 | 7117, 2195 | 39249 | 0.74 | 6.5, 11.2 | every code and figure the same at every corner |

Bypass lets ngspice skip a device whose terminal voltages have not moved since the last iteration and reuse its last evaluation. Most gates of the converter are idle at any moment, so it removes about 40 % of the matrix load, but its test uses reltol, and at 1e-3 it moves the top plates by about 40 µV. reltol also sets the truncation budget together with trtol, so the error follows trtol × reltol (1e-3 for the old settings) and the bypass tolerance, which is reltol alone.

## Chosen settings

testmode and the frames of convert8 now use `.option klu bypass=1 reltol=5e-5` and `set xtrtol=14`, a truncation budget of 7e-4. The bypass test is then 20 times tighter than before, the timepoints rise by 11 % and the Newton iterations by 16 %, and bypass still saves about a quarter of the CPU time. On the short piece the error is 6.5 µV rms against 11.9 µV for the old settings. The setting with reltol 1e-4 and trtol 10 took 0.70 of the time at the accuracy of the old settings, but it moved the last forced step for K = 8 at tt, where the converged run sides with the old settings, so we took the more accurate one.

Whole runs, in CPU seconds. The runs of one row ran at the same time, each on its own core, beside other work on the machine, so only runs of one row compare.

| Runs | tt | ss_cold | ff_hot |
|---|---|---|---|
| old settings, signoff, morning | 656 | 701 | 631 |
| old settings, by hand | 507 | 528 | 490 |
| new settings, by hand | 779 | 796 | 787 |
| new settings, signoff, beside old settings by hand | 775 | 782, against 1049 | |
| new settings, signoff, beside old settings by hand | | | 747, against 1000 |

Beside each other the new settings took 0.745 (ss_cold) and 0.747 (ff_hot) of the CPU time of the old ones, and 0.74 on the short piece at tt. At the 486 s that the last CI run took at tt, that is about 365 s. On this machine the absolute figures depend on its other load more than on the settings, and the old settings took from 490 s to 1049 s for one corner during the day. In the CI run of these settings, with every core busy, each corner took 942 to 973 s of wall time (doc/runs.md), so the 450 CPU s a corner that the budget asks for is not reached, and it stands in signoff/pending.

The figures of the new settings at every corner equal those of the old settings, and so do the code and cmp_out of every one of the 41 frames. A converged run at reltol 1e-4 (trtol 1, no bypass, 1737 to 1816 CPU s) gives the same codes and figures at every corner as well. Against it the top-plate difference at the deciding edges of the 41 frames is 4.3, 8.4 and 8.5 µV rms with the new settings at tt, ss_cold and ff_hot, and 8.7, 11.9 and 5.5 µV rms with the old ones.

## convert8

The frames file of convert8 and convert8_redundant takes the same settings. The eight codes of both frames stay the same at every corner (53 184 315 446 577 707 838 969 at tt in both frames), so inl_lsb and gain_lsb do too, and supply_ua moves by at most 0.009 µA.

| CPU seconds | tt | ss_cold | ff_hot |
|---|---|---|---|
| convert8, old settings | 213 | 214 | 207 |
| convert8, new settings, beside it | 155 | 159 | 131 |
| convert8_redundant, new settings, beside both | 146 | 161 | 151 |
| convert8_redundant, old settings, later | 189 | 191 | 195 |

fmax_default, fmax_redundant and the mismatch run of convert8 include the same frames file, so they run with the new settings too. They were not rerun.
