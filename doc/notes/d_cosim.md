# sar_logic in ngspice through d_cosim

The SAR logic runs inside the ngspice transient as a Verilator model loaded by the XSPICE d_cosim code model. `tclsh scripts/build_cosim.tcl` runs `ngspice vlnggen` in build/cosim on rtl/sar_logic.sv and rtl/necsar_cosim.v and leaves build/cosim/necsar_cosim.so. The wrapper has one input and one output vector because the port list that vlnggen hands to d_cosim follows Verilator's order, not the source's.

| Vector | Bits | Contents, highest bit first |
|---|---|---|
| din | 15 | clk, reset, start, test_en, force_code[9:0], cmp |
| dout | 31 | sample, dn[8:0], up[8:0], code[9:0], done, cmp_out |

The first node of each bracket of the instance line is the highest bit of its vector. tests/cases/cosim_order.sp shows this with patterns that change under bit reversal (a normal frame converting 665 and a test frame forcing 767). A deck instantiates the logic as follows, where the digital nodes come from adc_bridge and go to dac_bridge instances:

```
alogic [dclk dreset dstart dtest_en dforce9 dforce8 dforce7 dforce6 dforce5 dforce4 dforce3 dforce2 dforce1 dforce0 dcmp]
+ [dsample ddn8 ddn7 ddn6 ddn5 ddn4 ddn3 ddn2 ddn1 ddn0 dup8 dup7 dup6 dup5 dup4 dup3 dup2 dup1 dup0
+ dcode9 dcode8 dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 ddone dcmp_out]
+ sar
.model sar d_cosim(simulation="$ROOT/build/cosim/necsar_cosim.so")
```

signoff replaces `$ROOT` in the deck with the absolute path of the project before it runs, so the line above is the form for every bench. Each signoff run works in its own folder, so a relative path such as `build/cosim/necsar_cosim.so` fails to load there. A deck run by hand from the project root (the port order test) has no `$ROOT` and uses the relative path.

## Build

vlnggen passes `--CFLAGS -fpic` to Verilator, and Verilator's makefile compiles with `-Os` through the system c++ (gcc 12.4). No `-march` option appears on any compile line. Flags of our own go after `--` and are appended after Verilator's, for example `ngspice vlnggen -- --CFLAGS -O1 ...`. The script passes `-- --top-module necsar_cosim` this way.

vlnggen exits with status 0 even when Verilator or the compiler fails, and then simply writes no library. The script therefore empties build/cosim first, lints the RTL with `verilator --lint-only -Wall`, scans the vlnggen log for `%Error`, and checks that the library exists and that the generated port tables hold `din[14:0]` and `dout[30:0]`.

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
