# necsar datasheet

necsar is a 10-bit, 1 MS/s fully differential SAR ADC on SKY130 for the I or Q baseband of a low-IF receiver. The input is sampled on the top plates of two binary arrays of cap_mim_m3_1 units through CMOS transmission gates, and ten comparisons against those arrays give the code. The comparator is an nfet_01v8_lvt preamplifier followed by a StrongARM latch with an SR latch, biased from a 10 µA input. The SAR control is synthesised SystemVerilog on sky130_fd_sc_hd.

The path is symmetric from the sampling gates to the latch. Every bit trial moves the two top plates by equal and opposite steps, so the comparator's input common mode stays at the sampled 0.9 V and the transfer is odd, which cancels the even harmonics.

Every figure below names the run that printed it and says whether it comes from the behavioural model, the schematic or an extracted layout. The comparator core, the sampling gates and the capacitor array sides are drawn and extracted (capacitance only), and every transistor bench simulates those extractions. The DAC drivers, the phase driver and the wiring between the blocks are the schematic with junction areas and estimated wire loads. "Extracted" in the tables means the drawn blocks extracted with the drivers as schematic. "CI" is `signoff run` on every configuration, as `.ci/run` does it on a clean clone.

## Functions

**Normal conversion.** A frame starts at the first rising clock edge with start high (edge 0). The gates track the input for two cycles and open at edge 2, the comparator decides the MSB after the following falling edge, and each of the next nine rising edges registers a decision and switches the next smaller capacitor pair. Edge 12 registers the LSB, loads code and strobes done for one cycle. With start held high, edge 12 is also edge 0 of the next frame, so conversions follow every 12 cycles (1 MS/s at 12 MHz). Inputs beyond the full scale give 0 or 1023, never a wrapped code. Reset aborts a frame without a strobe.

**Redundant conversion.** With the redundant pin high at edge 0, the frame samples for one cycle and takes eleven comparisons instead of ten. C_8 is built as C_8m (240 units) and C_r (16 units) on each half, and the redundant frame steps the threshold by 240, 128, 64, 32, 16, 16, 8, 4, 2 and 1 LSB, with C_r as the second 16 LSB step. The code is 512 + T10 + (b11 − 1)/2, where T10 is the threshold after the tenth step and b11 = ±1 the last decision, so the code range is 0 to 1023 with no clamp. The sum of the steps after each of the first five exceeds that step, so a wrong early decision is corrected as long as the input lies within 32 LSB (decision 1) or 16 LSB (decisions 2 to 5) of the threshold at which it was taken. A step that has not settled, a reference still recovering from the MSB's charge, or a late decision on a large residue is therefore forgiven in the first five trials. Decisions 6 to 11 are binary and have no such tolerance. The default frame switches C_8m and C_r together as C_8, so its conversion is the one of the specification. Frames of either kind follow each other back to back in any order, and a change of the redundant pin in mid-frame acts at the next edge 0.

**Test mode (DAC force).** test_en and force_code are latched at edge 0. A test frame always runs the default frame, whatever the redundant pin says, so the procedure below is the same in either mode. It samples as a normal one, and from edge 3 the array holds the state in which a normal conversion decides the transition into code K = force_code. cmp_out carries the comparator's registered decision and is read when done strobes at edge 12: it is 1 when the input lies above K's transition. code keeps the value of the last normal frame. For K = 0 the array stays at its start, as for K = 512, because code 0 has no transition below it.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vinp, vinn | analog in | differential input, 0.9 V ± 0.4 V each, driven through 100 Ω per pin |
| vrefp, vrefn | analog in | 1.3 V and 0.5 V references, each from a 10 Ω source |
| ibias | analog in | 10 µA bias current into the pin |
| vdd, vss | supply | 1.7 V to 1.9 V |
| clk | in | 12 MHz conversion clock |
| reset | in | active high, asserts asynchronously, released on a clock edge |
| start | in | a frame starts at the first rising edge with start high |
| test_en | in | test mode for the frame, latched at edge 0 |
| redundant | in | redundant frame for the frame, latched at edge 0, ignored in a test frame |
| force_code[9:0] | in | code whose transition a test frame decides, latched at edge 0 |
| code[9:0] | out | result of the last normal frame |
| done | out | one-cycle strobe at edge 12 of every frame that ran to its end |
| cmp_out | out | registered comparator decision in a test frame, 0 otherwise |

