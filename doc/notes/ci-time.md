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

The simulation-cost stage set a budget of 15 minutes and 1.5 CPU-hours on 8 cores. Three things were done toward it, and CI took 1208 s and 6153 CPU s after them (1603 s and about 8100 CPU s before):
- The model runs under Verilator (about 1.2 CPU s for 16384 codes, against about 195 s in Icarus), and model_sine prints both frames from one set of block runs, so model_sine_redundant's three runs are gone. A model run is now its block runs, 85 to 112 s of wall time each in CI.
- cdac_settle steps every channel both ways at a 0.25 ns step limit with KLU, 17 to 20 CPU s against 19 to 30 s for the old one-way bench.
- The whole-converter decks take device bypass with a tighter reltol, about three quarters of their former CPU time with every figure unchanged (doc/notes/testmode-cpu.md).

testmode is now the whole bound: each corner took 942 to 973 s of wall time in that run, and the spec check 975 s. The other spec runs add up to about 4100 s, about 520 s on 8 cores, so the budget needs testmode near 650 s in CI, and testmode must stay one bench since its figure is locked. Both figures stand in signoff/pending.

The per-bench table in doc/runs.md gives each run's wall seconds. ngspice has no CPU timer of its own here: its "analysis time" grew from 4.4 s to 11.4 s when a busy loop shared its core, with 5.7 s of user and system time, and `rusage cputime` prints nothing, and a `shell` line in a control block ran nothing in batch mode. The total CPU time of CI comes from bash's `time` around `make test` in .ci/run.

With the sampling gate and the array sides drawn, extraction keeps capacitance only and adds no node, but the switches' fingers and the gate's make every whole-converter run 1.27 times as costly (convert8 at tt, the two trees side by side: 91.7 against 116.2 CPU s). CI on a clean clone then took 956 s of wall time and 5283 CPU s (1.47 CPU-hours), with testmode at 568 to 589 s a corner, which bounds the spec check at 660 s, and the faults check after it at 252 s. An hour later, with each plate's route estimated at 10 fF and nothing else changed, it took 1182 s and 6850 CPU s (1.90 CPU-hours), with testmode at 832 to 891 s, because the machine's cores ran 30 % slower (user CPU time grew as much as the wall time). Two last runs of the same design, after records, plots and a comment only, took 950 s and 5479 CPU s with testmode at 619 to 635 s, and 992 s and 5694 CPU s with testmode at 597 to 674 s. All four are within the drawn path's 20 minutes and 2 CPU-hours, the slow one with 18 s to spare, and all three miss the 15 minutes of the simulation-cost stage. A machine this variable makes the budget a figure of the day as much as of the design, so the side-by-side rate is the figure to watch. Fewer, wider fingers in the array's switch rows would take back part of the 27 %.
