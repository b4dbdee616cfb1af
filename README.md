# necsar

necsar is a 10-bit, 1 MS/s fully differential SAR ADC on SKY130 for the I or Q baseband of a low-IF receiver. A differential input of up to 1.6 Vpp around 0.9 V is sampled on the top plates of two binary capacitor arrays, and ten comparisons against those arrays give the code. Each conversion takes 12 cycles of the 12 MHz clock, two to sample and ten bit trials. A DAC-force test mode lets a production tester find code transitions without histograms.

The path stays symmetric from the sampling switches to the latch, so the transfer is odd and the even harmonics cancel. Every bit trial moves the two top plates by equal and opposite steps, which keeps the comparator's input common mode at the sampled 0.9 V for the whole conversion.

```
 vinp --100 Ohm-- tgate --+-- top_p -- cdac (P) --+            +-- lclk -- phase_driver -- clk
                          |                       +-- comparator (preamp, StrongARM, SR latch, bias mirror) -- cmp
 vinn --100 Ohm-- tgate --+-- top_n -- cdac (N) --+                                  |
        s/sb from phase_driver    pa/pb/na/nb from dac_driver                        v
                                               sar_logic (SystemVerilog, d_cosim) -- code, done, cmp_out
```

## Results

All figures are from the schematic with junction areas and estimated wire loads. None is from an extracted layout yet, and none from the behavioural model, which is not written yet. Each was printed by `signoff sim signoff/necsar.toml BENCH --corner C` on the bench named.

| Parameter | ss_cold | tt | ff_hot | Limit | Bench |
|---|---|---|---|---|---|
| Worst code distance from the least-squares line, eight inputs over ±0.7 V (LSB) | 0.40 | 0.43 | 0.31 | ≤ 3 | convert8 |
| Fitted gain (codes per 1.5625 mV) | 1.017 | 1.021 | 1.028 | 0.995 to 1.035 | convert8 |
| Current from vdd, vrefp and vrefn while converting (µA) | 59.1 | 58.5 | 59.2 | ≤ 200 at tt | convert8 |
| Preamp input-referred noise, .noise estimate (µV rms) | 116 | 142 | 165 | ≤ 300 | noise |
| Preamp gain at 1 kHz | 4.90 | 5.07 | 5.10 | | noise |
| Comparator decision at 1 mV after a large opposite decision (ns) | 1.12 | 0.88 | 0.76 | ≤ 20 at ss_cold | decision |
| Forced flip against normal transition, worst of K = 257, 512, 767 (LSB) | 0.25 | 0.25 | 0 | ≤ 1 | testmode |
| Comparator offset sigma, 30 seeds, at -40 °C and 85 °C (mV) | | 2.93, 2.94 | | ≤ 5 | offset |
| Sampling gate on-resistance, worst over 0.5 V to 1.3 V (Ω) | 877 | 387 | 290 | ≤ 1000 (plan) | tgate_ron |
| MSB half settling to 0.1 LSB (ns) | 14.2 | 7.83 | 4.94 | ≤ 30 (plan) | cdac_settle |

The offset row is judged at the typical process corner at both temperature ends, with the row's own 30 fixed seeds. doc/runs.md gives the operating points, the test-mode brackets and the CPU time of each bench. The full scale is 1.6 a Vpp, where a = C/(C + Cp) is the top-plate attenuation (0.98 at tt, from the fitted gain), so it is about 2 % short of the specification's 1.6 Vpp.

## Using it

Two commands do all the set-up and checking. `make convert` builds the logic library and the comparator layout, runs the eight-input conversion at the typical corner and prints its codes. `make test` runs what CI runs: the unit tests of the measurement scripts and the logic, then `signoff run` on every configuration in signoff/. signoff/necsar.toml holds the whole converter's rows, and signoff/comparator.toml the drawn comparator core with its DRC, LVS, extracted noise and symmetry rows.

Longer runs are make targets whose results are recorded in doc/runs.md.

| Target | Run |
|---|---|
| `make bench BENCH=decision CORNER=ss_cold` | one bench at one corner |
| `make layout`, `make layout-plot` | the comparator core in build/layout/, and doc/comparator_layout.png |
| `make crossings` | the shortest bench of each block and convert8 at five crossings of the supply, temperature and process ranges (records/crossings.toml) |
| `make mismatch` | the comparator offset at ss_cold and ff_hot, the latch alone and convert8 with five seeds (records/mismatch.toml) |
| `make fullscale` | conversions at ±0.78 V and ±0.80 V at ff_hot |
| `make sine-transistors CORNER=ss_cold` | 64 back-to-back conversions of a coherent sine on the transistors, with SNDR, SFDR, HD2 and HD3 |

The project needs these tools on the PATH: ngspice 45 with d_cosim and vlnggen, Verilator, Icarus Verilog, Magic, Netgen, KLayout, tclsh 8.6 with tcltest, and `signoff`, with the kit under $PDK_ROOT. `signoff` is the project's sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failed item is listed, with its reason, in signoff/pending, the one list of what is not met or not built yet.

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
| code[9:0], done | out | code of the last normal frame, with a one-cycle strobe at each frame's edge 12 |
| cmp_out | out | registered comparator decision in a test frame, 0 otherwise |

## Files

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a file; cdac.spice is typed out by cdac.tcl, everything else is hand-written |
| layout/ | comparator.tcl, the Magic script that draws the comparator core from the kit's device generators |
| rtl/ | sar_logic.sv and the d_cosim wrapper necsar_cosim.v |
| benches/ | ngspice testbenches, one per figure group |
| scripts/ | Tcl scripts behind the Makefile targets and the bench post-processing |
| tests/ | tcltest unit tests, the Icarus logic bench, test inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| records/ | configurations for the recorded runs outside CI (crossings, mismatch, full scale) |
| doc/ | design review table, recorded runs and design notes |
