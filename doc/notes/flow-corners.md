# Corners and die margin of the logic flow

scripts/flow.tcl takes rtl/sar_logic.sv through the stock OpenROAD flow on sky130_fd_sc_hd and then times the routed layout with the SPEF that the flow extracts, one Liberty corner per openroad session. The first cut gave the flow two corners, ss_100C_1v60 as the slow one and ff_n40C_1v95 as the fast one. It routed clean, and both corners showed positive slack (setup 1.745 ns at the slow corner, hold 0.157 ns at the fast one).

The same layout timed at the other two ends of temperature gave:

| Liberty | Setup slack (ns) | Hold slack (ns) |
|---|---|---|
| ss_100C_1v60 | 1.745 | 0.174 |
| ss_n40C_1v60 | 1.600 | -0.032 |
| ff_n40C_1v95 | 3.287 | 0.157 |
| ff_100C_1v95 | 3.224 | 0.139 |

At 1.6 V the cells are slower cold than hot, so the cold slow corner is the real slow one. It also has the longest removal time of dfrtp_1 (1.12 ns), and the reset release, which the constraints allow right at a rising edge, missed it by 32 ps at the registers driven straight from the reset inverter. Among the fast corners the hot one has the least hold slack, so no pair of one slow and one fast library bounds every check. The flow now repairs and is timed at all four (slow_cold, slow_hot, fast_cold, fast_hot in flow/config.mk). Hold repair then places 14 delay cells instead of 13, and the worst figures are 1.645 ns of setup slack at slow_cold and 0.269 ns of hold slack at fast_hot.

The first route also took 548 s in the detailed-route stage, because the router kept one to three met3 spacing violations between VSS and pins at the right edge of the die for about 25 iterations before it cleared them. The default core margin of 1 µm puts the power via stacks next to the pins. With CORE_MARGIN = 4 the stage takes 77 s with two corners and about 90 s to 100 s with four, with no violation left, and the whole command takes about 3.5 to 4 CPU-minutes.
