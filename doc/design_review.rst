Design review
=============

The plan was reviewed before any circuit was designed, by hand arithmetic on
the kit's model cards and no simulation. Each finding below names the case
that breaks the plan, how bad it is, what was changed, and the run or test
that now covers it. A later read of the plan added G1, and the reviews of
the later plans added R10 to R34. R24, R26 and R27 concern the current cut
and power-down, and are entered when those are built.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - A preamp with standard-Vt PMOS diode loads at ss_cold puts its output
       common mode below the input pair's sources, so the pair and tail
       leave saturation and the gain falls towards 1.7.
     - LVT diode loads of L at least 1 um, LVT input pair in weak inversion
       with W/L of 50 or more, gain of at least 4.
     - The noise bench prints gain, output common mode and the pair's
       Vds - Vdsat at every corner; preamp_noise and comparator_offset rows;
       the operating point at ss_cold and ff_hot in the run record.
   * - R2
     - high
     - A StrongARM with a standard-Vt NMOS input pair at ss_cold sits below
       threshold at the preamp's 0.5 V to 0.7 V output, so a decision takes
       tens of ns or more and the SR latch keeps a stale bit.
     - PMOS LVT input pair, NMOS reset to ground, NOR SR latch.
     - decision_time row at ss_cold; the decision bench prints the latch
       pair's overdrive at every corner.
   * - R3
     - high
     - A standard-Vt transmission gate at ss_cold with 0.9 V on the pin is
       off on both sides (about 130 kOhm), so tracking leaves about 3 LSB.
     - LVT gate sized at ss_cold mid-range for 1 kOhm or less from 0.5 V to
       1.3 V.
     - tgate_ron bench at every corner, recorded; adc_linearity at ss_cold.
   * - R4
     - high
     - Registering d0 and strobing done at the next frame's edge 0 gave a
       first done with no conversion behind it, lost the code of a lone
       one-cycle start and never strobed a single test frame.
     - A frame ends at its own edge 12 whatever start does, edge 12 doubles
       as the next edge 0, done strobes only for completed frames and reset
       aborts without a strobe.
     - Icarus logic test (isolated frame, back-to-back frames, reset at
       edges 1 to 11, test_en toggled each frame); convert8 pairs each code
       with its strobe and fails on a missing one.
   * - R5
     - medium
     - The kit's geometry factor on nfet_01v8 mismatch and the unbudgeted
       cross-coupled pairs put a latch sized from the bare coefficient at
       5.9 mV of offset.
     - PMOS latch pair with WL of at least 2.4 um2, cross-coupled pairs in
       the budget, 4.1 mV in total.
     - comparator_offset row at -40 C and 85 C with 30 fixed seeds. The
       latch alone (``make mismatch``, 30 seeds) reads 7.69 mV at its own
       inputs, 1.52 mV referred through the preamp gain of 5.07.
   * - R6
     - medium
     - Integrating the input-referred noise density to 10 GHz reads about
       835 uV for a preamp that meets 300 uV, because the density stays flat
       past the output pole.
     - The figure is the integrated output noise divided by the 1 kHz gain,
       from one .noise run.
     - tests/noise.test: a resistor into 50 fF gives 288 uV at 300 K for
       two resistors, and a gain of 2 halves the figure.
   * - R7
     - medium
     - The top-plate parasitic attenuates the DAC steps but not the input.
       At 5 % the converter saturates from 0.748 V and the code 767
       transition moves 16 LSB, outside a bracket set around the ideal point.
     - Cp held to 3 % per side, full scale stated as 1.6 a Vpp, benches and
       model use the measured gain.
     - adc_gain row on the convert8 slope; testmode_brackets row on bracket
       ends that miss a transition. ``make fullscale`` converts plus and
       minus 0.78 V and 0.80 V at ff_hot, and all four clip to 0 and 1023;
       the shortfall stays on the pending list.
   * - R8
     - medium
     - Rerunning the transient for every bisection step of testmode costs
       about 38 CPU-minutes a corner.
     - One transient a corner with stop, alter and resume, brackets from one
       conversion, 1/4 LSB resolution.
     - testmode CPU time in the run record.
   * - R9
     - medium
     - The whole sign-off run was estimated at 220 CPU-minutes.
     - Planted faults aim at the short benches, and the whole converter is
       held to 20 CPU-seconds per simulated us.
     - CPU seconds of each bench from the first full run, in the run record.
   * - G1
     - high
     - No row held the converter's gain. With Cp at 8 % full scale falls to
       1.48 Vpp, yet the fitted line accepts any slope, and eight identical
       codes fit a flat line with inl_lsb = 0.
     - The linearity script refuses a slope that is not positive, and the
       adc_gain row holds the fitted slope between 1.00 and 1.03 codes per
       1.5625 mV, with 0.005 either side for quantisation.
     - tests/inl.test (flat and falling lines fail, a 1/0.97 slope reads
       back); adc_gain row at every corner.

