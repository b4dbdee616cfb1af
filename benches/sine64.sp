sine64: coherent sine of 7 cycles in 64 back-to-back conversions through the whole converter

* includes
.include ../cells/necsar.spice
.include adc_fixture.spice

* parameters
* 7 cycles in 64 conversions at 1 MS/s puts the input at 109.4 kHz. The peak of
* 0.349 V a pin gives 0.698 V differential, about -1 dBFS of the attenuated full scale.
.param tclk={1/fclk}
.param tedge=1n
.param fsample={fclk/12}
.param fin={7*fsample/64}
.param vpeak=0.349
.csparam tclk_c={tclk}
.csparam vdd_c={vdd}

* differential sine around vcm through the source impedance
vinp vinp_src 0 sin({vcm} {vpeak} {fin})
vinn vinn_src 0 sin({vcm} {-vpeak} {fin})

* digital pins: start held high, normal mode, no forced code
vstart start_src 0 pwl(0 0 {2*tclk} 0 {2*tclk+tedge} {vdd})
vtest test_src 0 0
vredundant redundant_src 0 0
vfc0 fc0_src 0 0
vfc1 fc1_src 0 0
vfc2 fc2_src 0 0
vfc3 fc3_src 0 0
vfc4 fc4_src 0 0
vfc5 fc5_src 0 0
vfc6 fc6_src 0 0
vfc7 fc7_src 0 0
vfc8 fc8_src 0 0
vfc9 fc9_src 0 0

* probes
.save v(done) v(code0) v(code1) v(code2) v(code3) v(code4)
+ v(code5) v(code6) v(code7) v(code8) v(code9)
+ v(xadc.xcore.top_p) v(xadc.xcore.top_n)

* control
.control
set num_threads=1
let tclk = tclk_c
let vhalf = vdd_c/2

* Frame 0 starts at 2.5 tclk and is dropped, because it tracks from the
* operating point rather than from a held sample. Frames 1 to 64 sample at
* edge 2 of each frame, 1 us apart, and are read half a cycle after their done.
let frames = 65
let tstop = (2.5 + 12*frames + 1)*tclk
tran 1n $&tstop

* Each frame is also read below the LSB. Just before the last decision the plates'
* difference is the residue against that decision's threshold, code with bit 0 set,
* so threshold plus residue in LSB is the input without the quantiser. The LSB is
* taken at the plates without the attenuation, which scales the residue by about 2 %.
let lsb = 1.5625e-3
echo "# frame code" > codes.txt
echo "# frame code and residue in LSB" > fine.txt
let frame = 1
while frame < frames
  let strobe = frame + 1
  meas tran tdone when v(done)=$&vhalf rise=$&strobe
  let tread = tdone + tclk/2
  let code = 0
  let bit = 9
  while bit >= 0
    meas tran level find v(code$&bit) at=$&tread
    if level > vhalf
      let code = code + 2^bit
    end
    let bit = bit - 1
  end
  let row = frame - 1
  echo "$&row $&code" >> codes.txt
  let tresidue = (14 + 12*frame)*tclk - 1n
  meas tran residue_p find v(xadc.xcore.top_p) at=$&tresidue
  meas tran residue_n find v(xadc.xcore.top_n) at=$&tresidue
  let threshold = code - (code % 2) + 1
  let fine = threshold + (residue_p - residue_n) / lsb
  echo "$&row $&fine" >> fine.txt
  let frame = frame + 1
end
.endc
.end
