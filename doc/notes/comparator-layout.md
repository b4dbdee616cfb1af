# Comparator core layout

layout/comparator.tcl draws the core from the kit's Magic generators, with every device left of x = 0 the mirror image of its partner on the right. The input pair is a cross-quad of w = 5 fingers (A A B B over B B A A) with a vss dummy at each row end, and the bias mirror is one row of twelve w = 5 fingers (dummy, T T D T T, dummy) around a shared vss. Each well or substrate region has its own tap ring, and the rings are joined by metal straps on the left and right edges. The band-limiting MIM capacitors sit over the mirror, whose vss bottom plates shield it.

## Traps

- The generator centres the cell's bounding box, not the device. With gate contacts on one side only (topc 0 or botc 0) the diffusion sits 0.155 um (nfet) or 0.18 um (pfet) away from the cell origin, towards the missing contact. The placement procedure moves the origin to undo this.
- A via pad wider than the metal it lands on leaves 0.13 um notches next to a neighbouring strip. Metal1 pads grow along the strip or pad they sit on, metal2 pads along their wire, and metal2 is drawn 0.28 um wide so that via2 pads fit inside it.
- Metal3 closer than 1.34 um to a MIM capacitor fails capm.11. The tail risers therefore stay on metal2 over the mirror and change to metal3 above the capacitors.

## Symmetry

The figures below are the total wiring capacitance of each net in the extracted netlist (`signoff extract signoff/comparator.toml comparator`, Magic, capacitance only), with the imbalance against the mean of the pair.

| Pair | Positive side (fF) | Negative side (fF) | Imbalance |
|---|---|---|---|
| inp, inn | 5.583 | 5.611 | -0.50 % |
| pre_p, pre_n | 15.227 | 15.230 | -0.02 % |
| xlatch_latp, xlatch_latn | 6.322 | 6.281 | +0.66 % |
| xlatch_dip, xlatch_din | 3.068 | 3.053 | +0.48 % |
| out, outb | 4.575 | 4.585 | -0.23 % |

The inputs must cross once between the rows, so one of them needs a second metal. With inp on metal2 and inn on metal3 over the whole crossing the imbalance was 1.69 %, and it flipped sign when the layers were swapped. Now both inputs carry an equal metal3 bar, and only inn's bar passes over the other net.

The latch buses between the PMOS and NMOS rows run on two tracks, and the lower track takes more coupling from the clock and vdd. Swapping the tracks at the axis through a metal2 and a metal4 jog made the total imbalance 1.49 %, because the metal2 jog couples to the din and dip risers, and moved the systematic offset of the extracted core from +0.42 mV to -0.85 mV (offset bench at tt without mismatch). The straight buses were kept. The schematic gives -0.02 mV in the same run, so the +0.42 mV comes from the layout. The specification judges the offset as a sigma over mismatch samples, which a systematic offset does not change.
