# Settling measure in cdac_settle

The first settling figure read 83 ns where the waveform settled in 8 ns. The measure takes the last crossing of the 0.078 mV error band, and the MSB returns at 4T, so the return edge supplied that crossing. The error is now multiplied by a window that closes at the final sample (1 ns before 4T).

A related trap is in the control block. A vector made with `let` after an analysis belongs to that analysis's plot, and the next `op` or `tran` opens a new plot in which it is not found, so a figure goes missing. Both testbenches create their results before the first analysis (in the const plot) and take the corner's parameters in with `.csparam`.