## Frame timing

| Rising edge | Sampling gates | Array | Comparator (after the following falling edge) | Logic |
|---|---|---|---|---|
| 0 | close | all halves to their start | ignored | latches test_en and force_code |
| 1 | closed | start | ignored | |
| 2 | open | start | decides d9 on the held sample | |
| 3 to 11 | open | switches C(11−n) by d(12−n) | decides d(11−n) | registers d(12−n) |
| 12 | close if start is high (edge 0 of the next frame) | back to start | | registers d0, loads code, done high for one cycle |

In the redundant frame the gates open one cycle earlier and the decisions are numbered b1 to b11.

| Rising edge | Sampling gates | Array | Comparator (after the following falling edge) | Logic |
|---|---|---|---|---|
| 0 | close | all halves to their start | ignored | latches test_en, redundant and force_code |
| 1 | open | start | decides b1 on the held sample | |
| 2 to 11 | open | steps s(n−1) in the direction of b(n−1) | decides b(n) | registers b(n−1) and adds its step |
| 12 | close if start is high | back to start | | registers b11, loads code, done high for one cycle |

The steps s1 to s10 are 240 (C_8m), 128, 64, 32, 16 (C_4), 16 (C_r), 8, 4, 2 and 1 LSB. Both frames load code at edge 12 from the accumulated steps and the last decision, and the latency from the end of sampling to code is eleven cycles in the redundant frame.

The sample is taken when the gates open at edge 2, and its code appears at edge 12, ten cycles (833 ns) later. code and done change together just after edge 12, and code holds until edge 12 of the next normal frame. The flow's constraints give the pins of the logic half a cycle to be read, so a receiver takes code and done at the falling edge after edge 12. start, test_en and force_code must be steady from half a cycle before edge 0 until after it.

## Highest clock

Both frames are specified at 12 MHz (1 MS/s). `make fmax` found how far each goes, on the schematic with the extracted comparator, with the routed logic's delay from the clock to the DAC controls (2.42 ns at the slow library corner) added to each half-cycle and the routed logic timed at the resulting period (doc/runs.md).

| Frame | tt (MHz) | ss_cold (MHz) | Limited by |
|---|---|---|---|
| default | 40.0 | 40.0 | the logic: code and done read at the falling edge after edge 12, with 10 ns of the half-cycle for the pin buffers and the receiver |
| redundant | 40.0 | 27.7 | at tt the logic as above, at ss_cold tracking in its one sample cycle |

On the transistors alone the default frame keeps every code within one LSB of its 12 MHz code up to 80 MHz at tt and 72 MHz at ss_cold, and the redundant frame up to 56 MHz and 32 MHz. The behavioural model predicts 72 and 56 MHz for the default frame and 52 and 32 MHz for the redundant frame at tt and ss_cold, from block runs at the same corner. The redundant frame is not the faster one, because it samples for one cycle, and its value is its tolerance of early settling, reference and decision errors.

## Operating conditions

| Condition | Min | Typ | Max |
|---|---|---|---|
| vdd (V) | 1.7 | 1.8 | 1.9 |
| Temperature (°C) | -40 | 27 | 85 |
| vrefp, vrefn (V) | | 1.3, 0.5 | |
| Input common mode (V) | | 0.9 | |
| Source impedance per input pin (Ω) | | 100 | |
| ibias (µA) | | 10 | |
| Clock (MHz), 1 ns edges | | 12 | |

The corners are ss_cold (ss, 1.7 V, -40 °C, high R and C), tt (1.8 V, 27 °C) and ff_hot (ff, 1.9 V, 85 °C, low R and C). `make crossings` also ran the shortest bench of every block and the eight-input conversion at five crossings of these ranges (doc/runs.md), and every row held there.

## Characteristics

