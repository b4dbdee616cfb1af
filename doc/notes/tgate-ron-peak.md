# Sampling gate on-resistance peak

The first sampling gate (nfet_01v8_lvt 3 µm, pfet_01v8_lvt 6 µm) read 3.2 kΩ at ss_cold with 0.9 V on the pin, against the 1 kΩ target. Near mid-range at ss_cold neither device has much overdrive: the nfet fades out above about 0.9 V and the pfet only takes over towards 1.0 V. The resistance therefore peaks at about 0.93 V, between the levels that a 0.2 V grid samples, and at tt the peak moves up to about 1.1 V where the pfet sets it.

We widened the gate to 8 µm and 20 µm, which gives an 877 Ω peak at ss_cold, 387 Ω at tt and 290 Ω at ff_hot. The tgate_ron testbench sweeps the input in 25 mV steps, so its worst figure catches the peak (4 % above the 0.9 V value at ss_cold).

The gate was later rebuilt with a 16 µm nfet and both bodies switched to the input while it tracks, which removed the body effect behind the peak (431 Ω at ss_cold). doc/notes/sine-hd3-ss-cold.md has the reason and the figures.
