# Recorded runs

Each figure names the command that printed it, usually `signoff sim CONFIG BENCH --corner C --out DIR`. The figures are from the schematic with junction areas and estimated wire loads, taken before the comparator core was drawn (neutralising devices of 15 µm), except in the section on the drawn comparator, where the comparator is its extracted layout (capacitance only) and the rest of the converter stays schematic. CPU seconds are user time of that command, measured with `/usr/bin/time`, including about 1 s of signoff's own set-up, while up to four other simulations ran on the machine.

## Comparator operating point

The noise testbench prints the preamp's gain, its output common mode and the input pair's Vds - Vdsat, and the decision testbench prints the StrongARM pair's overdrive at the preamp's output common mode.

| Figure | ss_cold (ss, 1.7 V, -40 °C) | tt | ff_hot (ff, 1.9 V, 85 °C) |
|---|---|---|---|
| Preamp gain at 1 kHz | 4.90 | 5.07 | 5.10 |
| Preamp output common mode (V) | 0.540 | 0.741 | 0.941 |
| Input pair Vds - Vdsat (V) | 0.231 | 0.356 | 0.491 |
| StrongARM pair Vsg - abs(Vt) (V) | 0.486 | 0.619 | 0.734 |
| Preamp input-referred noise (µV rms) | 116.3 | 141.7 | 164.9 |
| Comparator input capacitance per side at 1 MHz (fF) | 41.6 | 39.3 | 38.6 |
| Decision at 1 mV after -50 mV (ns) | 1.117 | 0.881 | 0.764 |
| Comparator current from vdd, bias input included (µA) | 48.8 | 49.8 | 51.0 |

The output common mode at ff_hot is 0.94 V, lower than the 1.3 V that the plan estimated, and the latch overdrive is above the plan's 0.3 V at both extremes.

## Comparator offset

`signoff sim signoff/necsar.toml offset --corner tt --samples 30`, the row's own 30 fixed seeds, with 5.6 pF of MIM capacitance on each input.

| Temperature | Sigma (mV) | Range of the samples (mV) |
|---|---|---|
| -40 °C | 2.93 | -3.83 to 9.01 |
| 85 °C | 2.94 | -4.03 to 9.20 |

The mean of the samples is about +1.5 mV at both temperatures, while the nominal offset is -0.02 mV. The two temperatures share their seeds, so they are not independent.

`make mismatch` adds the process corners on the schematic, `signoff sim signoff/necsar.toml offset --corner ss_cold,ff_hot --samples 30`, with the same 30 seeds and each input loaded by benches/array_load.spice (5.61 pF).

| Corner | Sigma at -40 °C (mV) | Sigma at 85 °C (mV) | Range of the samples (mV) |
|---|---|---|---|
| ss_cold (ss, 1.7 V) | 3.02 | 3.02 | -3.98 to 9.11 |
| ff_hot (ff, 1.9 V) | 2.87 | 2.99 | -3.93 to 9.74 |

The StrongARM with its SR latch alone, `signoff sim records/mismatch.toml latch_offset --corner tt` (benches/latch_offset.sp, 30 fixed seeds), has an offset sigma of 7.69 mV at its own inputs, from -18.5 mV to 13.2 mV. Its inputs hang off one replica of a preamp diode load at half the tail current (0.73 V). Through the preamp gain of 5.07 (noise bench, tt) that is 1.52 mV at the comparator input, inside the 2.62 mV that the budget gives the latch's input pair and cross-coupled pairs together (review case R5).

## Sampling gate

The figures of this section are the schematic's; the section on the drawn gate and array has the extracted ones. The gate is an nfet_01v8_lvt of 16/0.15 in its own p-well and a pfet_01v8_lvt of 20/0.35, with both bodies switched to the input while it tracks (doc/notes/sine-hd3-ss-cold.md). tgate_ron sweeps the input from 0.5 V to 1.3 V in 25 mV steps with the gate closed, `signoff sim signoff/necsar.toml tgate_ron --corner C`.

| Figure | ss_cold | tt | ff_hot |
|---|---|---|---|
| Worst on-resistance (Ω) | 431.4 | 294.6 | 217.1 |
| On-resistance at 0.9 V (Ω) | 207.9 | 109.9 | 87.8 |
| Open-gate capacitance on the top plate (fF) | 19.5 | 18.4 | 17.0 |
| Hold droop over 10 cycles (LSB) | 0.00018 | 0.00016 | 0.0013 |

The first gate (nfet 8/0.15 with its body at vss) read 877, 387 and 290 Ω. The row tgate_on_resistance holds the worst figure to the plan's 1 kΩ at every corner.

tgate_inject opens one gate a side onto benches/array_load.spice after 70 ns of tracking, at nine levels from 0.5 V to 1.3 V with the N side at the mirrored level, and prints the held value minus the input, `signoff sim signoff/necsar.toml tgate_inject --corner C`. The model of the converter takes these curves.

| P-side input (V) | 0.5 | 0.6 | 0.7 | 0.8 | 0.9 | 1.0 | 1.1 | 1.2 | 1.3 |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold, held minus input (mV) | -1.051 | -0.967 | -0.849 | -0.634 | -0.389 | -0.104 | 0.300 | 0.765 | 1.209 |
| tt (mV) | -0.960 | -0.559 | -0.140 | 0.237 | 0.608 | 0.997 | 1.407 | 1.833 | 2.299 |
| ff_hot (mV) | -0.167 | 0.453 | 0.981 | 1.446 | 1.899 | 2.363 | 2.847 | 3.348 | 3.866 |

| Figure | ss_cold | tt | ff_hot |
|---|---|---|---|
| Differential error at +0.8 V (mV) | 2.260 | 3.259 | 4.034 |
| Slope of the error (% of the input) | 0.282 | 0.407 | 0.504 |
| Departure of the differential error from a line (LSB) | -0.024 | -0.037 | 0.067 |
| One side's array capacitance, AC (fF) | 6335 | 5667 | 5033 |

The differential error is odd in the input, as the symmetric gate pair makes it, and its departure from a line stays below 0.07 LSB, so injection is not what sets the third harmonic.

## Capacitor DAC

cdac_settle switches the MSB half of both sides through the real drivers. The figures below are the schematic's with wire loads, before the array was drawn and its switches widened; the section on the drawn gate and array has the present ones.

| Figure | ss_cold | tt | ff_hot |
|---|---|---|---|
| MSB settling to 0.078 mV a side (ns) | 14.2 | 7.83 | 4.94 |
| Top-plate step (mV) | 197.6 | 197.1 | 196.3 |
| dac_driver true and complement skew (ps) | 27.5 | 13.1 | 10.8 |

## Whole converter

convert8 at each corner, eight DC inputs from -0.7 V to 0.7 V in one transient.

| Figure | ss_cold | tt | ff_hot |
|---|---|---|---|
| inl_lsb | 0.405 | 0.429 | 0.310 |
| gain_lsb (codes per 1.5625 mV) | 1.0171 | 1.0212 | 1.0275 |
| supply_ua | 59.1 | 58.5 | 59.2 |

The codes at tt were 45, 178, 312, 445, 578, 711, 845 and 978 before the array was enlarged (gain 1.041, see doc/notes/tgate-injection.md). The ngspice log of the tt run gives 145 s of analysis for 8.3 µs of transient when run alone, 17.5 CPU seconds per simulated µs, against the plan's 20.

The same eight inputs with mismatch, `signoff sim records/mismatch.toml convert8 --corner tt` (row adc_linearity_seeds, five fixed seeds), draw each cap_mim_m3_1 unit and every transistor afresh. The codes move with the comparator offset and the line keeps its shape.

| Seed | Codes from -0.7 V to +0.7 V | inl_lsb | gain_lsb |
|---|---|---|---|
| nominal | 54 185 315 446 577 708 838 969 | 0.429 | 1.0212 |
| 1 | 51 181 312 443 574 704 835 966 | 0.405 | 1.0214 |
| 2 | 52 183 314 445 575 706 837 968 | 0.405 | 1.0220 |
| 3 | 57 187 318 449 580 710 841 972 | 0.405 | 1.0214 |
| 4 | 56 187 318 448 579 710 841 971 | 0.405 | 1.0214 |
| 5 | 56 187 318 449 579 710 841 972 | 0.405 | 1.0220 |