Min and max are over the three corners and typ is tt, except for the two stretch rows, whose min, median and max are over five fixed seeds at tt.

| Parameter | Min | Typ | Max | Limit | Source | Run |
|---|---|---|---|---|---|---|
| SNDR, -1 dBFS near 100 kHz at 1 MS/s (dB) | 60.42 | 60.46 | 60.66 | ≥ 56 | model | CI, model_sine |
| SNDR in the redundant frame, as above (dB) | 60.43 | 60.46 | 60.66 | ≥ 56 (own row) | model | CI, model_sine |
| ENOB (bits) | 9.75 | 9.75 | 9.78 | | model | CI, model_sine |
| SFDR with mismatch, five seeds at tt (dBc) | 76.9 | 77.1 | 79.7 | ≥ 66 (stretch) | model | CI, model_sine |
| HD2 below HD3 with mismatch, five seeds at tt (dB) | 13.5 | 16.8 | 29.7 | ≥ 15 (stretch, missed) | model | CI, model_sine |
| Model codes against transistor codes, eight inputs (LSB) | 0 | 1 | 1 | ≤ 1 | model and extracted | CI, model_agree |
| Worst code distance from the least-squares line, eight inputs over ±0.7 V (LSB) | 0.31 | 0.58 | 0.58 | ≤ 3 | extracted | CI, convert8 |
| Gain (codes per 1.5625 mV) | 1.019 | 1.023 | 1.028 | 0.995 to 1.035 | extracted | CI, convert8 |
| Current from vdd, vrefp and vrefn, logic excluded (µA) | | 64.6 | | ≤ 200 at tt | extracted | CI, convert8 |
| Redundant frame: worst code distance from the least-squares line, eight inputs (LSB) | 0.31 | 0.58 | 0.58 | ≤ 3 (own row) | extracted | CI, convert8_redundant |
| Redundant frame: gain (codes per 1.5625 mV) | 1.019 | 1.023 | 1.028 | 0.995 to 1.035 (own row) | extracted | CI, convert8_redundant |
| Highest clock, default frame, tt and ss_cold (MHz) | 40.0 | 40.0 | | | extracted comparator, schematic gate and arrays, routed logic | `make fmax`, before the gate and arrays were drawn |
| Highest clock, redundant frame, ss_cold and tt (MHz) | 27.7 | 40.0 | | | extracted comparator, schematic gate and arrays, routed logic | `make fmax`, before the gate and arrays were drawn |
| Forced flip against normal transition, K = 8, 512, 1016 (LSB) | 0 | 0 | 0 | ≤ 1 | extracted | CI, testmode |
| Bracket ends that miss the transition or the flip, three codes | 0 | 0 | 0 | 0 | extracted | CI, testmode |
| Preamp input-referred noise, .noise estimate (µV rms) | 110.6 | 134.5 | 156.1 | ≤ 300 | extracted | CI, noise |
| Comparator offset sigma, 30 seeds, at -40 °C and 85 °C (mV) | | 3.07, 3.03 | | ≤ 5 | extracted | CI, offset |
| Comparator decision at 1 mV overdrive (ns) | 1.06 | 1.17 | 1.51 | ≤ 20 at ss_cold | extracted | CI at ss_cold, `signoff sim` at tt and ff_hot |
| Capacitance imbalance of the comparator's differential nets, worst pair (%) | | 0.66 | | ≤ 0.84 | extracted | CI, symmetry (comparator configuration) |
| Sampling gate on-resistance, worst over 0.5 V to 1.3 V (Ω) | 221 | 305 | 460 | ≤ 1000 | extracted | CI, tgate_ron (both configurations) |
| Array side: worst half weight against its unit count (LSB) | 0.0066 | 0.0081 | 0.0101 | ≤ 0.05 (own row) | extracted | CI, cdac_array |
| Array side: top-plate wiring, share of the plate (%) | 0.33 | 0.40 | 0.50 | ≤ 1 (own row) | extracted | CI, cdac_array |
| Top-plate attenuation a | 0.9785 | 0.9825 | 0.9854 | | extracted | CI, model_sine block run |
| Full scale 1.6·a (Vpp differential) | 1.566 | 1.572 | 1.577 | 1.6 | extracted | CI, model_sine block run |
| Logic bench on the model, failed checks | | 0 | | 0 | model and RTL | CI, logic_bench |
| Logic bench on the routed netlist, failed checks | | 0 | | 0 | routed netlist | CI, flow |
| Outputs unknown after reset | | 0 | | 0 | RTL, Icarus | CI, reset_test |
| Routed logic: violations, setup and hold slack (ns) | | 0, 1.58, 0.23 | | 0, ≥ 0, ≥ 0 | routed layout | CI, flow |