Review of the first converter
-----------------------------

The landed converter was read as at a design review (every cell, bench, the
logic and the recorded runs), and so was the plan for the drawn comparator and
the behavioural model. This added R10 to R21, again by reading and hand
estimates except where a run is named. R17 to R19 are answered by the
behavioural model and its benches.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R10
     - medium
     - testmode drove force_code at 0 V and 1 V. At ff_hot (1.9 V) a 1 V
       level sits near the input buffer's switching point.
     - Every digital pin of every bench swings between 0 and the corner's
       vdd.
     - testmode at every corner in CI.
   * - R11
     - low
     - decision loaded each comparator input with 2.7 pF, left from the
       1 um unit, while offset and tgate_inject used 5.6 pF.
     - benches/array_load.spice holds one side of the array as one MIM of
       5.61 pF, the AC capacitance of a cdac side at tt, and every
       comparator bench and tgate_inject use it.
     - decision, offset and noise benches.
   * - R12
     - high
     - The forced-code search bracketed the ideal point (K - 512) LSB, but
       the attenuation moves the transitions near the ends by up to about
       11 LSB, and a conversion there saturates, so the bracket held
       neither transition.
     - Two conversions at -0.6 V and +0.6 V measure the gain, the first
       conversion of each code sits where that gain puts its transition,
       and the three codes are 8, 512 and 1016.
     - testmode_transition and testmode_brackets at every corner.
   * - R13
     - low
     - Decks named the kit's model library by an absolute path.
     - The lines are gone; signoff supplies the models, and hand runs go
       through ``make bench BENCH=name CORNER=corner``.
     - Every deck run by signoff.
   * - R14
     - high
     - tgate_inject ran at tt only and at three levels, and a curve through
       three symmetric points has no odd term beyond the linear one, so it
       could not show the injection's share of the third harmonic.
     - Nine levels from 0.5 V to 1.3 V, the differential error at each, and
       its departure from a straight line (inject_nonlinearity_lsb), with
       the array load of R11.
     - tgate_inject at every corner and crossing, recorded; the model's
       block runs take the same bench.
   * - R15
     - high
     - While the array samples, the comparator inputs swing up to 0.4 V
       from the common mode, the preamp saturates and its neutralising MOS
       capacitors and the pair change capacitance. The charge is odd in the
       input, so it feeds the third harmonic, and nothing measured it. The
       first measurement read 0.115 LSB at tt against the 0.1 LSB screen.
     - benches/input_charge.sp measures Qp - Qn over +-0.8 V with the latch
       in reset, in LSB of differential charge. The neutralising devices
       went from 15 um to 14 um, which gives 0.082, -0.039 and 0.071 LSB at
       tt, ss_cold and ff_hot on the extracted comparator.
     - tests/input_charge.test (a linear capacitor reads 0, swapped sides
       flip the sign, a known cubic reads its departure); input_charge at
       every corner, recorded.
   * - R16
     - high
     - Once the comparator is drawn, signoff simulates its extraction, so a
       circuit fault planted in a comparator cell only fails LVS, and an
       AABB placement slip is invisible because the kit's mismatch has no
       gradient.
     - The layout fault is a wiring slip on one net of a pair (pre_p routed
       round the upper pair row on metal4), caught by the symmetry row. The
       circuit fault goes into the sampling gate, which stays schematic,
       and is caught by the gate's on-resistance row.
     - fault_layout in signoff/comparator.toml and fault_circuit in
       signoff/necsar.toml, both in CI.
   * - R17
     - high
     - The model's front end was linear by construction, so it would print
       an SFDR that the circuit misses at ss_cold.
     - The model tracks each input with tau(v) = (Ron(v) + rsrc) C_top from
       tgate_ron's 33 levels, adds the injection of tgate_inject at nine
       levels on each side and the comparator's input charge departure of
       input_charge, all from block runs at the same corner and seed.
     - model_sine's sfdr and hd2_below_hd3 rows (five seeds at tt) and
       sndr at every corner in CI; tests/model.test (tracking lag, injection
       and charge signs); ``make sine-transistors`` at tt and ss_cold with
       the model on the same 64 inputs (doc/runs.md).
   * - R18
     - medium
     - A one-unit array slip moves SNDR by about 0.5 dB, inside the margin,
       and a fault that only rewrites the build copy of cdac.spice is
       caught by the general rebuilt check.
     - The model fault is a slip worth well over the margin (C6 typed with
       32 units in the array's unit table, tests/faults/cdac_c6_units.patch,
       since the split of C_8; before it, half a of C6 alone), typed out into
       cells/cdac.spice by its build.
     - fault_circuit_model in CI, caught by sndr at every corner (20.4 dB
       at tt, doc/runs.md).
   * - R19
     - medium
     - CI grows past 30 minutes once the comparator configuration, the
       model benches and the faults are added.
     - Long records stay in make targets (crossings, mismatch, fullscale,
       sine-transistors), faults aim at the short benches, CI is timed at
       the end of each stage.
     - The timed CI runs in the run record: 24 minutes with the model,
       the flow and all four faults, the two configurations side by side.
   * - R20
     - medium
     - The input charge read per side against 1.5625 mV is half the
       differential error, so a 0.18 LSB nonlinearity reads 0.09 and passes
       a 0.1 screen.
     - The figure is Qp - Qn against the differential input, in LSB of
       differential charge (one side's capacitance times 1.5625 mV).
     - tests/input_charge.test.
   * - R21
     - high
     - A transistor sine at ss_cold (7 cycles in 64 conversions, 0.698 V
       peak differential near 109 kHz) gave HD3 at -65.2 dBc against
       -87 dBc at tt. The first gate's on-resistance peaked at 877 Ohm near
       0.93 V, so the tracking lag varied with the input where the sine is
       fastest. A tracking run of the front end alone gave -62.1 dBc at
       7 cycles and -78.8 dBc at 1 cycle, the 17 dB of a lag, while the
       injection (-95.6 dBc) and the input charge (-81.8 dBc) were far
       below it.
     - The gate's nfet went from 8 to 16 um in its own p-well, and both
       bodies follow the input while the gate tracks and return to the
       rails when it opens. The worst on-resistance at ss_cold fell to
       431 Ohm.
     - ``make sine-transistors CORNER=C``: HD3 of -85.5, -89.8 and
       -84.1 dBc at ss_cold, tt and ff_hot (doc/notes/sine-hd3-ss-cold.md),
       and the model on the same inputs within one code of the transistors
       at tt and ss_cold (doc/runs.md); tgate_on_resistance at every corner
       in CI.
   * - R22
     - medium
     - The HD2-below-HD3 stretch row is missed (14.1 dB at one of five
       seeds at tt, 7.6 dB at ss_cold and 13.5 dB at ff_hot with nominal
       devices), and signoff/pending did not list it.
     - Three recorded attempts on the sampling gate (plate-side dummies,
       larger devices, a fixed n-well) each missed ff_hot and cost HD3 or
       gain somewhere, so the gate is unchanged. Runs with the model's
       tables changed one at a time showed the second harmonic comes from
       the comparator's offset acting on the quantiser, not from the
       gates' injection mismatch. Once the model took the gate's tracking
       start, the row held at tt's five seeds (18.9 dB at the worst), so
       signoff refuses a pending row over it, and the misses with nominal
       devices at ss_cold and ff_hot (5.9 and 14.0 dB) stand in
       signoff/pending under a key of the project's own.
     - model_sine's five seeds in CI; the pending row
       hd2_below_hd3_corners; doc/notes/hd2-below-hd3.md.
   * - R23
     - high
     - The plan expected the redundant frame to raise the clock about two
       times. Decision 6 has no tolerance, so the 16 LSB step before it
       must settle to 0.5 LSB, and tracking a full-scale change in one
       sample cycle through (100 + 431) Ohm into 7.05 pF at ss_cold takes
       about 28.6 ns.
     - The plan states the corrected limits, and the frame's value is its
       tolerance. The datasheet states each frame's highest clock and what
       limits it. Starting tracking at the falling edge after the last
       decision was not built.
     - ``make fmax`` at tt and ss_cold on the transistors: the redundant
       frame is tracking-limited at 32 MHz at ss_cold (27.7 MHz with the
       logic's delay), the default frame reaches 72 MHz there; the
       model's prediction beside it (doc/runs.md).
   * - R25
     - medium
     - ``make fmax`` on the transistors leaves out the logic's delay, since
       the d_cosim logic takes no time, and the flow was timed only at
       83.3 ns, so the accumulator and the code at a short period sat on
       paths nothing timed.
     - The routed clock-to-port delay is added to each half-cycle of the
       transistors' highest clock, and the flow times the logic at that
       period and at a fixed list of periods. The sum with each trial's
       step is formed ahead of the decision, so the decision only selects
       it. The stated clock is the shortest met period at or above the
       transistors' one.
     - ``make fmax`` with ``tclsh scripts/flow.tcl --period NS``: the flow
       meets from 25 ns (40 MHz), where the pins' read window limits it;
       tests/fmax.test and tests/flow.test.
   * - R28
     - medium
     - CI had about five minutes of margin to 30 minutes, bounded by the
       three testmode runs, and the redundant frame adds a second
       whole-converter bench at every corner.
     - The CI time was measured: the model runs, then about 4 CPU
       minutes each, bound it rather than testmode, so testmode stays one
       bench. With the gate and arrays drawn, extraction keeps
       capacitance only and needs no coupling threshold, since the
       array's coupling capacitors add no node; the switches' fingers
       raise a whole-converter run's CPU time by 27 %.
     - convert8 at tt side by side before and after the gate and arrays
       were drawn: 91.7 and 116.2 CPU s (doc/runs.md, "Simulation cost");
       the timed CI run on a clean clone with the drawn gate and arrays
       (doc/runs.md, doc/notes/ci-time.md).
   * - R29
     - high
     - CI took about 8100 CPU seconds with the redundant frame. Fourteen
       model runs took about 206 CPU s each in Icarus on top of their
       block runs, and testmode 690 CPU s at each corner, so a machine
       with 2 cores would need over an hour, before the drawn path adds
       extraction.
     - The model is built once by Verilator (``make model``) and runs a
       16384-code sine in about 1.2 CPU s. model_sine prints both frames
       from one set of block runs, so model_sine_redundant is gone.
       Device bypass with a tighter reltol cut testmode's CPU time by a
       quarter with every figure unchanged (doc/notes/testmode-cpu.md).
     - The CI record with each bench's seconds at each corner, made by
       scripts/cpu_table.tcl from the CI run's build folder (doc/runs.md,
       "Simulation cost"): 1208 s and 6153 CPU s, against 1603 s and about
       8100 CPU s before. That is still above 15 minutes and 1.5
       CPU-hours, with testmode the bound, so both stand in
       signoff/pending.
   * - R30
     - high
     - A first Verilator build gave every draw of ``$dist_normal`` the same
       value, so the noisy model was silently noiseless.
     - Verilator 5.046 takes the seed for an output only and made both
       seeds locals cleared at every call. They are kept as module state
       with a pragma (doc/notes/model-verilator-seed.md). Icarus's extra
       kT/C draw at reset was removed, so both simulators draw alike.
     - tests/model.test: noise-split and ktc-split (a DC input on a
       threshold splits as the normal distribution predicts, within four
       standard deviations of the count), noise-off; a build without the
       pragmas fails both split tests.
   * - R31
     - medium
     - A 16384-code record cannot judge HD2 between two models, since one
       bin's noise lies near -100 dBc.
     - Icarus and Verilator are compared code for code with the noise
       off, and on SNDR, HD3 and SFDR with it on; HD2 is printed only.
       One comparator draw per falling edge is kept.
     - ``tclsh scripts/model_compare.tcl`` at three corners in both frames
       and five tt seeds (doc/runs.md, "Simulation cost").
   * - R32
     - high
     - Once the gates and arrays are drawn the converter simulates their
       extraction, so circuit faults planted in cells/tgate.spice or in
       the unit table of cells/cdac.tcl move no figure.
     - layout/tgate.tcl reads every device's model, width and length from
       cells/tgate.spice, and layout/cdac.tcl sources the unit table and
       the switch widths of cells/cdac.tcl. Both faults are planted there,
       and their builds remake both views (``tclsh scripts/layout.tcl
       tgate``, ``make cdac layout``).
     - fault_circuit and fault_circuit_model, caught with both leaves
       drawn: the standard-Vt gate reads 9589, 1033 and 542 Ohm at
       ss_cold, tt and ff_hot (extracted), and the 32-unit C6 gives
       20.40, 20.42 and 20.43 dB of SNDR (``signoff run
       signoff/necsar.toml --only faults``); both caught in the CI run
       with the drawn gate and arrays (doc/runs.md).
   * - R33
     - medium
     - The current cut was sized from a 1.4 ns preamp pole, but preamp_pole
       reads 1.85 ns at tt and 1.89 ns at ff_hot with the 38.5 uA tail, so
       a 12 uA tail would miss the recovery row.
     - The cut is sized against the slowest corner's measured pole.
     - To be covered by the recovery row at every corner when the current
       is cut. preamp_pole now reads 1.73, 1.85 and 1.89 ns at ss_cold,
       tt and ff_hot (model_sine's block runs).
   * - R34
     - medium
     - cdac_settle fitted each channel in one direction, and C_7 to C_5
       read twice as slow as C_8m with no known cause.
     - Every channel is stepped both ways with each plate and the
       difference fitted. The cause was the fit, not the direction: each
       step has a slow side pulled up through its pfet and a fast side
       that overshoots (doc/notes/dac-settle-direction.md). The model
       takes each direction's time constant and delay. The pfet switches
       were then widened to match their nfets at ss_cold (C_8m's from 8 to
       25 um), and C_8m's driver doubled.
     - cdac_settle at every corner in each model run, on the extracted
       array: the difference's time constants up and down agree within
       5.1 % for every channel from C_8 to C_1 at every corner, and
       within 20 % for C_0, whose time constant is about 0.1 ns; the
       settle-direction tests in tests/model.test.
