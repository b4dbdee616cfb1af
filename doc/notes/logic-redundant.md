# Verifying the logic's redundant frame

The logic bench (model/logic_bench.sv, run by `tclsh scripts/logic_bench.tcl`) drives the ideal model with no parameter file, so the comparator decides exactly on the plates' difference and every code can be predicted. It reads only the logic's ports through the model, and the flow runs the same bench on the routed netlist.

## Reference

The bench keeps its own account of every frame from the inputs that the logic sees at each rising edge. It latches the frame kind at edge 0 (redundant only when test_en is low), holds the input where the sampling switches open and then follows the DAC one trial at a time. After each registering edge it expects exactly one more channel on dn or up, on the side that the held input gives against the threshold so far, and it checks that the weights of the channels that dn and up hold (1 to 128, 240 for C_8m, 16 for C_r) make the threshold that the step list gives. The code at done must then equal 511 + T + b from the last threshold and decision, and lie on the ideal transfer.

| Frame | Sample high after | First trial registered at | Steps (LSB) | Channels in trial order |
|---|---|---|---|---|
| default | edges 0 and 1 | edge 3 | 256, 128, ... 1 | 8 and 9 together, then 7 to 0 |
| redundant | edge 0 only | edge 2 | 240, 128, 64, 32, 16, 16, 8, 4, 2, 1 | 8, 7, 6, 5, 4, 9, 3, 2, 1, 0 |
| test (redundant asked for or not) | edges 0 and 1 | forced state from edge 3 | none | forced state |

Outside a running redundant frame, channel 9 must equal channel 8 after every edge, in test frames and while idle as well. The groups of the bench run both kinds singly and back to back, every code at mid-step, transitions and inputs beyond full scale (which must give 0 and 1023), the kinds in turn with test_en and redundant changed in mid-frame, redundant toggled on every falling edge with start held high, every forced code with redundant asked for in half the test frames, and reset before, at and after every edge of both kinds.

## Correction window

The bench first works out the window from the steps alone. For a wrong decision i it enumerates every code at mid-step, inverts decision i and compares the result with the right code. The code is right exactly when the input lies within R_i − s_i + 1 of T(i−1), where R_i is the sum of the steps after s_i. That is 32 LSB for decision 1, 16 LSB for decisions 2 to 5 and none for decisions 6 to 11. In the default frame no wrong decision is ever corrected.

The model then converts, with `dut.wrong_decision` set to i for one frame, every code at mid-step from T(i−1) − w − 0.5 to T(i−1) + w + 0.5 LSB, on two decision paths for decisions 2 to 5 (all ones, and alternating from one). Every code must be the one that the steps predict. Inside the window that is the right code, and just outside it the code is one off.

| Wrong decision | T(i−1) on the first path (LSB) | Window (LSB) | Code error at T + w + 0.5 | Code error at T − w − 0.5 |
|---|---|---|---|---|
| 1 | 0 | 32 | −1 | +1 |
| 2 | 240 | 16 | −1 | +1 |
| 3 | 368 | 16 | −1 | +1 |
| 4 | 432 | 16 | −1 | +1 |
| 5 | 464 | 16 | −1 | +1 |

## Planted fault

tests/faults/redundant_step.patch makes the accumulator add 8 instead of 16 for the C_r trial, while the DAC still switches C_r's 16 units. Every redundant frame whose C_r decision is 1 then gives a code 16 too low. On a patched copy the bench gave 1498 failures in 335438 checks, all in groups with redundant frames. Other mistakes were tried on copies of the RTL and caught as well: C_r's trial switching channel 4 again, C_4 and C_r swapped in the trial order, redundant read live instead of latched, a test frame running the redundant frame, sample falling at edge 2 in the redundant frame, C_r left behind in the default frame's first trial and in the forced state.

## Timing at a shorter period

`tclsh scripts/flow.tcl --period NS` runs the flow with the clock period as given. The constraints scale every delay that they derive from the period, and keep the 4 ns from the clock pin to the DAC and sampling controls and the 10 ns for the comparator's decision after the falling edge. Synthesis gets the same period. Beside the slacks the flow prints the latest arrival at sample, dn and up from the clock pin's rising edge (clock_to_port_ns), at each corner and as the worst of them. It is the delay that the routed logic adds ahead of the DAC's settling, which the transistor runs through d_cosim do not contain.

Runs on the RTL with the redundant frame (three CPU-minutes each):

| Period (ns) | Setup slack (ns) | Hold slack (ns) | Clock to port, slow_cold (ns) | Route violations | Gate-level failures |
|---|---|---|---|---|---|
| 83.333 | 1.526 (slow_cold) | 0.234 (fast_hot) | 2.474 | 0 | 0 |
| 30 | 0.599 (slow_cold) | 0.231 (fast_hot) | 2.517 | 0 | 0 |
| 28 | 0.111 (slow_cold) | 0.230 (fast_hot) | 2.523 | 0 | 0 |

The clock to port is 2.31 to 2.34 ns at slow_hot and 0.74 to 0.81 ns at the fast corners. At 83.333 ns the worst setup path is the 4 ns budget of the DAC controls. At 30 ns and 28 ns it is the comparator's decision into the accumulator (cmp to sum[8] through the step adder), which has the half period less 10 ns, so its budget shrinks by 0.5 ns for every nanosecond taken off the period. At 28 ns timing repair made that path about 0.5 ns faster than at 30 ns, and it still met with 0.111 ns. No shorter period was run. No slew or capacitance violation was reported at any period. The gate-level bench ran 335427 checks on each routed netlist with no failure.

Those runs were on the first cut of the accumulator, which added the step to the sum after the decision arrived. The logic now forms the sum with the trial's step ahead of the decision, and the decision only selects it, so the comparator's path into the accumulator is a multiplexer. With that, the flow meets from 25 ns, and below it the worst path is code and done to the pins, which the constraints read at the falling edge after edge 12 with 10 ns left for the pin buffers and the receiver (`make fmax`, doc/runs.md).

