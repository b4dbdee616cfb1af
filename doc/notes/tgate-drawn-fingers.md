# Drawn sampling gate: finger width and well loads

The first cut of the drawn gate split xn (16 µm) and xp (20 µm) into 2 µm fingers. Extracted, the on-resistance peaked at 509 Ω at ss_cold against the schematic's 431 Ω. The kit's models are binned on the finger width, and a schematic with the same devices split by hand into 2 µm fingers gave 508.8 Ω, so the binning, not the wiring, cost the 18 %. Fingers of at most 5 µm (xn as 4 × 4 µm, xp as 4 × 5 µm) bring the peak to 460 Ω at ss_cold, 305 Ω at tt and 221 Ω at ff_hot (`signoff sim signoff/tgate.toml tgate_ron`, extracted).

With the 100 Ω source and the 5.7 pF plate, 460 Ω gives a tracking time constant of 3.19 ns at ss_cold, at the 3.2 ns that the sampling budget allows. Fingers of 8 µm would read about 435 Ω. Two fingers a device moved the gate contacts that the script's s and sb columns expect, and DRC and LVS failed, so the 5 µm fingers stay until the gate is redrawn.

The schematic keeps one finger a device, so it reads about 7 % low at ss_cold. The converter simulates the extraction.

The well-load estimates (32 fF on the isolated p-well, 30 fF on the gate's own n-well) were ideal capacitors, which LVS refuses, and they left the schematic. Magic extracts a well as an area capacitance only, 0.12 fF/µm² with no sidewall and no bias dependence: 9.4 fF on pwell and 10.7 fF on nwell in all. The kit's junction models at the drawn areas and perimeters give 14 fF to 20 fF, so the extracted body switching is slightly optimistic. The estimates were about twice the drawn junctions.