The SNDR is the model's, with the comparator's noise taken from the .noise estimate (ngspice has no periodic noise analysis) and the array's kT/C noise from its measured capacitance. The model takes every figure from block runs that its bench makes at the same corner: the half weights, attenuation and plate capacitance from the array with its switches, open gates and comparator load driven differentially (benches/cdac_weights.sp), the on-resistance over 33 levels, the gate's slower tracking in its first 30 ns while its wells leave the rails and the array's bottom plates settle, the injection at nine levels, the comparator offset by bisection, the noise, the comparator's input charge, each DAC channel's settling in both directions and the preamp's own pole. Its codes agree with the transistors within one code on convert8's eight inputs at every corner. The HD3 of the model is -79.2 dBc at tt and -83.0 and -82.9 dBc at ss_cold and ff_hot. At tt the gate's on-resistance over the input, its injection and the comparator's input charge each give about a third of it, and the transistor sine read below the LSB agrees within 0.4 dB (doc/notes/sine-hd3-drawn.md). The HD2 lies between -90.4 and -108.1 dBc at tt over the five seeds. It comes from the comparator's offset, which shifts every threshold alike and gives the quantisation error of the sine an even part, and not from the two gates' injection, whose difference between the sides is a few µV (doc/notes/hd2-below-hd3.md). Where the sine's peaks fall between the codes sets it, so it moves by 10 dB or more with small changes of the model: with the drawn gate and arrays one seed reads 13.5 dB and another 15.0 dB, while with nominal devices it reads 17.4, 21.3 and 20.3 dB at ss_cold, tt and ff_hot. The stretch row is judged at tt and gates nothing, and its miss is listed in signoff/pending.

The routed logic is timed at four library corners of sky130_fd_sc_hd (ss at 1.6 V at -40 °C and 100 °C, ff at 1.95 V at -40 °C and 100 °C) with a 5 % derate, and the worst figures are given.

## Full scale

With top-plate sampling and references 0.8 V apart, the array's steps are attenuated by a = C/(C + Cp) while the sampled input is not, so the full scale is 1.6·a Vpp differential. With the drawn gate and arrays a is 0.9854 at ss_cold, 0.9825 at tt and 0.9785 at ff_hot, which gives 1.577, 1.572 and 1.566 Vpp. The extraction's coupling from the plate to the bottom plates outside the units (about 350 fF a side) acts as a slightly larger unit and counts in C, the array's own wiring to vss is 0.33 % to 0.50 % of the plate, and each plate's route to its gate and the comparator is estimated at 10 fF until the blocks are joined. The gate's injection, which grows with the input, adds about 0.4 % more gain, so the fitted gain of convert8 is 1.019 to 1.028 codes per LSB and the usable range is slightly smaller again. The specification's 1.6 Vpp is therefore not met. ±0.78 V and ±0.80 V already clip at ff_hot with the drawn gate and arrays (`make fullscale`). This shortfall is listed in signoff/pending.

## Power and figure of merit

The converter draws 64.6 µA from vdd, vrefp and vrefn together at tt while converting, the logic excluded (CI, convert8, extracted), which is 116 µW at 1.8 V. With the model's ENOB of 9.75 at tt (model_sine, CI), the Walden figure of merit P / (2^ENOB · fs) is 135 fJ per conversion step, the logic excluded. The schematic with estimated wire loads drew 58.8 µA. The drawn arrays' bottom plates carry more wiring than the estimate (882 fF on the largest half against 110 fF), so the references take 6.7 µA each instead of 3.9 µA, and the wider switches' gates take 0.2 µA more from vdd.

