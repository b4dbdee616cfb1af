fmax_redundant: eight DC inputs where settling matters most, redundant frame, at the corner's clock

* includes
.include ../cells/necsar.spice
.include adc_fixture.spice

* redundant frame
.param redundant_level={vdd}

* inputs (V)
* Each input near a threshold follows a full-scale input of the other sign, so the
* gate tracks a large step first. At the fitted gain of 1.022 codes per LSB, 392.0 mV
* lies 0.4 LSB beyond the threshold of 256 LSB that decision 2 takes right after the
* C_8 step, 49.5 mV 0.4 LSB beyond the threshold of 32 LSB of the redundant frame's
* decision 6, right after the 16 LSB step of C_4, and 74.0 mV 0.4 LSB beyond its
* threshold of 48 LSB at decision 7, right after the step of C_r.
.param vd0=-0.7 vd1=0.3920 vd2=0.7 vd3=-0.3920 vd4=-0.7 vd5=0.04954 vd6=0.7 vd7=0.07400

* conversions
.include convert8_frames.spice

.end
