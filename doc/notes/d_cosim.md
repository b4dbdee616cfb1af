# sar_logic in ngspice through d_cosim

The SAR logic runs inside the ngspice transient as a Verilator model loaded by the XSPICE d_cosim code model. `tclsh scripts/build_cosim.tcl` runs `ngspice vlnggen` in build/cosim on rtl/sar_logic.sv and rtl/necsar_cosim.v and leaves build/cosim/necsar_cosim.so. The wrapper has one input vector and as few output vectors as the shim allows, because the port list that vlnggen hands to d_cosim follows Verilator's order, not the source's.

| Vector | Bits | Contents, highest bit first |
|---|---|---|
| din | 16 | clk, reset, start, test_en, redundant, force_code[9:0], cmp |
| pins | 12 | code[9:0], done, cmp_out |
| dac | 21 | sample, dn[9:0], up[9:0] |

The outputs were one vector of 31 bits until the redundant frame added channel 9 to dn and up. A single 33-bit vector builds without a warning, but the shim (verilator_shim.cpp in ngspice's scripts) reads and writes port bits with `1 << i` on an int, which is undefined past bit 31 (seen by reading the shim, not by a run). The outputs are therefore split into two vectors of at most 32 bits. vlnggen lists them in outputs.h as pins first, then dac, and the instance's output bracket follows that order.
The first node of each bracket of the instance line is the highest bit of its vector. tests/cases/cosim_order.sp shows this with patterns that change under bit reversal (a normal frame converting 665, a test frame forcing 767 and a redundant frame converting 601, which also shows channel 9 of dn and up and the redundant pin). A deck instantiates the logic as follows, where the digital nodes come from adc_bridge and go to dac_bridge instances:

```
alogic [dclk dreset dstart dtest_en dredundant dforce9 dforce8 dforce7 dforce6 dforce5 dforce4 dforce3 dforce2 dforce1 dforce0 dcmp]
+ [dcode9 dcode8 dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 ddone dcmp_out
+ dsample ddn9 ddn8 ddn7 ddn6 ddn5 ddn4 ddn3 ddn2 ddn1 ddn0 dup9 dup8 dup7 dup6 dup5 dup4 dup3 dup2 dup1 dup0]
+ sar
.model sar d_cosim(simulation="$ROOT/build/cosim/necsar_cosim.so")
```

signoff replaces `$ROOT` in the deck with the absolute path of the project before it runs, so the line above is the form for every bench. Each signoff run works in its own folder, so a relative path such as `build/cosim/necsar_cosim.so` fails to load there. A deck run by hand from the project root (the port order test) has no `$ROOT` and uses the relative path.

## Build

vlnggen passes `--CFLAGS -fpic` to Verilator, and Verilator's makefile compiles with `-Os` through the system c++ (gcc 12.4). No `-march` option appears on any compile line. Flags of our own go after `--` and are appended after Verilator's, for example `ngspice vlnggen -- --CFLAGS -O1 ...`. The script passes `-- --top-module necsar_cosim` this way.

vlnggen exits with status 0 even when Verilator or the compiler fails, and then simply writes no library. The script therefore empties build/cosim first, lints the RTL with `verilator --lint-only -Wall`, scans the vlnggen log for `%Error`, and checks that the library exists and that the generated port tables hold `din[15:0]`, then `pins[11:0]` and `dac[20:0]` in that order.

## Hazards

A d_cosim instance that cannot load its library prints a message and keeps going. Plain ngspice then runs the whole transient with every logic output at 0 and exits with status 0. signoff voids such a run, but a deck run by hand must check its own results, as tests/logic.test does.

The vlnggen shim keeps the last value of every output in a static table inside the library. Two d_cosim instances of the same library in one circuit would share that table, so a circuit must hold only one instance of necsar_cosim.so.

The shim ignores unknown input states, since Verilator models are two-state. Reset must therefore be driven to a defined level from time zero.

## Restart and CPU time

These runs used scratch decks built from the port order deck, outside the project.

| Run | Result |
|---|---|
| `tran` twice in one control block | identical sample, done and code figures in both runs |
| `reset`, then `tran` again | identical figures |
| first `tran` stopped at edge 5 of a frame, second `tran` with start and reset low | no done and no sample in the second run, so each `tran` starts a fresh model |
| `stop when time = 2.5u`, `alter` of the cmp source from 0 to 1.8 V, `resume` | codes 0 before and 1023 after the change, four dones in 60 clock cycles |
| 31 dac_bridge and 15 adc_bridge instances, 12 MHz clock, start held high, no transistors, 10 µs and 50 µs | about 0.036 s of CPU per simulated µs (1.80 s at 50 µs, 0.35 s at 10 µs) |

The logic's share is small next to the 20 s of CPU per simulated µs allowed for the whole-converter transient.
