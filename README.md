# necsar

necsar is a 10-bit, 1 MS/s fully differential SAR ADC on SKY130 for the I or Q baseband of a low-IF receiver. A differential input of up to 1.6 Vpp around 0.9 V is sampled on the top plates of two binary capacitor arrays, and ten comparisons against those arrays give the code. Each conversion takes 12 cycles of the 12 MHz clock, two to sample and ten bit trials. A second frame of the same 12 cycles, chosen per conversion by the redundant pin, samples for one cycle and takes eleven trials with a repeated 16 LSB step, so that an early decision taken on a step that has not settled is corrected later. A DAC-force test mode lets a production tester find code transitions without histograms.

The path stays symmetric from the sampling switches to the latch, so the transfer is odd and the even harmonics cancel. Every bit trial moves the two top plates by equal and opposite steps, which keeps the comparator's input common mode at the sampled 0.9 V for the whole conversion.

```
 vinp --100 Ohm-- tgate --+-- top_p -- cdac (P) --+            +-- lclk -- phase_driver -- clk
                          |                       +-- comparator (preamp, StrongARM, SR latch, bias mirror) -- cmp
 vinn --100 Ohm-- tgate --+-- top_n -- cdac (N) --+                                  |
        s/sb from phase_driver    pa/pb/na/nb from dac_driver                        v
                                               sar_logic (SystemVerilog, d_cosim) -- code, done, cmp_out
```

## Results

The comparator core, the two sampling gates and the two capacitor array sides are drawn in Magic, and every bench that holds them simulates their extracted netlists (capacitance only). The DAC drivers, the phase driver and the wiring between the blocks are the schematic with junction areas and estimated wire loads. The SNDR and the spectral rows come from the behavioural model, model/necsar_model.sv, which takes its figures from block runs at the same corner (the array, the gate, the comparator) and wraps the RTL itself. The Source column says whether a figure comes from the model, the schematic or the extracted layouts, and the Run column the run that printed it. "Extracted" below means the drawn comparator, gates and arrays extracted, with the drivers as schematic. doc/datasheet.md has the full table, the timing, the area and the test-mode procedure.

| Parameter | ss_cold | tt | ff_hot | Limit | Source | Run |
|---|---|---|---|---|---|---|
| SNDR, -1 dBFS near 100 kHz at 1 MS/s (dB) | 60.66 | 60.46 | 60.42 | ≥ 56 | model | CI, model_sine |
| SNDR in the redundant frame, as above (dB) | 60.66 | 60.46 | 60.43 | ≥ 56 (own row) | model | CI, model_sine |
| SFDR with mismatch, worst of five seeds at tt (dBc) | | 76.9 | | ≥ 66 (stretch) | model | CI, model_sine |
| HD2 below HD3 with mismatch, worst of five seeds at tt (dB) | | 13.5 | | ≥ 15 (stretch, missed) | model | CI, model_sine |
| Model codes against transistor codes, eight inputs (LSB) | 0 | 1 | 0 | ≤ 1 | model, extracted | CI, model_agree |
| Worst code distance from the least-squares line, eight inputs over ±0.7 V (LSB) | 0.42 | 0.58 | 0.31 | ≤ 3 | extracted | CI, convert8 |
| Fitted gain (codes per 1.5625 mV) | 1.019 | 1.023 | 1.028 | 0.995 to 1.035 | extracted | CI, convert8 |
| Redundant frame: worst code distance from the least-squares line, eight inputs (LSB) | 0.42 | 0.58 | 0.31 | ≤ 3 (own row) | extracted | CI, convert8_redundant |
| Redundant frame: fitted gain (codes per 1.5625 mV) | 1.019 | 1.023 | 1.028 | 0.995 to 1.035 (own row) | extracted | CI, convert8_redundant |
| Highest clock, default frame (MHz) | 40.0 | 40.0 | | | extracted comparator, schematic gate and arrays, routed logic | `make fmax`, before the gate and arrays were drawn |
| Highest clock, redundant frame (MHz) | 27.7 | 40.0 | | | extracted comparator, schematic gate and arrays, routed logic | `make fmax`, before the gate and arrays were drawn |
| Current from vdd, vrefp and vrefn while converting (µA) | | 64.6 | | ≤ 200 at tt | extracted | CI, convert8 |
| Forced flip against normal transition, worst of K = 8, 512, 1016 (LSB) | 0 | 0 | 0 | ≤ 1 | extracted | CI, testmode |
| Preamp input-referred noise, .noise estimate (µV rms) | 110.6 | 134.5 | 156.1 | ≤ 300 | extracted | CI, noise (both configurations) |
| Comparator offset sigma, 30 seeds, at -40 °C and 85 °C (mV) | | 3.07, 3.03 | | ≤ 5 | extracted | CI, offset |
| Comparator decision at 1 mV after a large opposite decision (ns) | 1.51 | 1.17 | 1.06 | ≤ 20 at ss_cold | extracted | CI at ss_cold; `signoff sim` at tt and ff_hot |
| Capacitance imbalance of the comparator's differential nets, worst pair (%) | | 0.66 | | ≤ 0.84 | extracted | CI, symmetry |
| Comparator input charge, departure from a line over ±0.8 V (LSB) | -0.039 | 0.082 | 0.071 | 0.1 (review screen) | extracted | input_charge |
| Sampling gate on-resistance, worst over 0.5 V to 1.3 V (Ω) | 460 | 305 | 221 | ≤ 1000 | extracted | CI, tgate_ron (both configurations) |
| Gate injection, departure from a line over ±0.8 V (LSB) | -0.033 | -0.028 | 0.065 | | extracted | tgate_inject |
| Array side: worst half weight against its unit count (LSB) | 0.0066 | 0.0081 | 0.0101 | ≤ 0.05 (own row) | extracted | CI, cdac_array |
| Array side: top-plate wiring, share of the plate (%) | 0.33 | 0.40 | 0.50 | ≤ 1 (own row) | extracted | CI, cdac_array |
| Top-plate attenuation a | 0.9854 | 0.9825 | 0.9785 | | extracted | CI, model_sine block run |
| MSB half settling to 0.1 LSB (ns) | 8.57 | 4.64 | 3.14 | ≤ 30 (plan) | extracted | cdac_settle (model block run) |
| Transistor sine, 64 codes: SNDR (dB) | 61.33 | 60.99 | | | extracted, before the plates' route estimate | `make sine-transistors` |
| Transistor sine, 64 codes: HD3 (dBc) | -79.8 | -74.6 | | | extracted, before the plates' route estimate | `make sine-transistors` |
| Transistor sine below the LSB: HD3 (dBc) | -83.0 | -78.8 | | -80 (aim) | extracted, before the plates' route estimate | `make sine-transistors` |
| Logic bench on the model, failed checks | | 0 | | 0 | model and RTL | CI, logic_bench |
| Outputs unknown after reset | | 0 | | 0 | RTL, Icarus | CI, reset_test |
| Routed logic: violations, worst setup and hold slack (ns) | | 0, 1.58, 0.23 | | 0, ≥ 0, ≥ 0 | routed layout, four library corners, 5 % derate | CI, flow |
| Logic bench on the routed netlist, failed checks | | 0 | | 0 | routed netlist, the kit's cell models | CI, flow |