## Area

| Block | Area (µm²) | Basis |
|---|---|---|
| Comparator core (preamp, StrongARM, SR latch, bias mirror) | 966 | drawn, 18.67 µm × 51.76 µm (doc/comparator_layout.png) |
| Capacitor arrays with their bottom-plate switches, two sides | 30 612 | drawn, one side 135.57 µm × 112.90 µm (doc/cdac_layout.png): 34 × 34 units of 1.5 µm with the dummy ring, and the 20 switches |
| Sampling gates, two | 314 | drawn, one gate 7.68 µm × 20.44 µm with its deep n-well |
| DAC drivers and phase driver | 600 | estimate |
| SAR logic | 10 800 | placed and routed by the flow at 30 % utilisation (CI, flow) |
| Total | about 43 300 | sum of the blocks, before the analog core is assembled |

The comparator core, the sampling gates and the array sides are drawn, and the areas above are their layouts' bounding boxes (`signoff run signoff/CONFIG.toml`, figure CELL.area_um2). The drivers are schematic and their area is an estimate. The sum leaves out the wiring between the blocks.

## Test-mode procedure

A production tester finds the transition into a code K with a few forced frames instead of a histogram. Each frame takes 12 clock cycles (1 µs at 12 MHz), and frames can follow back to back as long as the input is steady from edge 0 to edge 2 of each frame. In our testbench the input moves during the bit trials of the frame before.

1. Assert reset, release it, and hold start high. Keep test_en low.
2. Measure the gain. Convert at -0.6 V and +0.6 V differential and take the slope g in codes per 1.5625 mV and the code at the middle. The real transitions lie closer to the middle than the ideal points (K − 512) LSB by the gain, about 10 LSB near the ends.
3. Place the bracket. Convert once at the input where the measured line puts K's transition. From that code c, the transition lies between vin + (K − c − 2.5) LSB/g and vin + (K − c + 1.5) LSB/g, a 4 LSB bracket.
4. Set test_en high and force_code to K before edge 0 of the next frame, and keep them there.
5. Check the bracket. One forced frame at each end must give cmp_out 0 at the lower end and 1 at the upper end when done strobes.
6. Bisect. Four more forced frames halve the bracket to 1/4 LSB, each moving the end whose cmp_out matched.
7. Set test_en low again to return to normal conversion.

A code takes seven frames after the two gain frames (one conversion and six forced frames), 7 µs at 12 MHz. The method works at every code including the ends. On the transistors the forced flip matched the normal transition exactly for K = 8, 512 and 1016 at every corner (CI, testmode, extracted comparator, bracket_misses 0), and the logic bench checks the forced array state of every K from 0 to 1023 on the model (CI, logic_bench).

## Plots

The model's spectrum at tt, 16384 codes of a -1 dBFS sine at 99.91 kHz (1637 cycles), from `make plots`:

![Model spectrum at tt](model_spectrum.png)

The eight codes of convert8 on the transistors at tt, with their least-squares line and residuals, from `make plots`:

![convert8 codes at tt](convert8_codes.png)

The drawn comparator core, from `make layout-plot`:

![Comparator layout](comparator_layout.png)

One side of the capacitor array with its switches, from `make layout-plot`:

![Array layout](cdac_layout.png)

## Limits of this datasheet

- The full scale is 1.566 to 1.577 Vpp, short of the specification's 1.6 Vpp (signoff/pending).
- The SNDR, SFDR and harmonics are the model's. The one whole-converter dynamic check on the transistors is 64 conversions of a sine (`make sine-transistors`, doc/runs.md), which has no device noise and whose harmonic bins hold the quantisation error of 64 codes.
- Noise figures are .noise estimates.
- The comparator core, the sampling gates and the array sides are drawn. The DAC drivers and the phase driver are schematic, and the drawn blocks are not yet joined into one core, so the wiring between them is estimated.
- The highest clocks come from `make fmax` before the gate and arrays were drawn.
