# Comparator bench traps

A restricted `save` list stopped the `.noise` analysis. ngspice reported "no data saved for Noise analysis" followed by "Too many iterations without convergence", which looks like a convergence failure but is not one. The noise bench now saves onoise_spectrum and onoise_total explicitly before the `noise` command.

By default ngspice gives onoise_total in V rms. The noise bench sets `sqrnoise`, so the result file carries V² and scripts/noise.tcl takes the square root once. The integrated plot is the current plot right after `noise`, and its number changes with the analyses run before it, so nothing reads a plot by name.

At ss_cold the SR latch left its operating point in the wrong state and flipped about 8 ns into the transient, before the first decision. A target of `rise=1` then matched that flip and gave a negative decision time. The decision bench now starts its target search 1 ns before the decisive falling edge and prints tdec_ns only when the output was low before that edge and high after it.
