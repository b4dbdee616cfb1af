# The model's settling and the highest clock of each frame

The model takes both frames. With `+redundant` on convert_tb every frame samples for one cycle and takes eleven decisions with the steps 240, 128, 64, 32, 16, 16 (C_r), 8, 4, 2 and 1 LSB, and the RTL forms the code. The default frame switches channels 8 (C_8m, 240 units) and 9 (C_r, 16 units) together as C_8, and its codes at tt are those of the model before the split.

## Settling

Each DAC channel's differential step reaches the comparator through a delay and a single pole of its own, and then through the preamp's pole. The state of every channel is advanced exactly between events, so the cost does not depend on the time constants. The comparator decides at the fall of the latch clock, which lags the clock's falling edge by the phase driver's delay. With no parameter file every time constant and delay is zero, and the model is the ideal converter of before, code for code.

The figures come from three block runs at the model's own corner and seed.

| Parameter line | Bench | What is measured |
|---|---|---|
| `dac_tau_up k`, `dac_tau_down k`, `dac_delay_up k`, `dac_delay_down k` | cdac_settle | the differential top-plate step of channel k in each direction, fitted as a delayed single pole on the error's magnitude between 1/e and 1/e^n of the step (n from 3 to 7, the deep point above 0.3 mV), from the 50 % point of the logic edge ahead of the bridge buffer |
| `latch_delay` | cdac_settle | clk fall to lclk fall through the phase driver |
| `preamp_tau` | preamp_pole | 1/(2π f) at the preamp's 3 dB frequency, with the array load and the StrongARM in reset |
| `track_ron level time factor` | tgate_track | the on-resistance's factor over the DC table (tgate_ron) at each time after sample rises and each side's input level, see below |

The first cut of cdac_settle stepped each channel in one direction only and took channels 0 to 3 from channel 4. It now steps every channel both ways, and the model takes each direction's figures (doc/notes/dac-settle-direction.md). The figures below are from that first cut at tt.

| Figure | tt |
|---|---|
| C_8, both channels (default frame's MSB), tau and delay (ns) | 0.59, 0.40 |
| C_8m alone, tau and delay (ns) | 0.62, 0.42 |
| C_7, C_6, C_5, tau (ns) | 1.13, 1.12, 1.09 |
| C_4 and C_r, tau (ns) | 0.27, 0.27 |
| Preamp, tau (ns) and gain | 1.85, 5.08 |
| Latch clock delay (ns) | 0.25 |

The channels stepped upwards read about twice as slow as C_8m stepped down. The cause was the fit, not the direction: each step has a slow side pulled up through its pfet and a fast side that overshoots, and the first fit stopped before C_8m's slow part showed and missed the overshoot of C_4 and C_r (doc/notes/dac-settle-direction.md).

## Start of tracking

The first model tracked each plate through the DC on-resistance of tgate_ron, which is taken with the gate's bodies already at the input, on a plain capacitance. At ss_cold it tracked a step from -0.7 V to +392 mV about five times too fast in one cycle, and it put the redundant frame's highest clock at 52 MHz where the transistors give 32 MHz.

tgate_track shows why. It drives both gates through the phase driver into the real arrays at their start state, with the comparator on the plates and the source resistance ahead of the gates, holds them open long enough for the wells to reach the rails, steps the input and closes the gates. At ss_cold, 20 ns after sample rises, the plates of the step above are 4.4 LSB from the input, where a single pole with the DC table on c_top gives 0.6 LSB. Two things slow the gate down:

- For the first 5 ns or so the bodies are still at the rails. The p-well of the P side needs about 4 ns to come within 0.16 V of a 1.1 V input through its minimum switch, and the n-well of the N side about 6 ns to come within 0.13 V of 0.7 V. Until then the pair's resistance is up to twice the DC figure.
- After that the gate's resistance is the DC figure, but the plate settles with a time constant of 5.1 ns instead of the 3.7 ns of (431 Ω + 100 Ω) on 7.05 pF. A plain 6.4 pF capacitor in place of the array settles at the DC figure, so the array itself adds a slow part, which we take to be its bottom plates settling on their switches behind the plate. This is the larger of the two effects.

The phase driver adds only 0.20 ns from sample to s at ss_cold (0.16 ns at tt).

The bench steps each side from -0.7 V differential to levels from 0.65 V to 1.25 V in steps of 0.1 V, so every level is reached once from below and once from above. model.tcl takes each side's local time constant (minus the residue over its slope) every nanosecond from 1 to 29 ns, and writes the factor that a single pole on c_top would need over the DC resistance at the plate's voltage, averaged over both directions. The model multiplies its on-resistance by that factor at the time since sample rose and the side's input level, held flat beyond the table. At low levels the factor is large (4.8 at 0.55 V, 20 ns, ss_cold) because the array's slow part is added to a small resistance, and near the top of the range it is about 1.5.

The DAC returns to its start at the same edge as the gate closes. With settling figures, the model now keeps the part of that return still to come on the plates while it tracks, so a return that is slow, or still under way when the gate opens, reaches the sample as it does on the transistors.

The first 32 ns of every sample phase are integrated in steps of 0.5 ns rather than 1 ns, which makes a model_sine run about twice as long (about 4 CPU minutes at tt).

## Highest clock

`tclsh scripts/model.tcl fmax` runs the block runs once, then the model in both frames at the clocks of the transistor run (12 to 80 MHz). It converts inputs at 0.25 to 1.5 LSB either side of the thresholds where a late step shows first: 0 (decision 1, after the sample), ±256 and 384 (the default frame's decisions 2 and 3), 240 (the redundant frame's decision 2), ±96 (decision 6, right after the 16 LSB step of C_4) and 112 (decision 7, right after C_r). Each input follows a frame at the other end of the range (±0.75 V), so the sample has to track most of full scale. A frame's highest clock is the last clock of the list, in order, at which every code stays within one LSB of its code at 12 MHz.

| Corner | Frame | Model (MHz) | Transistors (MHz) | What ends the model's list |
|---|---|---|---|---|
| tt | default | 72 | 80 or more | C_8's step at decision 2 (13 LSB at 80 MHz) |
| tt | redundant | 52 | 56 | tracking in one cycle (2 LSB at 56 MHz) |
| ss_cold | default | 56 | 72 | C_8's step at decision 2, near 240 LSB (13 LSB at 64 MHz) |
| ss_cold | redundant | 32 | 32 | tracking in one cycle (2 LSB at 36 MHz) |

At ss_cold the redundant frame's worst code moves 1, 1, 2, 3, 4, 7, 10 and 14 LSB at 28 to 56 MHz in the model, against 1, 1, 2, 3, 5, 8, 12 and 16 LSB on the transistors, so the tracking start now follows the transistors. The default frame samples for two cycles, and tracking does not limit it anywhere in the list. Its model limit at ss_cold lies two steps below the transistor run because the model converts inputs near 240 LSB, where C_8's step at decision 2 shows first, and the transistor deck has none there. These are `signoff sim records/fmax.toml model_fmax --corner tt,ss_cold --samples 0` runs, nominal devices.

The model leaves out the comparator's regeneration time (about 1.2 ns at 1 mV at tt), the routed logic's clock-to-port delay and the reference's own recovery beyond what the fitted poles hold.