"CI" is the `signoff run` of `.ci/run` on a clean clone, and the other runs are `signoff sim CONFIG BENCH --corner C` as doc/runs.md records them. The offset row is judged at the typical process corner at both temperature ends, with the row's own 30 fixed seeds, and the extracted core adds a systematic offset of 0.2 mV to 0.7 mV that moves every transition alike. The transistor sine has no device noise, so its SNDR is quantisation and distortion only, and its reading below the LSB adds the plates' residue before the last decision to that decision's threshold (doc/notes/sine-hd3-drawn.md). The comparator core measures 18.67 µm by 51.76 µm (966 µm², doc/comparator_layout.png), a sampling gate 7.68 µm by 20.44 µm (157 µm²) and an array side 135.57 µm by 112.90 µm (15 306 µm², doc/cdac_layout.png). The full scale is 1.6 a Vpp, where a = C/(C + Cp) is the top-plate attenuation in the table, so 1.566 to 1.577 Vpp, about 2 % short of the specification's 1.6 Vpp. doc/runs.md gives the operating points, the test-mode brackets, the crossings, the mismatch runs and the CPU time of each bench.

## Using it

Two commands do all the set-up and checking. `make convert` builds the logic library and the layouts of the drawn blocks, runs the eight-input conversion at the typical corner and prints its codes. `make test` runs what CI runs: the unit tests of the measurement scripts and the logic, then `signoff run` on every configuration in signoff/. signoff/necsar.toml holds the whole converter's rows. signoff/comparator.toml, signoff/tgate.toml and signoff/cdac.toml hold the drawn comparator core, sampling gate and array side, each with its DRC, LVS and extraction and its rows on the block alone (extracted noise and symmetry, on-resistance, half weights and plate wiring).

The benches that CI runs are these. The seconds are each run's wall time in the last CI run on 8 cores, summed over its runs at each corner (scripts/cpu_table.tcl, doc/runs.md). That run took 992 s and 1.58 CPU-hours in all. Runs of the same design took 950 s and 1182 s (1.90 CPU-hours), so this machine's speed varies by about 30 % between runs.