Eight codes over ±0.7 V cannot show the array's mismatch below the quantisation of the codes themselves. The 1.5 µm unit's mismatch (about 0.27 % a unit) puts the largest ratio error near 0.1 LSB, so the figures are set by rounding.

## Redundant frame

C_8 is split into C_8m (240 units) and C_r (16 units) on each half, and both frames run on the same array. `signoff sim signoff/necsar.toml convert8 convert8_redundant --corner C` converts convert8's eight inputs in each frame, on the schematic with the extracted comparator.

| Corner | Frame | Codes from -0.7 V to +0.7 V | inl_lsb | gain_lsb | supply_ua |
|---|---|---|---|---|---|
| ss_cold | default | 55 186 316 446 576 707 837 967 | 0.405 | 1.0177 | 59.2 |
| ss_cold | redundant | 55 185 316 446 576 707 837 967 | 0.393 | 1.0181 | 59.3 |
| tt | default | 53 184 315 446 577 707 838 969 | 0.464 | 1.0220 | 58.8 |
| tt | redundant | 53 184 315 446 577 707 838 969 | 0.464 | 1.0220 | 58.9 |
| ff_hot | default | 51 183 314 446 577 708 840 971 | 0.452 | 1.0266 | 60.2 |
| ff_hot | redundant | 51 183 314 446 577 708 840 971 | 0.452 | 1.0266 | 60.3 |

The default frame's codes at tt are the same as before the split (53 184 315 446 577 707 838 969), and its figures at ss_cold and ff_hot moved by at most one code. The redundant frame samples for one cycle instead of two and gives the same codes at 12 MHz, one code apart at -0.5 V at ss_cold. The convert8 run at tt took 128 CPU seconds on this machine.

## Highest clock

`make fmax` (scripts/fmax.tcl) converts eight inputs in each frame at fifteen clocks from 12 MHz to 80 MHz, at tt and ss_cold, on the schematic with the extracted comparator (`signoff sim records/fmax.toml fmax_default fmax_redundant --corner tt,ss_cold --samples 0 --at fclk=...`). The inputs lie 0.4 LSB beyond the thresholds where a late step shows first: ±256 LSB (decision 2, right after the C_8 step), 32 LSB (the redundant frame's decision 6, right after C_4's 16 LSB step) and 48 LSB (decision 7, right after C_r), each after a frame at the other end of the range (±0.7 V), so the gate tracks a change of about 1.1 V first. A frame's highest clock on the transistors is the last clock, in order, up to which every code stays within one LSB of its code at 12 MHz.

| Frame, corner | Codes at 12 MHz | Highest clock (MHz) | First miss | Codes at the first miss |
|---|---|---|---|---|
| default, tt | 53 768 969 255 53 544 969 560 | 80 (whole list) | none | |
| default, ss_cold | 55 767 967 256 55 544 967 559 | 72 | 80 MHz | 56 768 967 255 55 542 966 561 |
| redundant, tt | 53 768 969 255 53 544 969 560 | 56 | 64 MHz | 55 767 969 256 54 544 968 560 |
| redundant, ss_cold | 55 767 967 256 55 543 967 559 | 32 | 36 MHz | 56 765 967 257 55 543 967 560 |

