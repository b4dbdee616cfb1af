convert8_redundant: eight DC inputs from -0.7 V to 0.7 V in the redundant frame

* includes
.include ../cells/necsar.spice
.include adc_fixture.spice

* redundant frame
.param redundant_level={vdd}

* inputs (V)
.param vd0=-0.7 vd1=-0.5 vd2=-0.3 vd3=-0.1 vd4=0.1 vd5=0.3 vd6=0.5 vd7=0.7

* conversions
.include convert8_frames.spice

.end
