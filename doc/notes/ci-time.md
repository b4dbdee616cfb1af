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
