# Second harmonic in the noise of a 4096-point record

The first model_sine converted 4096 codes of 409 cycles. In the first CI run with the model, the stretch row hd2_below_hd3 read 12.60 dB at tt for seed 2, against its 15 dB, with HD2 at -92.75 dBc and HD3 at -80.16 dBc. The other four seeds read 16.1 to 28.7 dB.

With an SNR near 61 dB spread over 2048 bins, one bin of a 4096-point record holds about -94 dBc of noise, and single bins scatter a few dB about that. So -92.75 dBc was the noise in the second harmonic's bin, not a distortion product. Two scratch runs of the model on seed 2's parameter file from that CI run show it. With the comparator's and the array's noise set to zero, HD2 read -91.5 dBc, because the quantisation error of 4096 codes fills the bin just as well. With the noise kept and 16384 codes of 1637 cycles, HD2 read -100.5 dBc and hd2_below_hd3 21.8 dB.

model_sine now converts 16384 codes of 1637 cycles (99.91 kHz), which puts a bin's noise near -100 dBc. The model's tracking was then made cheaper, by an exact integration between the input's updates and a direct look-up of the on-resistance, so a run takes about 140 CPU seconds instead of 100 for 4096 codes. With both changes the five seeds at tt read 14.1 to 25.7 dB (doc/runs.md). Seed 2 still misses the stretch row, but now by a second harmonic that is there: -94.0 dBc with the model's noise turned off.

That second harmonic was later traced to the comparator's offset acting on the quantiser rather than to the gates (doc/notes/hd2-below-hd3.md), and the same run read -92.9 dBc there.