| Bench | Purpose | ss_cold | tt | ff_hot |
|---|---|---|---|---|
| convert8 | eight DC inputs over ±0.7 V through the whole converter: linearity, gain, current | 109 | 139 | 132 |
| convert8_redundant | the same in the redundant frame | 138 | 123 | 131 |
| testmode | forced-code flips against normal transitions for three codes | 650 | 597 | 674 |
| noise | preamp input-referred noise, .noise estimate | 1 | 1 | 0 |
| offset | comparator offset by bisection, 30 seeds at -40 °C and 85 °C | | 272, 269 | |
| decision | comparator decision at 1 mV | 3 | | |
| tgate_ron | sampling gate on-resistance (necsar and tgate configurations) | 7 | 6 | 2 |
| cdac_array | half weights and plate wiring of one drawn array side (cdac configuration) | 7 | 8 | 2 |
| model_sine | block runs, then the model's 16384-code sine in both frames (tt with five seeds) | 124 | 778 | 116 |
| model_agree | block runs, convert8 on transistors and on the model | 276 | 263 | 258 |
| logic_bench, reset_test, flow | the SAR logic's bench, reset test and stock flow | | 13, 1, 188 | |

Longer runs are make targets whose results are recorded in doc/runs.md.

| Target | Run |
|---|---|
| `make bench BENCH=decision CORNER=ss_cold` | one bench at one corner |
| `make layout`, `make layout-plot` | the comparator core, the sampling gate and the array side in build/layout/ (one script each in layout/), and doc/comparator_layout.png and doc/cdac_layout.png |
| `make crossings` | the shortest bench of each block and convert8 at five crossings of the supply, temperature and process ranges (records/crossings.toml) |
| `make mismatch` | the comparator offset at ss_cold and ff_hot, the latch alone and convert8 with five seeds (records/mismatch.toml) |
| `make fullscale` | conversions at ±0.78 V and ±0.80 V at ff_hot |
| `make fmax` | both frames at clocks from 12 MHz to 80 MHz at tt and ss_cold on the transistors (records/fmax.toml) |
| `make sine-transistors CORNER=ss_cold` | 64 back-to-back conversions of a coherent sine on the transistors, with SNDR, SFDR, HD2 and HD3, and the model on the same inputs |
| `make bench BENCH=model_sine CORNER=tt` | the model's block runs and its 16384-point sine in both frames at one corner |
| `make model`, `make model-rate` | the model under Verilator in build/model/, and its conversions per CPU second on tests/cases/model_parameters_tt.txt |
| `tclsh scripts/model_compare.tcl OUT FOLDER...` | the model under Icarus and Verilator on model_sine's parameter files, side by side |
| `tclsh scripts/cpu_table.tcl build/signoff` | the seconds of every bench at every corner of the last signoff run |
| `make flow` | the SAR logic through the stock OpenROAD flow (flow/), timed at four library corners and simulated as routed |
| `make plots` | doc/model_spectrum.png and doc/convert8_codes.png, each captioned with its run |

The project needs these tools on the PATH: ngspice 45 with d_cosim and vlnggen, Verilator, Icarus Verilog, Magic, Netgen, KLayout, OpenROAD with the stock flow under $FLOW_HOME, gnuplot, tclsh 8.6 with tcltest, and `signoff`, with the kit under $PDK_ROOT. `.ci/run` installs the Debian packages among them (tcl, make, iverilog, g++, gnuplot-nox). The stock flow reads rtl/sar_logic.sv with its own Verilog reader, so no SystemVerilog plugin is needed. `signoff` is the project's sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failed item is listed, with its reason, in signoff/pending, the one list of what is not met or not built yet.

## Pins

| Pin | Direction | Notes |
|---|---|---|
| vinp, vinn | analog in | 0.9 V ± 0.4 V each, through 100 Ω per pin |
| vrefp, vrefn | analog in | 1.3 V and 0.5 V, each through 10 Ω from the bench |
| ibias | analog in | 10 µA into the pin |
| vdd, vss | supply | 1.7 V to 1.9 V, -40 °C to 85 °C |
| clk | in | 12 MHz |
| reset | in | active high, asserts asynchronously, released on a clock edge |
| start | in | a frame starts at the first rising edge with start high; frames follow back to back while it stays high |
| test_en, force_code[9:0] | in | DAC-force test mode, latched at edge 0 of a frame |
| code[9:0], done | out | code of the last normal frame of either kind, with a one-cycle strobe at each frame's edge 12 |
| cmp_out | out | registered comparator decision in a test frame, 0 otherwise |

## Files

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a file; cdac.spice is typed out by cdac.tcl, everything else is hand-written |
| layout/ | comparator.tcl, the Magic script that draws the comparator core from the kit's device generators |
| rtl/ | sar_logic.sv and the d_cosim wrapper necsar_cosim.v |
| model/ | the behavioural model necsar_model.sv, its conversion bench and the self-checking logic bench |
| flow/ | the stock OpenROAD flow's configuration, constraints and timing scripts for the SAR logic |
| benches/ | ngspice testbenches, one per figure group |
| scripts/ | Tcl scripts behind the Makefile targets and the bench post-processing |
| tests/ | tcltest unit tests, the Icarus logic bench, test inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| records/ | configurations for the recorded runs outside CI (crossings, mismatch, full scale) |
| doc/ | datasheet, design review table, recorded runs and design notes |
