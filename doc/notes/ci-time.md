# CI past 30 minutes with the drawn comparator

The first CI run with the drawn comparator took 43 minutes, and almost all of it was the three testmode runs at about 50 CPU seconds a frame. The extracted comparator and the new gate were not the cause. convert8 at tt took 456 CPU seconds with them, 475 s with the schematic comparator and 488 s with the first gate. The same deck had taken 219 s in the first session, so this machine runs these decks about half as fast.

Both whole-converter benches ran with ngspice's default sparse solver and a maximum step of 1 ns, which `tran 1n T` implies. Tried on convert8 at tt, with every code unchanged (53 184 315 446 577 707 838 969):

| Settings | CPU seconds |
|---|---|
| default solver, 1 ns step limit | 456 |
| default solver, 5 ns | 298 |
| default solver, 20 ns | 294 |
| KLU, 1 ns | 295 |
| KLU, 5 ns | 246 |

convert8 and testmode now use `.option klu` and `tran 1n T 0 5n`. CI took 23 and 25 minutes in the two runs after the change. The margin to 30 minutes is therefore only about five minutes, and the next stage's benches must stay out of CI or be short. The transistor sine and the full-scale deck kept the old settings, because their recorded runs were made with them.

The model stage added model_sine (eight runs), model_agree (three transistor conversions), the flow and two faults. Its first CI run took 23 minutes. Moving the model to 16384 codes with 0.5 ns steps took it to 29 minutes 54 seconds, because the model fault's three sine runs come after the spec check and share 2 cores. Integrating the tracking exactly between the input's 1 ns updates, with a direct look-up of the on-resistance, brought a model run from about 210 to 140 CPU seconds and CI back to 24 minutes (doc/runs.md).

The redundant frame added convert8_redundant and model_sine_redundant at every corner, a logic fault, and three block runs to every model run (cdac_settle, preamp_pole and tgate_track). The model's tracking start, integrated in 0.5 ns steps for the first 32 ns of each sample phase together with the DAC's return, doubled a model_sine run to about 4 CPU minutes, and the model runs now end the spec check rather than testmode. CI took 26 minutes 5 seconds, and 26 minutes 43 seconds in the last run. The first place to win time back is the model's inner loop, whose DAC-return settling in the tracking steps takes about half of a run (a 2048-code run took 25.4 CPU s with every figure, 19.1 s without the tracking table and 13.2 s without the settling figures).
