# Sampling gate charge injection

The eight-input conversion fitted a slope of 1.041 codes/LSB at tt, above the 1.035 limit of adc_gain. The DAC steps on the top plates gave a = 0.972, and the sampled differential value was 1.012 times the input. The sampling gate (nfet_01v8_lvt 8/0.15, pfet_01v8_lvt 20/0.35) releases channel charge onto the top plate when it opens, and both halves release more at a higher input, so the two devices do not cancel and neither do the two sides.

benches/tgate_inject.sp measures this on one gate driven by phase_driver, with 2.73 pF and 60 fF on the top plate. With the present gate the held value minus the input rises by 1.11 % of the input at tt (0.80 % at ss_cold, 1.31 % at ff_hot), and the open gate adds 13.4 fF to the top plate (tgate_ron: 13.4, 14.2, 12.4 fF).

The converter counts the charge on the top plate at the moment the gate opens, so a charge that grows with the input weighs on the gain as a capacitor of slope times 2.79 pF would. The bench prints that sum as effective_ctop_ff: 44.6 fF at tt. That is about 1.6 % of the array, which together with the wiring and the comparator gives the 1.041.

- Half-size dummies (nfet 4/0.15 on sb, pfet 10/0.35 on s, both ends on the top plate) bring the slope down to 0.13 %. They stay on while the gate holds, though, so the gate's capacitance rises from 13.4 to 59.9 fF and effective_ctop_ff rises to 63.6 fF. The code does not change when charge moves into a dummy's channel on the same node, so dummies make the gain worse. An nfet dummy alone gives 0.99 % and 49.9 fF.
- Moving conductance to the nfet does little. At ss_cold the nfet stops conducting near 0.95 V, so the pfet alone must stay under 1 kOhm above that. A 16 um pfet needs an 11 um nfet and gives a 989 Ohm peak, a 0.98 % slope and 41.0 fF. A 14 um pfet needs a 22 um nfet and gives 1.15 % and 51.9 fF.
- A bootstrapped nfet (4/0.15, gate held an 8x8 um MIM capacitor above the input while tracking, seven small devices around it) gives -0.014 % (tt) and -0.016 % (ff_hot), with a -2.4 mV offset that is the same on both sides, and 2.5 fF of gate capacitance. That makes effective_ctop_ff 2.1 fF, and its on-resistance is 201 to 220 Ohm at ss_cold in a transient check. This is the only arrangement that meets both the 0.2 % goal and the capacitance limit. tgate_ron cannot measure it, because its operating point leaves the boost capacitor undefined.

A bootstrapped nfet is no CMOS transmission gate, and its gate would sit about 1.6 V above the input, so we kept the CMOS gate (877 Ohm peak at ss_cold, 387 Ohm at tt and 290 Ohm at ff_hot) and enlarged the array instead. The kit's low capacitor corner takes a 1 um unit from 2.65 fF down to 1.98 fF, so even without injection the 80 fF of wiring, gate and comparator input came to about 3.9 % of the side at ff_hot. With 1.5 um units (5.45 fF, 4.30 fF at the low corner) the same parasitics and the injected charge weigh about half as much. The upper switches were doubled to keep the MSB settling at 14.2 ns at ss_cold (cdac_settle), and the top wiring estimate was raised from 20 to 30 fF for the larger array.

After the change convert8 fits 1.0212 codes/LSB at tt, 1.0171 at ss_cold and 1.0275 at ff_hot (schematic, `signoff sim signoff/necsar.toml convert8 --corner C`), inside the 0.995 to 1.035 of adc_gain.

The figures above come from the bench as it was then (2.73 pF, three levels). The bench now uses the array load and nine levels, and the gate was later widened with switched bodies to mend the third harmonic at ss_cold (doc/notes/sine-hd3-ss-cold.md). doc/runs.md has the present figures.
