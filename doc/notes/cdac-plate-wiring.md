# Top-plate wiring of the drawn array

The first drawn side joined its top plates with metal4 strips along each row, over a metal2 plane at vss that shielded the bottom-plate lines on metal1. Extracted, the plate carried 134 fF to vss besides its units, 2.26 % of the plate at tt and 2.81 % at ff_hot (cdac_array), against the schematic's 30 fF estimate. With the sampling gate and the comparator's input on the same plate, convert8 read a gain of 1.0402 codes/LSB at tt and 1.0501 at ff_hot, outside the adc_gain row (1.035). About 0.12 fF a unit came from the strips' fringe where they cross the gaps between units over the vss plane, and about 10 fF from the spine.

The shield has to lie between the top route and the bottom-plate lines, but it need not be at vss. Each unit now has a metal2 backplate on its own bottom plate that covers the gap to its right and the gap above its row, and the lines run only under plates and backplates. A strip over a gap then couples to the unit it leaves, which adds about the same to every unit and only scales the array. The spine runs over bare field beside the last column.

| Attempt | wiring_pct tt / ff_hot | weight_error_lsb tt / ff_hot | half_mismatch_lsb tt / ff_hot |
|---|---|---|---|
| strips over a vss plane (first cut) | 2.26 / 2.81 | 0.009 / 0.011 | 0.005 / 0.006 |
| backplates over the gaps between units, vss between rows | 1.17 / 1.45 | 0.033 / 0.041 | 0.007 / 0.009 |
| backplates also over the gap above each row but the last | 0.47 / 0.58 | 0.105 / 0.131 | 0.006 / 0.007 |
| the last row too | 0.45 / 0.56 | 0.063 / 0.078 | 0.008 / 0.010 |
| first row reaching toward the dummy row | 0.45 / 0.56 | 0.026 / 0.032 | 0.017 / 0.022 |
| centre rows reshaped, spine over bare field through both dummy rows | 0.47 / 0.58 | 0.020 / 0.025 | 0.008 / 0.010 |
| first and last rows out to the dummy plates | 0.46 / 0.57 | 0.015 / 0.018 | 0.008 / 0.010 |
| spine beside the last column | 0.43 / 0.54 | 0.018 / 0.023 | 0.008 / 0.010 |
| backplates down to their own tabs | 0.35 / 0.44 | 0.011 / 0.013 | 0.006 / 0.008 |
| slits of 0.14 µm between rows | 0.33 / 0.41 | | (DRC fails) |
| slits of 0.86 µm | 0.47 / 0.59 | 0.011 / 0.013 | 0.003 / 0.003 |
| slits of 0.58 µm (built) | 0.40 / 0.50 | 0.008 / 0.010 | 0.004 / 0.005 |

The plate's wiring to vss fell from 134 fF to 24 fF, and convert8 reads 1.0255 at ff_hot (1.0275 once each plate's route to the gate and the comparator was estimated at 10 fF). The price is on the bottom plates: the largest half carries 882 fF of wiring instead of 698 fF, and the MSB settles in 8.57 ns at ss_cold instead of 8.09 ns, far inside the 33 ns of a trial. Narrower slits between the rows' backplates save a few fF of top wiring for tens of fF on the bottom plates. Of the 24 fF left, the spine takes about 8.5 fF and the first and last rows about 3 fF each, where they face the dummy ring at vss.

The array's rows cdac_weight_error and cdac_plate_wiring (signoff/cdac.toml) hold the side to this. A slip that leaves the backplates out under one row lays its lines bare under the strips, and cdac_weight_error reads 0.122 LSB at tt against its 0.05.