The redundant frame is limited by tracking in its one sample cycle. As the clock rises, each code moves toward the input of the frame before: at ss_cold the code at +392 mV after -0.7 V falls 767, 766, 766, 765, 764, 762, 759, 755, 751 from 24 MHz to 56 MHz, and the one at -392 mV after +0.7 V rises from 256 to 272. The first frame after reset moves the same way, from the plates' state before it. The default frame tracks for two cycles and misses only at 80 MHz at ss_cold, at the input right after C_5's step (543 to 542 and 559 to 561 after C_4's), which is the DAC and preamp settling. At tt it keeps every code within one LSB up to 80 MHz. The transistor runs took about 26 minutes of wall time on five cores while other simulations shared the machine.

The logic in these runs is the d_cosim model, which takes no time, so the routed logic's delay from the clock to the DAC and sampling controls (2.42 ns at slow_cold in the flow at 83.333 ns) is added to each half-cycle. The flow then times the routed logic at that period and at a fixed list of periods (`tclsh scripts/flow.tcl --period NS --work DIR`, slow and fast library corners with the 5 % derate). The stated clock is the shortest period of that list at or above the transistors' period with the delay at which the flow meets setup and hold at every library corner with no routing violation.

| Period (ns) | 17.4 | 18.8 | 20 | 21 | 22 | 22.7 | 23 | 24 | 25 | 26 | 27 | 28 | 30 | 32 | 36 | 36.1 | 40 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Setup slack (ns) | -3.514 | -2.827 | -2.230 | -1.733 | -1.222 | -0.860 | -0.721 | -0.228 | 0.100 | 0.511 | 1.069 | 1.534 | 1.510 | 1.520 | 1.579 | 1.594 | 1.591 |
| Hold slack (ns) | 0.101 | 0.232 | 0.229 | 0.227 | 0.238 | 0.223 | 0.230 | 0.241 | 0.228 | 0.228 | 0.230 | 0.230 | 0.228 | 0.234 | 0.216 | 0.231 | 0.233 |
| Clock to port, slow_cold (ns) | 2.486 | 2.479 | 2.522 | 2.508 | 2.496 | 2.495 | 2.469 | 2.482 | 2.477 | 2.458 | 2.467 | 2.467 | 2.490 | 2.480 | 2.422 | 2.406 | 2.409 |

The flows ran side by side on five cores, about 17 minutes of wall time for all seventeen periods, with every route free of violations and the gate-level logic bench passing on each routed netlist. Below 25 ns the worst path is code and done to the pins, which the constraints have read at the falling edge after edge 12 with 10 ns left to the pin buffers and the receiver. The comparator's decision into the accumulator is no longer the worst path, since the logic forms the sum with the trial's step ahead of the decision and the decision only selects it.

| Frame, corner | Transistors (MHz) | With the logic's delay (ns) | Stated clock (MHz) | Limited by |
|---|---|---|---|---|
| default, tt | 80 or more | 17.4 | 40.0 | logic (pins) |
| default, ss_cold | 72 | 18.8 | 40.0 | logic (pins) |
| redundant, tt | 56 | 22.7 | 40.0 | logic (pins) |
| redundant, ss_cold | 32 | 36.1 | 27.7 | tracking in one cycle |

The model's prediction, `signoff sim records/fmax.toml model_fmax --corner tt,ss_cold --samples 0` (block runs at the corner, then the model at the same clocks on inputs beside ten thresholds, doc/notes/model-redundant.md), stands beside the transistors' highest clock.

| Frame, corner | Transistors (MHz) | Model (MHz) | What ends the model's list |
|---|---|---|---|
| default, tt | 80 or more | 72 | C_8's step at decision 2 |
| default, ss_cold | 72 | 56 | C_8's step at decision 2, near 240 LSB, a threshold that the transistor deck does not hold |
| redundant, tt | 56 | 52 | tracking in one cycle |
| redundant, ss_cold | 32 | 32 | tracking in one cycle |

The first cut of the model tracked through the DC on-resistance alone and put the redundant frame at 52 MHz at ss_cold. The gate's bodies still at the rails in the first few ns and the array's bottom plates settling behind the top plate make tracking slower, and the model now takes both from a block run (tgate_track).

The redundant frame is therefore slower than the default frame at ss_cold. Its value is the tolerance of its first five decisions, not speed. Starting the gate's tracking at the falling edge after the last decision, where b11 is held and no step follows, would give it half a cycle more; that was not built.

## Test mode

testmode runs 41 frames in one transient with stop, alter and resume, `signoff sim signoff/necsar.toml testmode --corner C`. Two conversions at -0.6 V and +0.6 V measure the gain first (gain_lsb). For each forced code K one conversion where that gain puts the transition sets a 4 LSB bracket, two conversions check its ends, four more bisect the normal transition to 1/4 LSB, and six forced frames do the same for the flip of cmp_out. The codes are 8, 512 and 1016, within 10 codes of each end and the middle (review case R12), and force_code and test_en swing between 0 and the corner's vdd (R10).

| K | Bracket at tt (mV) | Normal transition at tt (mV) | Forced flip at tt (mV) |
|---|---|---|---|
| 8 | -773.50 to -767.39 | -769.87 | -769.87 |
| 512 | -3.06 to 3.06 | 0.57 | 0.57 |
| 1016 | 767.39 to 773.50 | 771.02 | 771.02 |

These are the figures with C_8 split into C_8m and C_r (486 CPU seconds at tt). Before the split the transitions lay at -771.02, 0.19 and 771.02 mV, with the flips on them as now. At tt the measured gain is 1.0221 codes per LSB, every flip lies on its transition (error_lsb = 0), and no bracket end missed a transition (bracket_misses = 0). The ideal points of K = 8 and 1016 lie at ±787.5 mV, 16.5 mV (10.6 LSB) outside the real transitions, and a conversion there saturates, which is why the old bracket from the ideal point measured nothing at the ends. The tt run took 39 minutes of wall time for 44.6 µs of transient, on the schematic with wire loads, while about eight other simulations shared the machine.

The first codes, 257, 512 and 767 with the bracket from the ideal point, gave transitions within 0.25 LSB of their flips at every corner (850, 953 and 876 CPU seconds at ss_cold, tt and ff_hot for 39 frames).

## Drawn comparator core

layout/comparator.tcl draws the core (`make layout`, build/layout/comparator.gds, 18.67 µm by 51.76 µm, 966 µm²). `signoff run signoff/comparator.toml` passes DRC (the kit's KLayout deck and Magic's full rules), LVS (32 devices and 8 ports) and extraction (capacitance only, 121 fF of wiring). From here on every comparator figure in this record comes from the extracted netlist unless it says schematic, because signoff/necsar.toml gives the comparator its layout key.

| Figure, extracted | ss_cold | tt | ff_hot |
|---|---|---|---|
| Preamp noise vin_uv (µV rms) | 110.6 | 134.5 | 156.1 |
| Preamp gain at 1 kHz | 4.90 | 5.08 | 5.11 |
| Comparator input capacitance per side at 1 MHz (fF) | 51.4 | 49.5 | 49.0 |
| Decision at 1 mV after -50 mV (ns) | 1.51 | 1.17 | 1.06 |
| Nominal offset, no mismatch (mV) | 0.27 | 0.66 | 0.22 |
| Input charge departure from a line (LSB) | -0.039 | 0.082 | 0.071 |

Commands: `signoff sim signoff/comparator.toml noise --corner C`, `signoff sim signoff/necsar.toml decision offset --corner C --samples 0` and `signoff sim signoff/necsar.toml input_charge --corner C`. The schematic gave 0.02 mV of nominal offset, so the extracted core carries a systematic offset of 0.2 mV to 0.7 mV from its wiring. It moves every transition by the same amount, and the offset row judges the sigma about the mean. The input capacitance rose from 39 fF to about 50 fF with the extraction's wiring and the smaller neutralising devices (doc/notes/input-charge.md).

### Symmetry

scripts/symmetry.tcl reads the extracted netlist and prints each pair's capacitance imbalance, 100 (Ca - Cb) / mean, from the total wiring capacitance of each net (`signoff sim signoff/comparator.toml symmetry`).

| Pair | Positive side (fF) | Negative side (fF) | Imbalance (%) |
|---|---|---|---|
| inp, inn | 5.58 | 5.61 | -0.50 |
| pre_p, pre_n | 15.23 | 15.23 | -0.02 |
| xlatch_latp, xlatch_latn | 6.32 | 6.28 | +0.66 |
| xlatch_dip, xlatch_din | 3.07 | 3.05 | +0.48 |
| out, outb | 4.58 | 4.59 | -0.23 |

The row's limit of 0.84 % comes from scratch copies of the offset bench at tt without mismatch, each with a small capacitor added to one net of the schematic comparator. 0.05 fF on the latch output latp moved the offset by +149 µV and 0.5 fF on latn by -1254 µV, so 0.053 fF moves it by 0.1 LSB (0.156 mV), which is 0.84 % of the 6.3 fF that the extraction puts on each latch output. The inner nodes allow 0.037 fF (1.2 % of their 3.1 fF), a preamp output 4.3 fF, and 20 fF on one input moved nothing. The latch outputs are the most sensitive pair of the path, so every pair is held to their bound. The planted layout fault routes pre_p round the upper pair row on metal4, reads 2.88 % on the preamp pair and fails the row, while DRC and LVS still pass.

## Drawn sampling gate and array

layout/tgate.tcl and layout/cdac.tcl draw the sampling gate and one side of the array (`make layout`). Both read their sizes and counts from the schematics' own sources, cells/tgate.spice and the tables of cells/cdac.tcl. signoff/tgate.toml and signoff/cdac.toml are configurations of kind analog, each with its DRC (the kit's KLayout deck and Magic's full rules), LVS, extraction (capacitance only) and rows on the block alone, and signoff/necsar.toml gives both their layout keys, so every bench of the converter and every block run of the model simulates their extractions. Both converter arrays are instances of the one drawn side. The blocks are not yet joined into one drawn core, so each plate's route from its array to its gate and the comparator's input carries an estimate of 10 fF (about 100 µm of metal4) in cells/necsar_core.spice and in the weights bench that the model reads.

The gate measures 7.68 µm by 20.44 µm (156.9 µm², LVS 6 devices and 6 ports, 46.9 fF of wiring). xn and xp are drawn in fingers of at most 5 µm (4 × 4 µm and 4 × 5 µm), because the kit's models are binned on the finger width and 2 µm fingers read 509 Ω at ss_cold (doc/notes/tgate-drawn-fingers.md). The nfet's p-well sits in a deep n-well whose ring is at vdd. tgate_ron, `signoff sim signoff/tgate.toml tgate_ron --corner C` and the same with `--schematic`:

| Figure | ss_cold | tt | ff_hot |
|---|---|---|---|
| Worst on-resistance, extracted (Ω) | 460.2 | 305.5 | 220.7 |
| Worst on-resistance, schematic (Ω) | 431.4 | 294.6 | 217.1 |
| On-resistance at 0.9 V, extracted (Ω) | 239.1 | 113.9 | 85.3 |
| Open-gate capacitance on the top plate, extracted (fF) | 22.9 | 22.2 | 21.4 |

The extraction adds about 4 fF on the plate, mostly 5.3 fF of coupling between the interleaved in and out strips. tgate_inject on the drawn gate and arrays (`signoff sim signoff/necsar.toml tgate_inject input_charge --corner C`) gives an injection slope of 0.333, 0.477 and 0.573 % of the input and a departure from a line of -0.033, -0.028 and 0.065 LSB at ss_cold, tt and ff_hot (0.282, 0.407 and 0.504 % and -0.024, -0.037 and 0.067 LSB on the schematic), and the comparator's input charge departs from a line by -0.039, 0.082 and 0.071 LSB, as before.

The array side measures 135.57 µm by 112.90 µm (15 306 µm²). It is a grid of 34 × 34 painted units of 1.5 µm (the kit's generator draws none under 2 µm), 1024 active and a ring of 132 dummies with both plates on vss, which LVS drops as shorted. Every half of two or more units sits in quads mirrored about both centre lines, so its centroid is the array's centre (the layout's log prints each half's offset, 0.000 µm), and the single units of C_0 and the fixed pair take the four centre places. The bottom-plate lines run on metal1 under the plates and under metal2 backplates, each tied to its own unit's bottom plate, which screen them from the metal4 top-plate strips and put the strips' fringe on the unit they leave (doc/notes/cdac-plate-wiring.md). The 20 switches stand in a column on the left. `signoff run signoff/cdac.toml` passes DRC, LVS (1064 devices and 25 ports) and extraction. cdac_array (benches/cdac_array.sp) drives one side alone at 100 kHz with its plate floating and reads each half's share of the plate against its unit count:

| Figure, extracted | ss_cold | tt | ff_hot |
|---|---|---|---|
| Worst half against its unit count (LSB) | 0.0066 | 0.0081 | 0.0101 |
| Worst half a against its half b (LSB) | 0.0032 | 0.0040 | 0.0049 |
| Plate wiring, share of the plate (%) | 0.327 | 0.403 | 0.502 |

The first drawn side, with its strips over a vss plane, read 2.26 % of plate wiring at tt and 2.81 % at ff_hot, and convert8's gain 1.0501 at ff_hot against the row's 1.035 (doc/notes/cdac-plate-wiring.md). The present side gives 1.0275 at ff_hot in CI. The planted layout fault (tests/faults/cdac_last_row_backplates.patch) leaves the last row without backplates; DRC and LVS pass, and cdac_weight_error reads 0.122 LSB at tt against its 0.05.

The bottom-plate switches were widened so that a step settles alike up and down (review case R34, doc/notes/dac-settle-direction.md). cdac_settle on the extraction, `signoff sim signoff/necsar.toml cdac_settle --corner C`, time constant of the difference up and down (ns):

| Channel | ss_cold | tt | ff_hot |
|---|---|---|---|
| C_8 (8 and 9) | 0.94, 0.94 | 0.54, 0.54 | 0.37, 0.37 |
| C_8m | 0.80, 0.80 | 0.53, 0.53 | 0.37, 0.37 |
| C_7 | 0.96, 0.97 | 0.64, 0.62 | 0.45, 0.43 |
| C_6 | 0.94, 0.94 | 0.55, 0.54 | 0.36, 0.36 |
| C_5 | 1.02, 1.02 | 0.56, 0.56 | 0.36, 0.36 |
| C_4 | 1.67, 1.67 | 0.74, 0.75 | 0.49, 0.49 |
| C_r | 1.57, 1.56 | 0.72, 0.73 | 0.47, 0.48 |
| C_3 | 0.83, 0.83 | 0.31, 0.31 | 0.35, 0.34 |
| C_2 | 1.26, 1.28 | 0.61, 0.61 | 0.39, 0.38 |
| C_1 | 0.95, 0.95 | 0.17, 0.18 | 0.10, 0.09 |
| C_0 | 0.23, 0.23 | 0.08, 0.10 | 0.07, 0.07 |

| Figure, extracted | ss_cold | tt | ff_hot |
|---|---|---|---|
| MSB settling to 0.078 mV a side (ns) | 8.57 | 4.64 | 3.14 |
| dac_driver true and complement skew (ps) | 53.7 | 33.0 | 31.7 |

## Transistor sine

`make sine-transistors CORNER=C` runs `signoff sim signoff/necsar.toml sine64 --corner C`: a coherent sine of 7 cycles in 64 back-to-back conversions at 1 MS/s (109.4 kHz), 0.698 V peak differential, about -1 dBFS of the attenuated full scale, through the whole converter with the logic in d_cosim. scripts/spectrum.tcl takes the DFT of the 64 codes. The comparator is extracted and the rest is the schematic with the body-switched gate. A transient has no device noise, so these are distortion and quantisation only, and with 64 codes the quantisation error alone puts about -80 dBc into each bin.

| Corner | sndr_db | sfdr_dbc | hd2_dbc | hd3_dbc | enob |
|---|---|---|---|---|---|
| ss_cold | 61.13 | 69.34 | -88.09 | -85.52 | 9.86 |
| tt | 61.11 | 70.42 | -78.07 | -89.79 | 9.86 |
| ff_hot | 61.29 | 70.88 | -82.60 | -84.09 | 9.89 |

With the first gate the same run at ss_cold gave 59.48 dB of SNDR and -65.20 dBc of HD3 (review case R21, doc/notes/sine-hd3-ss-cold.md). The largest spur is now a high bin of the quantisation error, not a low harmonic. Each run took 51 to 53 CPU-minutes.

`make sine-transistors` also runs model_sine at the same corner and then the model on the same 64 inputs, sampled at the same instants of the sine, once with its comparator and kT/C noise and once without, since a transient has none. The runs at tt and ss_cold were repeated for this record, and the transistor figures above came out the same.

| Corner | Run | sndr_db | sfdr_dbc | hd2_dbc | hd3_dbc | Codes that differ from the transistors' |
|---|---|---|---|---|---|---|
| tt | transistors | 61.11 | 70.42 | -78.07 | -89.79 | |
| tt | model | 60.07 | 68.07 | -75.36 | -76.35 | 16 of 64, by one code |
| tt | model without noise | 60.94 | 67.94 | -80.74 | -72.31 | 16 of 64, by one code |
| ss_cold | transistors | 61.13 | 69.34 | -88.09 | -85.52 | |
| ss_cold | model | 60.87 | 69.00 | -76.31 | -76.57 | 18 of 64, by one code |
| ss_cold | model without noise | 60.77 | 70.04 | -79.66 | -72.87 | 15 of 64, by one code |

No code differs by more than one. The harmonic bins of 64 codes hold the quantisation error of the record, about -77 dBc a bin, so neither the transistors' HD3 nor the model's can be read below about -75 dBc from this record. Moving the sampling instant of the model without noise in steps of 1 ns over 4 ns moved its 64-point HD3 at tt between -70.7 and -80.5 dBc with every code still within one of the transistors'. The model's own 16384-point record puts HD3 at -76.6 dBc at tt and -86.2 dBc at ss_cold, and both stay below the stretch SFDR row's -66 dBc. The codes the model makes one lower than the transistors at tt outnumber those it makes one higher by 14 to 2, which is a shift of about 0.2 LSB between the two in this record, while convert8's eight DC codes agree exactly.

### With the drawn gate and arrays

The same runs with the drawn gate and arrays extracted (`make sine-transistors CORNER=tt` and `CORNER=ss_cold`, about 2040 CPU s each on a loaded machine, ff_hot not run). They were made before each plate's route to its gate and the comparator got its 10 fF estimate, which moves the attenuation by 0.17 % and nothing else. benches/sine64.sp now also reads each frame below the LSB: just before the last decision the plates' difference is the residue against that decision's threshold, the code with bit 0 set, so threshold plus residue in LSB is the input without the quantiser (fine.txt beside codes.txt). The LSB is taken at the plates without the attenuation, which scales the residue by about 2 % and puts under 0.02 LSB of error into any frame.

| Corner | Run | sndr_db | sfdr_dbc | hd2_dbc | hd3_dbc | Codes that differ from the transistors' |
|---|---|---|---|---|---|---|
| tt | transistors, 64 codes | 60.99 | 69.44 | -73.06 | -74.64 | |
| tt | transistors, below the LSB | 78.00 | 78.80 | -101.88 | -78.80 | |
| tt | model, 64 codes | 59.88 | 69.13 | -81.01 | -74.16 | 39 of 64, worst 2 |
| tt | model without noise, 64 codes | 60.40 | 70.04 | -75.03 | -76.10 | 40 of 64, by one code |
| tt | model's own 16384 codes (model_sine) | 60.46 | 79.24 | -100.07 | -79.24 | |
| ss_cold | transistors, 64 codes | 61.33 | 68.08 | -74.91 | -79.79 | |
| ss_cold | transistors, below the LSB | 78.45 | 83.04 | -110.27 | -83.04 | |
| ss_cold | model, 64 codes | 60.80 | 68.75 | -76.16 | -72.61 | 40 of 64, worst 2 |
| ss_cold | model without noise, 64 codes | 60.78 | 70.45 | -72.05 | -75.70 | 39 of 64, by one code |
| ss_cold | model's own 16384 codes (model_sine) | 60.66 | 82.94 | -100.28 | -82.94 | |

Below the LSB the third harmonic lies at -78.8 dBc at tt and -83.0 dBc at ss_cold, within 0.5 dB of the model's own long record at both corners. It misses the -80 dBc aimed at tt by 1.2 dB, and doc/notes/sine-hd3-drawn.md splits it into its causes. The model's 64 codes now differ from the transistors' in about 40 of 64, alternating with the sine's slope: fitted against the transistors' values below the LSB, the model samples 3.2 ns earlier at both corners, and with its sine moved by 3.2 ns only 6 (tt) and 1 (ss_cold) codes differ. The tree before the drawing, run again at tt on the same day (1695 CPU s), gives 36 of 64 with the same trend, so the shift is older than the drawing and not the drawn gate's (doc/notes/sine-hd3-drawn.md).

## Crossings of the ranges

`make crossings` runs `signoff sim records/crossings.toml tgate_ron tgate_inject cdac_settle noise decision offset convert8 --corner fs_cold_low,sf_cold_low,ff_hot_low,ss_cold_rc_low,ff_hot_rc_high --samples 0`, outside CI. records/crossings.toml takes every bench and row of signoff/necsar.toml and adds five corners of its own. Nominal devices, the extracted comparator, and the rest of the converter on the schematic with wire loads, with the body-switched sampling gate.

| Crossing | Process | vdd (V) | Temperature (°C) | R and C |
|---|---|---|---|---|
| fs_cold_low | fs | 1.7 | -40 | typical |
| sf_cold_low | sf | 1.7 | -40 | typical |
| ff_hot_low | ff | 1.7 | 85 | low |
| ss_cold_rc_low | ss | 1.7 | -40 | low |
| ff_hot_rc_high | ff | 1.9 | 85 | high |

| Figure | fs_cold_low | sf_cold_low | ff_hot_low | ss_cold_rc_low | ff_hot_rc_high | Limit |
|---|---|---|---|---|---|---|
| convert8 inl_lsb | 0.464 | 0 | 0.393 | 0.452 | 0.464 | ≤ 3 |
| convert8 gain_lsb | 1.0220 | 1.0234 | 1.0287 | 1.0281 | 1.0170 | 0.995 to 1.035 |
| convert8 supply_ua | 57.6 | 57.9 | 59.2 | 56.0 | 63.1 | ≤ 200 at tt |
| Preamp noise vin_uv | 109.7 | 116.5 | 156.3 | 116.5 | 147.6 | ≤ 300 |
| Preamp gain | 5.18 | 4.79 | 5.04 | 4.90 | 5.11 | |
| Preamp output common mode (V) | 0.710 | 0.496 | 0.742 | 0.542 | 0.942 | |
| Input pair Vds - Vdsat (V) | 0.413 | 0.136 | 0.297 | 0.237 | 0.496 | |
| Decision tdec_ns | 1.21 | 1.37 | 1.18 | 1.51 | 1.05 | ≤ 20 |
| StrongARM pair Vsg - abs(Vt) (V) | 0.580 | 0.468 | 0.734 | 0.485 | 0.734 | |
| Nominal offset (mV) | 0.415 | 0.220 | 0.366 | 0.269 | 0.220 | |
| Gate worst on-resistance (Ω) | 318 | 377 | 297 | 431 | 217 | ≤ 1000 |
| Gate injection slope (% of the input) | 0.460 | 0.309 | 0.475 | 0.355 | 0.401 | |
| Injection departure from a line (LSB) | -0.050 | 0.053 | 0.030 | -0.030 | 0.054 | |
| MSB settling (ns) | 7.60 | 12.94 | 4.96 | 9.65 | 7.35 | ≤ 30 |

At sf_cold_low the eight codes are exactly 131 apart (53 to 970), so they fit their line with no residual.

Note that the kit's continuous models name the skewed corners the other way round from the usual nfet-first reading for the LVT devices. parameters_fet_sf shifts vth0 of nfet_01v8_lvt by -0.027 V and of pfet_01v8_lvt by -0.149 V (a fast nfet and a slow pfet), and parameters_fet_fs does the opposite. So sf_cold_low is the preamp pair's tightest headroom and fs_cold_low is the case of a slow gate nfet with a fast gate pfet. Both were run.

Every row holds at every crossing and no block stopped working, so no crossing became a corner of the sign-off configuration. The tightest margins are the preamp pair's headroom at sf_cold_low (0.14 V, where the slow pfet loads pull the output common mode to 0.50 V) and the gain at ff_hot_low (1.0287 against 1.035). The run took 14 minutes of wall time on three cores while other simulations shared the machine.

The first run of the crossings, before the comparator was drawn and with the first gate (nfet 8/0.15 with its body at vss), also held every row. It gave the same comparator figures within a few percent on the schematic, a worst gate on-resistance of 877 Ω at ss_cold_rc_low and 645 Ω at sf_cold_low, and convert8 gains from 1.0171 to 1.0298.

## Full scale at ff_hot

`make fullscale` runs `signoff sim records/mismatch.toml fullscale --corner ff_hot --samples 0`: four conversions in one transient, nominal devices. ff_hot has the lowest capacitor corner and so the largest top-plate attenuation (fitted gain 1.0275 in convert8), which puts the saturation point at 512 LSB / 1.0275, about ±0.778 V.

| Differential input (V) | -0.80 | -0.78 | +0.78 | +0.80 |
|---|---|---|---|---|
| Code | 0 | 0 | 1023 | 1023 |

The run was made first on the schematic with the first gate, then again (`make fullscale`) with the extracted comparator and the body-switched gate, and last with the drawn gate and arrays extracted (129 CPU s; convert8's gain at ff_hot is 1.0275 with them too), and all three gave these codes. All four inputs saturate, which is the listed full-scale shortfall (1.6·a Vpp, here about 1.557 Vpp, against the specification's 1.6 Vpp). Codes clip at 0 and 1023 with no wrap.

## Behavioural model

model_sine and model_agree are command benches (scripts/model.tcl). Each run first simulates its blocks at its own corner and seed through signoff's header and netlist, each in a folder of its own (blocks/): benches/cdac_weights.sp for the 40 half weights (ten channels a half since C_8 was split into C_8m and C_r; 36 before), the attenuation and the plate capacitance, tgate_ron for the on-resistance at 33 levels, tgate_inject for each side's injection at nine levels, offset for the comparator offset by bisection, noise for the .noise estimate, input_charge for the comparator's charge departure, and, since the redundant frame, cdac_settle for each channel's settling, preamp_pole for the preamp's own pole and tgate_track for the gate's tracking in its first 30 ns (doc/notes/model-redundant.md). It writes parameters.txt from them and runs model/necsar_model.sv, in Icarus until the section on simulation cost below and under Verilator since. The comparator in every block run is the extracted core. The figures below are `signoff sim` runs with nominal devices, from a scratch configuration that includes signoff/necsar.toml and the same bench entries. They were made before the redundant frame. With the settling and the tracking start added, model_sine at tt reads 60.57 dB of SNDR and 77.2 dBc of SFDR, model_agree at tt still gives agree_lsb 0 with the transistors' codes 53 184 315 446 577 707 838 969, and a model_sine run takes about 4 CPU minutes instead of 140 s, because the first 32 ns of each sample phase are integrated in 0.5 ns steps. The CI run below has the figures of every corner.

| Block figure | ss_cold | tt | ff_hot |
|---|---|---|---|
| Attenuation a, P side | 0.98568 | 0.98273 | 0.97867 |
| Plate capacitance a side (pF) | 7.054 | 5.674 | 4.503 |
| MSB half weight (LSB of the 1024-unit side) | 252.3 | 251.6 | 250.5 |
| Comparator offset (mV) | 0.269 | 0.659 | 0.220 |
| Comparator noise, .noise estimate (µV rms) | 110.6 | 134.5 | 156.1 |

model_sine converts 16384 back-to-back frames of a sine of 1637 cycles (99.91 kHz) at -1 dBFS of the converter's own full scale (0.8·a·10^(-1/20) V peak differential) and takes its spectrum with scripts/spectrum.tcl. The table is `signoff sim signoff/necsar.toml model_sine --corner tt` and `--corner ss_cold,ff_hot --samples 0`, nominal devices.

| Model figure | ss_cold | tt | ff_hot |
|---|---|---|---|
| sndr_db | 60.69 | 60.53 | 60.45 |
| sfdr_dbc | 80.95 | 76.84 | 84.12 |
| hd2_dbc | -93.89 | -109.68 | -100.02 |
| hd3_dbc | -86.28 | -76.84 | -86.48 |
| hd2_below_hd3_db | 7.61 | 32.84 | 13.54 |
| enob | 9.79 | 9.76 | 9.75 |

The model integrates each plate exactly between the bench's input updates, 1 ns apart, in steps of at most 1 ns. With the on-resistance table tripled and no noise (4096 codes), an earlier version with fixed steps gave HD3 of -72.25, -72.14 and -72.12 dBc for steps of 0.25, 0.5 and 1 ns, and the present one -72.12 and -72.07 dBc for input updates 0.5 and 1 ns apart, so the step costs nothing that the figures show.

The ideal 10-bit converter gives 60.96 dB at -1 dBFS, so the comparator's noise and the array's kT/C noise cost 0.3 to 0.5 dB. At tt the third harmonic comes mostly from the comparator's input charge. Scratch runs of the model with tables left out of the same parameter file (4096 codes) gave -79.3 dBc without the charge alone, -77.7 dBc without the on-resistance, -82.2 dBc without the on-resistance and the charge, and -90.0 dBc without the injection as well, where the last is the quantisation and noise of the record.

The run at tt also draws the stretch rows' five fixed seeds, as CI does. Mismatch reaches every block run: each capacitor unit and each transistor of the array, gates and comparator.

| tt seed | offset_mv | sndr_db | sfdr_dbc | hd2_dbc | hd3_dbc | hd2_below_hd3_db |
|---|---|---|---|---|---|---|
| 1 | -0.61 | 60.49 | 74.86 | -96.40 | -74.86 | 21.54 |
| 2 | 1.15 | 60.52 | 78.61 | -92.66 | -78.61 | 14.05 |
| 3 | 0.66 | 60.40 | 72.91 | -96.67 | -72.91 | 23.76 |
| 4 | -0.02 | 60.33 | 75.44 | -101.12 | -75.44 | 25.68 |
| 5 | 5.84 | 60.43 | 76.04 | -100.44 | -76.04 | 24.39 |

Every seed meets the SFDR stretch row. Seed 2 misses hd2_below_hd3 by 0.95 dB, and its second harmonic is real: the same parameter file with the model's noise turned off gave HD2 at -94.0 dBc and HD3 at -78.6 dBc, and 1619 cycles instead of 1637 gave -97.0 dBc. Later runs with the model's tables changed one at a time put that second harmonic down to the comparator's offset acting on the quantiser, not to the two gates' injection (doc/notes/hd2-below-hd3.md). At ss_cold and ff_hot, where the third harmonic is near -86 dBc, the nominal devices already give only 7.6 and 13.5 dB. The row is a stretch row, judged at tt, and gates nothing. An earlier run of the same seeds with the model stepping in fixed 0.5 ns steps read 20.6 dB for seed 2, so single figures of the second harmonic move by a few dB with details of the model.

The first cut used 4096 codes of 409 cycles. In CI it gave SNDR 60.65, 60.54 and 60.57 dB and, at tt with five seeds, SFDR from 73.36 to 80.16 dBc and hd2_below_hd3 from 12.60 to 28.66 dB. Sample 2 missed the stretch row with HD2 at -92.75 dBc, which is the noise of one bin of a 4096-point record (about -94 dBc), not a harmonic. The same parameter file gave -91.5 dBc with the model's noise turned off, where the quantisation error fills the bin, and -100.5 dBc with 16384 codes, so the record went to 16384 codes.

model_agree runs benches/convert8.sp on the transistors beside the model on the same eight inputs.

| Corner | Transistor codes | Model codes | agree_lsb |
|---|---|---|---|
| ss_cold | 55 186 316 446 576 707 837 967 | 55 186 316 446 576 707 837 967 | 0 |
| tt | 53 184 315 446 577 707 838 969 | 53 184 315 446 577 707 838 969 | 0 |
| ff_hot | 51 183 314 446 577 708 840 971 | 51 183 314 446 577 709 840 971 | 1 |

The first weights bench drove both arrays in common mode and put the model two codes off at the ends (doc/notes/model-attenuation.md). A run of model_sine takes about 140 CPU seconds (60 s of block runs, 75 s of model), and one of model_agree about 240 s at tt, most of it the transistor conversion.

## Planted faults

Each fault is a patch in tests/faults/ that signoff applies to a copy of the project, and each must turn a passing row into a failing one.

| Fault | Patch | Row | What the faulty copy printed |
|---|---|---|---|
| fault_layout | pre_p_long_route.patch: pre_p routed round the upper pair row on metal4 | symmetry (comparator) | preamp pair 2.88 % against 0.84 %, with DRC and LVS still clean |
| fault_circuit | tgate_standard_vt.patch: the gate's switch pair on standard-Vt devices in cells/tgate.spice, which the fault's build draws into the layout as well | tgate_on_resistance (necsar) | with the gate drawn and extracted, 9589 Ω at ss_cold and 1033 Ω at tt against 1000 Ω; 542 Ω at ff_hot passes (7996, 961 and 521 Ω on the schematic before the gate was drawn) |
| fault_gate_threshold | the same patch | tgate_on_resistance_extracted (tgate) | the same figures, from the gate's own configuration |
| fault_circuit_model | cdac_c6_units.patch: C6 typed with 32 units in the unit table of cells/cdac.tcl; the fault's build (`make cdac layout`) types out cdac.spice and draws the array again, with the 64 freed places left as vss plates | sndr (necsar, model) | with the array drawn and extracted, 20.40, 20.42 and 20.43 dB at ss_cold, tt and ff_hot against 56 dB (20.39 to 20.41 dB on the schematic before) |
| fault_layout_backplates | cdac_last_row_backplates.patch: the loop that draws the array's metal2 backplates stops one row short, so the last row's bottom-plate lines lie bare under the top-plate strips | cdac_weight_error (cdac) | 0.122 LSB at tt against 0.05 LSB, with DRC and LVS clean |
| fault_logic_redundant | redundant_step.patch: the accumulator adds 8 instead of 16 for the C_r trial | logic_bench (necsar) | 1498 failed checks of 335438, all in groups with redundant frames |
| fault_logic | testmode_wrong_bit.patch: the test-mode multiplexer steers C_j by bit j of the forced code instead of bit j + 1 | logic_bench (necsar) | 9895 failed checks of 137728 (9973 of 335427 with the redundant frame's bench); only K = 0 and the codes whose set bits run unbroken down from bit 9 keep their array state |

The figures come from scratch copies of the project with the patch applied: `signoff sim signoff/necsar.toml tgate_ron --corner C`, `make layout` with `signoff extract` and scripts/symmetry.tcl, `signoff sim signoff/necsar.toml model_sine --corner tt,ss_cold,ff_hot --samples 0` after the fault's build (16384 codes; the 4096-code record of the first CI run with the model gave the same to 0.03 dB), and `tclsh scripts/logic_bench.tcl`. The drawn path's figures come from `signoff run signoff/necsar.toml --only faults` and `signoff sim signoff/cdac.toml cdac_array --corner tt` on a copy with the layout patch. signoff's faults check caught every one in the CI run below.

## CPU time per bench at tt

| Bench | CPU seconds, first converter | CPU seconds, this machine now |
|---|---|---|
| convert8 | 219 | 456 (246 with KLU and a 5 ns step limit; 155 against 213 beside it with bypass, reltol 5e-5 and trtol 14) |
| testmode | 953 | about 1300 for 41 frames with KLU and the step limit, 486 in the CI run before the simulation-cost stage; with bypass, reltol 5e-5 and trtol 14 about 0.75 of the old settings run beside it (782 against 1049 at ss_cold, 747 against 1000 at ff_hot, on a loaded machine) |
| noise | 1.5 | |
| offset, one sample | 7.7 (464 for the row's 60 runs) | |
| decision | 4.2 | |
| tgate_ron | 1.2 | |
| cdac_settle | 18 | |
| model_sine (block runs and 16384 codes) | | about 140 |
| model_agree (convert8 again, block runs, eight codes) | | about 300 |
| logic_bench | | 5 |
| reset_test | | under 1 |
| flow (stock OpenROAD flow and the gate-level logic bench) | | about 230 |

The same convert8 deck took 456 CPU seconds at tt in this session against 219 in the first, and neither the new gate (488 s with the first gate) nor the extracted comparator (475 s on the schematic) explains it, so the machine itself runs these decks about half as fast. The first CI run of this stage took 43 minutes, almost all of it testmode at about 50 CPU seconds a frame. `.option klu` and a 5 ns limit on the time step (`tran 1n T 0 5n`) brought convert8 to 246 s with every code unchanged (53 184 315 446 577 707 838 969 at tt), and convert8 and testmode now use both. The transistor sine and the full-scale deck kept the default solver and step, because their recorded runs were made with it.

The first whole run of `.ci/run` on a clean clone with an empty HOME took about 19 minutes on 8 cores: about a minute for the logic library and the unit tests (27 passed, 0 failed), and 914 s of wall time in signoff's spec check. It ended SIGNOFF OPEN, with every failed item on the pending list.

With the drawn comparator, the last CI run on a clean clone with an empty HOME, on an otherwise idle machine, took 25 minutes 10 seconds of wall time and 105 CPU-minutes on 8 cores: about a minute for the builds, the layout and the unit tests (107 passed, 0 failed), about 10 s for signoff/comparator.toml (DRC, LVS, extraction, noise at three corners, symmetry and the layout fault), ending SIGNOFF PASS, and 1472 s of wall time in the spec check of signoff/necsar.toml, most of it the three testmode runs. It ended SIGNOFF OPEN, with every failed item on the pending list. The run before it took 23 minutes 9 seconds with a transistor sine running beside it, so the spread between runs is a few minutes and the margin to 30 minutes is about five.

With the model, the logic flow and the two new faults, three CI runs on clean clones with an empty HOME took 23 minutes 4 seconds (the model's first cut, 4096 codes), 29 minutes 54 seconds (16384 codes with 0.5 ns steps, about 210 CPU seconds a model run) and 24 minutes 3 seconds (the present model, about 140 CPU seconds a run). In the last, the spec check of signoff/necsar.toml took 1200 s, still bounded by the three testmode runs, which start first and end after every other bench, and the faults check 218 s after it, most of it the model fault's three sine runs. signoff gives each of the three faults 2 of the 8 cores, so those three runs take two rounds. signoff/comparator.toml ran beside it on one core and ended SIGNOFF PASS, and signoff/necsar.toml ended SIGNOFF PASS too. The run used 132 CPU-minutes. The unit tests were 175 passed, 0 failed.

With the redundant frame, CI on a clean clone with an empty HOME took 26 minutes 5 seconds of wall time (1565 s) on 8 cores with nothing else running: the unit tests gave 228 passed, 0 failed, signoff/comparator.toml ended SIGNOFF PASS beside it, and signoff/necsar.toml spent 935 s in its spec check and 612 s in its faults check and ended SIGNOFF PASS. The run before it, the same design with a pending row over the stretch row that signoff refused, took 1544 s with every figure the same. A last run after a clean-up of the model's scripts, with every figure the same again, took 26 minutes 43 seconds (1603 s: 985 s of spec check and 595 s of faults), so the spread between runs is about a minute. The whole-converter benches are no longer the bound: testmode took 486 CPU seconds at tt and convert8 about 130, while a model_sine run now takes about 4 CPU minutes, and the model's runs (eight of model_sine, three each of model_sine_redundant and model_agree) end the spec check. The model fault's three sine runs on the two cores that signoff gives each fault take most of the faults check. The margin to 30 minutes is about four minutes, so testmode was not split by forced code.

| Figure from that CI run | ss_cold | tt | ff_hot |
|---|---|---|---|
| convert8 inl_lsb, gain_lsb | 0.405, 1.0177 | 0.464, 1.0220 | 0.452, 1.0266 |
| convert8_redundant inl_lsb, gain_lsb | 0.393, 1.0181 | 0.464, 1.0220 | 0.452, 1.0266 |
| testmode error_lsb, bracket_misses | 0, 0 | 0, 0 | 0, 0 |
| model_sine sndr_db, sfdr_dbc, hd3_dbc | 60.70, 82.2, -87.3 | 60.57, 77.2, -77.2 | 60.47, 84.3, -87.1 |
| model_sine hd2_below_hd3_db, nominal devices | 5.9 | 33.0 | 14.0 |
| model_sine_redundant sndr_db | 60.71 | 60.54 | 60.45 |
| model_agree agree_lsb | 0 | 0 | 1 |

| tt seed | offset_mv | sndr_db | sfdr_dbc | hd2_dbc | hd3_dbc | hd2_below_hd3_db |
|---|---|---|---|---|---|---|
| 1 | -0.61 | 60.47 | 75.19 | -97.11 | -75.19 | 21.91 |
| 2 | 1.15 | 60.50 | 78.95 | -97.85 | -78.95 | 18.90 |
| 3 | 0.66 | 60.40 | 72.73 | -100.15 | -72.73 | 27.42 |
| 4 | -0.02 | 60.33 | 74.64 | -101.28 | -74.64 | 26.65 |
| 5 | 5.84 | 60.42 | 76.85 | -101.58 | -76.85 | 24.73 |

## Simulation cost

### The model under Verilator

`make model` builds model/necsar_model.sv with its conversion bench and rtl/sar_logic.sv by Verilator 5.046 into build/model/convert_tb, once, as `make cosim` builds the d_cosim library. model_sine, model_agree, the fmax model and the model's unit tests run that binary, and scripts/model.tcl refuses it when a source has changed since the build. Icarus stays for the reset test, the logic bench and this comparison. model_sine now converts both frames from one set of block runs and prints the redundant frame's figures as redundant_*, so model_sine_redundant and its block runs are gone.

The first Verilator build drew the same value from `$dist_normal` every time, and a second difference came from Icarus drawing the plates' kT/C on the reset edge of sample (doc/notes/model-verilator-seed.md). With both mended, `tclsh scripts/model_compare.tcl OUT FOLDER... --seeds FOLDER...` ran the two simulators on the parameter files of `signoff sim signoff/necsar.toml model_sine --corner tt,ss_cold,ff_hot --out /tmp/work_model/sine_all` (nominal devices at each corner, and the five mismatch samples at tt). Each corner was compared code for code with the noise off, on a sweep of 512 DC levels over ±0.8 V and on the 16384-code sine, in both frames, and on the sine's figures with the noise on. Each tt seed was compared on the default frame's sine with the noise on. The sine's amplitude is model_sine's as printed (five decimals), so these figures differ from model_sine's own in the second decimal. Every code agreed, with the noise on as well as off.

| Parameters | Frame | Noise | Input | Codes differing | SNDR (dB), Icarus / Verilator | HD3 (dBc) | SFDR (dBc) | HD2 (dBc), not compared | CPU s, Icarus | CPU s, Verilator |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | default | off | DC sweep | 0 of 512 | | | | | 3.6 | 0.04 |
| tt | default | off | sine | 0 of 16384 | | | | | 194.1 | 1.19 |
| tt | default | on | sine | 0 of 16384 | 60.56 / 60.56 | -77.16 / -77.16 | 77.16 / 77.16 | -103.64 / -103.64 | 178.9 | 1.14 |
| tt | redundant | off | DC sweep | 0 of 512 | | | | | 2.9 | 0.02 |
| tt | redundant | off | sine | 0 of 16384 | | | | | 151.3 | 1.04 |
| tt | redundant | on | sine | 0 of 16384 | 60.55 / 60.55 | -76.39 / -76.39 | 76.39 / 76.39 | -99.09 / -99.09 | 140.7 | 0.95 |
| ss_cold | default | off | DC sweep | 0 of 512 | | | | | 3.6 | 0.04 |
| ss_cold | default | off | sine | 0 of 16384 | | | | | 194.0 | 1.05 |
| ss_cold | default | on | sine | 0 of 16384 | 60.69 / 60.69 | -87.56 / -87.56 | 82.26 / 82.26 | -93.07 / -93.07 | 193.0 | 1.13 |
| ss_cold | redundant | off | DC sweep | 0 of 512 | | | | | 3.2 | 0.05 |
| ss_cold | redundant | off | sine | 0 of 16384 | | | | | 156.5 | 1.55 |
| ss_cold | redundant | on | sine | 0 of 16384 | 60.71 / 60.71 | -86.04 / -86.04 | 81.97 / 81.97 | -96.04 / -96.04 | 140.6 | 1.08 |
| ff_hot | default | off | DC sweep | 0 of 512 | | | | | 3.5 | 0.04 |
| ff_hot | default | off | sine | 0 of 16384 | | | | | 186.8 | 1.01 |
| ff_hot | default | on | sine | 0 of 16384 | 60.49 / 60.49 | -86.24 / -86.24 | 84.64 / 84.64 | -101.70 / -101.70 | 192.3 | 1.03 |
| ff_hot | redundant | off | DC sweep | 0 of 512 | | | | | 3.6 | 0.03 |
| ff_hot | redundant | off | sine | 0 of 16384 | | | | | 151.9 | 1.12 |
| ff_hot | redundant | on | sine | 0 of 16384 | 60.46 / 60.46 | -86.48 / -86.48 | 82.36 / 82.36 | -99.26 / -99.26 | 139.1 | 0.97 |
| tt_sample_1 | default | on | sine | 0 of 16384 | 60.48 / 60.48 | -75.11 / -75.11 | 75.11 / 75.11 | -97.32 / -97.32 | 190.7 | 1.23 |
| tt_sample_2 | default | on | sine | 0 of 16384 | 60.52 / 60.52 | -78.80 / -78.80 | 78.80 / 78.80 | -98.24 / -98.24 | 190.2 | 1.10 |
| tt_sample_3 | default | on | sine | 0 of 16384 | 60.39 / 60.39 | -72.53 / -72.53 | 72.53 / 72.53 | -99.47 / -99.47 | 178.3 | 1.10 |
| tt_sample_4 | default | on | sine | 0 of 16384 | 60.35 / 60.35 | -74.50 / -74.50 | 74.50 / 74.50 | -97.86 / -97.86 | 192.7 | 1.41 |
| tt_sample_5 | default | on | sine | 0 of 16384 | 60.42 / 60.42 | -77.04 / -77.04 | 77.04 / 77.04 | -101.40 / -101.40 | 185.3 | 1.11 |

`make model-rate` runs the binary on tests/cases/model_parameters_tt.txt, the parameter file of that tt run, kept as a benchmark input. It gave 13430 conversions per CPU second in the default frame and 17246 in the redundant frame (16384 codes in 1.22 and 0.95 CPU s), against about 85 per CPU second in Icarus (16384 codes in about 194 CPU s, table above). It is a benchmark, not a timed test.

### Whole-converter decks

testmode, convert8 and convert8_redundant now take `.option klu bypass=1 reltol=5e-5` with `set xtrtol=14`. doc/notes/testmode-cpu.md gives where a frame's CPU time goes (72 % in the kit's device evaluation, 111 accepted and 33 rejected timepoints a clock cycle, about 4.3 step cuts a cycle at the bridges' edges) and the fifteen settings tried. Run side by side on a loaded machine, testmode took 0.745 of the CPU time of the old settings at ss_cold and 0.747 at ff_hot, and every code, bracket, transition and flip stayed the same at every corner, as did convert8's codes in both frames. The 450 CPU s a corner of the plan is not reached, and it stands in signoff/pending.

### The drawn gate and arrays

convert8 at tt, the tree before the gate and arrays were drawn against the tree with both extracted, run side by side on one core each (`signoff sim signoff/necsar.toml convert8 --corner tt`, user CPU time from /usr/bin/time): 91.7 CPU s before and 116.2 CPU s after, 1.27 times, or 11.0 and 14.0 CPU s per simulated µs. With capacitance only, the extraction adds no node to the array: each plate and bottom-plate net stays one node, and the array side's netlist holds 458 coupling capacitors (118 of them under 0.1 fF), which cost next to nothing. What costs is the devices. The switches are drawn as 92 fingers a side in place of the schematic's 40 devices, and the gate as 12 in place of 6, and the kit's device evaluation is most of a whole-converter run. No coupling threshold was set, since dropping the capacitors would save nothing measurable. Fewer, wider fingers in taller switch rows would take back part of it.

### CI

`.ci/run` on a clean clone of the last design commit (70965a5, the drawn gate and arrays with each plate's route estimate), with an empty HOME, on 8 cores with nothing else running, exited 0 after 992 s of wall time, with 5614 s of user and 80 s of system CPU time (1.58 CPU-hours) by /usr/bin/time around the whole of it, nearly all of it `make test`. The unit tests gave 254 passed, 0 failed. signoff/comparator.toml, signoff/tgate.toml, signoff/cdac.toml and signoff/necsar.toml all ended SIGNOFF PASS, every planted fault caught. That is within the 20 minutes and 2 CPU-hours of the drawn path, and over the 15 minutes and 1.5 CPU-hours of the simulation-cost stage. The run of the same design before a comment change (4763251) took 950 s and 5479 CPU s.

Two earlier runs of this stage show how much the machine varies. The same design, on the commit before the last records and plots, took 1182 s and 6850 CPU s (1.90 CPU-hours) with testmode at 832 to 891 s a corner, because its cores ran about 30 % slower (user CPU time grew as much as the wall time). The design without the plates' 10 fF route estimate took 956 s and 5283 CPU s with testmode at 568 to 589 s. A run before those, whose gate fault's patch no longer applied to the gate's schematic, took 945 s with every other figure the same.

The table below is printed by `.ci/run` from the last run's build folder (scripts/cpu_table.tcl). Its figures are each run's wall seconds, from its command file to its last log. ngspice's own timers give wall time too (doc/notes/ci-time.md), and every run is one thread, so a run's figure bounds its CPU time from above. The CI runs of the simulation-cost stage, before the gate and arrays were drawn, had testmode at 942 to 996 s a corner and convert8 at 223 to 244 s, on a day when the machine was slower again. Runs of different days are therefore not comparable bench by bench, and the side-by-side figure above (1.27 times) is the one to take for the drawing's cost.

Generated by scripts/cpu_table.tcl from the build/signoff folder of that CI run: seconds of each run, from its command file to its last log, summed over the runs of each corner.

| Configuration | Check | Bench | tt | ss_cold | ff_hot | tt_temp_-40 | tt_temp_85 | Total |
|---|---|---|---|---|---|---|---|---|
| cdac | spec | cdac_array | 8 | 7 | 2 |  |  | 17 |
| cdac | fault fault_layout_backplates | cdac_array | 1 | 0 | 2 |  |  | 3 |
| comparator | spec | noise | 7 | 7 | 1 |  |  | 15 |
| comparator | spec | symmetry | 0 |  |  |  |  | 0 |
| comparator | fault fault_layout | symmetry | 0 |  |  |  |  | 0 |
| necsar | spec | convert8 | 139 | 109 | 132 |  |  | 380 |
| necsar | spec | convert8_redundant | 123 | 138 | 131 |  |  | 392 |
| necsar | spec | decision |  | 3 |  |  |  | 3 |
| necsar | spec | flow | 188 |  |  |  |  | 188 |
| necsar | spec | logic_bench | 13 |  |  |  |  | 13 |
| necsar | spec | model_agree | 263 | 276 | 258 |  |  | 797 |
| necsar | spec | model_sine | 778 (6 runs) | 124 | 116 |  |  | 1018 |
| necsar | spec | noise | 1 | 1 | 0 |  |  | 2 |
| necsar | spec | offset |  |  |  | 272 (30 runs) | 269 (30 runs) | 541 |
| necsar | spec | reset_test | 1 |  |  |  |  | 1 |
| necsar | spec | testmode | 597 | 650 | 674 |  |  | 1921 |
| necsar | spec | tgate_ron | 0 | 0 | 1 |  |  | 1 |
| necsar | fault fault_circuit | tgate_ron | 0 | 0 | 0 |  |  | 0 |
| necsar | fault fault_circuit_model | model_sine | 116 | 120 | 119 |  |  | 355 |
| necsar | fault fault_logic | logic_bench | 12 |  |  |  |  | 12 |
| necsar | fault fault_logic_redundant | logic_bench | 11 |  |  |  |  | 11 |
| tgate | spec | tgate_ron | 6 | 7 | 1 |  |  | 14 |
| tgate | fault fault_gate_threshold | tgate_ron | 2 | 0 | 1 |  |  | 3 |
| all | | | | | | | | 5687 |

The CI runs of the simulation-cost stage on clean clones of f09bda0 and e990301 took 1208 s (6153 CPU s) and 1237 s (5626 CPU s) (doc/notes/ci-time.md).
