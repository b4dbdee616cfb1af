* necsar sar_logic through d_cosim, port order smoke test

* parameters
.param vdd=1.8
.param period={1/12e6}

* sources
* Rising clock edges sit at (m + 0.5) periods. Reset is released on the falling edge at two
* periods, so frame 1 starts at the edge at 2.5 periods and frame 2 follows at 14.5 periods.
* Frame 3 starts alone at 28.5 periods.
vclk clk 0 pulse(0 {vdd} {period/2-0.5n} 1n 1n {period/2-1n} {period})
vreset reset 0 pwl(0 {vdd} {2*period-0.5n} {vdd} {2*period+0.5n} 0)
vstart start 0 pwl(0 0 {2.25*period} 0 {2.25*period+1n} {vdd} {15.25*period} {vdd} {15.25*period+1n} 0
+ {28.25*period} 0 {28.25*period+1n} {vdd} {29.25*period} {vdd} {29.25*period+1n} 0)
vtest test_en 0 pwl(0 0 {13.25*period} 0 {13.25*period+1n} {vdd} {15.25*period} {vdd} {15.25*period+1n} 0)

* redundant is high over edge 3 of frame 1, which must ignore it, over edge 0 of the test
* frame 2, which must still run the default frame, and over edge 0 of frame 3, which is
* redundant.
vredundant redundant 0 pwl(0 0
+ {5.25*period} 0 {5.25*period+1n} {vdd} {6.25*period} {vdd} {6.25*period+1n} 0
+ {14.25*period} 0 {14.25*period+1n} {vdd} {15.25*period} {vdd} {15.25*period+1n} 0
+ {28.25*period} 0 {28.25*period+1n} {vdd} {29.25*period} {vdd} {29.25*period+1n} 0)

* force_code = 767, which is asymmetric under bit reversal
vforce9 force9 0 {vdd}
vforce8 force8 0 0
vforce7 force7 0 {vdd}
vforce6 force6 0 {vdd}
vforce5 force5 0 {vdd}
vforce4 force4 0 {vdd}
vforce3 force3 0 {vdd}
vforce2 force2 0 {vdd}
vforce1 force1 0 {vdd}
vforce0 force0 0 {vdd}

* Comparator decisions change a quarter period before the edge that reads them. Frame 1 reads
* 1010011001 (665) at its edges 3 to 12. Frame 2 reads 1 up to edge 20, 0 at edges 21 to 23
* and 1 from edge 24, counted from the start of frame 1. Frame 3 reads 10011011001 at its
* edges 2 to 12, so C_8m (channel 8) goes down and C_r (channel 9) goes up, and the code is
* 512 + 240 - 128 - 64 + 32 + 16 - 16 + 8 + 4 - 2 - 1 = 601.
vcmp cmp 0 pwl(0 0
+ {5.25*period} 0 {5.25*period+1n} {vdd}
+ {6.25*period} {vdd} {6.25*period+1n} 0
+ {7.25*period} 0 {7.25*period+1n} {vdd}
+ {8.25*period} {vdd} {8.25*period+1n} 0
+ {10.25*period} 0 {10.25*period+1n} {vdd}
+ {12.25*period} {vdd} {12.25*period+1n} 0
+ {14.25*period} 0 {14.25*period+1n} {vdd}
+ {23.25*period} {vdd} {23.25*period+1n} 0
+ {26.25*period} 0 {26.25*period+1n} {vdd}
+ {31.25*period} {vdd} {31.25*period+1n} 0
+ {33.25*period} 0 {33.25*period+1n} {vdd}
+ {35.25*period} {vdd} {35.25*period+1n} 0
+ {36.25*period} 0 {36.25*period+1n} {vdd}
+ {38.25*period} {vdd} {38.25*period+1n} 0
+ {40.25*period} 0 {40.25*period+1n} {vdd})

* bridges
ainputs [clk reset start test_en redundant force9 force8 force7 force6 force5 force4 force3 force2 force1 force0 cmp]
+ [dclk dreset dstart dtest_en dredundant dforce9 dforce8 dforce7 dforce6 dforce5 dforce4 dforce3 dforce2 dforce1
+ dforce0 dcmp]
+ to_digital
.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2})

aoutputs [dcode9 dcode8 dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 ddone dcmp_out
+ dsample ddn9 ddn8 ddn7 ddn6 ddn5 ddn4 ddn3 ddn2 ddn1 ddn0 dup9 dup8 dup7 dup6 dup5 dup4 dup3 dup2 dup1 dup0]
+ [code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 done cmp_out
+ sample dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 up9 up8 up7 up6 up5 up4 up3 up2 up1 up0]
+ to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd})

* device under test
* One output bracket holds both of the wrapper's vectors, in the order that vlnggen gives
* them: the pins, then the DAC controls.
alogic [dclk dreset dstart dtest_en dredundant dforce9 dforce8 dforce7 dforce6 dforce5 dforce4 dforce3 dforce2 dforce1
+ dforce0 dcmp]
+ [dcode9 dcode8 dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 ddone dcmp_out
+ dsample ddn9 ddn8 ddn7 ddn6 ddn5 ddn4 ddn3 ddn2 ddn1 ddn0 dup9 dup8 dup7 dup6 dup5 dup4 dup3 dup2 dup1 dup0]
+ sar
* This deck runs by hand from the project root, so the path is relative. Benches under
* signoff name the library as $ROOT/build/cosim/necsar_cosim.so instead.
.model sar d_cosim(simulation="build/cosim/necsar_cosim.so")

.control
set num_threads=1
let period = 1/12e6
let threshold = 0.9
let frame_start = 2.5*period
let frame3_start = 28.5*period
let stop_time = 44*period
tran 1n $&stop_time

* code bits
* Buses are read half a cycle after an edge, clear of the bridge delays.
let when = 15*period
let value = 0
foreach bit 9 8 7 6 5 4 3 2 1 0
  meas tran level find v(code$bit) at=$&when
  let value = 2*value + (level gt threshold)
  let code_bit = level gt threshold
  echo "code_bit$bit = $&code_bit"
end
let code_frame1 = value

let when = 27*period
let value = 0
foreach bit 9 8 7 6 5 4 3 2 1 0
  meas tran level find v(code$bit) at=$&when
  let value = 2*value + (level gt threshold)
end
let code_frame2 = value

let when = 41*period
let value = 0
foreach bit 9 8 7 6 5 4 3 2 1 0
  meas tran level find v(code$bit) at=$&when
  let value = 2*value + (level gt threshold)
end
let code_frame3 = value

* DAC controls
* After edge 11 of frame 1, after edge 3 of frame 2, when idle after frame 2, and after
* edge 7 of frame 3, which registers the C_r trial, and its edge 11.
foreach at 14 18 28 36 40
  let when = $at*period
  let down = 0
  let upward = 0
  foreach bit 9 8 7 6 5 4 3 2 1 0
    meas tran level find v(dn$bit) at=$&when
    let down = 2*down + (level gt threshold)
    meas tran level find v(up$bit) at=$&when
    let upward = 2*upward + (level gt threshold)
  end
  let dn_$at = down
  let up_$at = upward
end

* test output
* Frame 1 done cycle, after edges 13 and 22, frame 2 done cycle, and idle after it.
foreach at 15 16 25 27 28
  let when = $at*period
  meas tran level find v(cmp_out) at=$&when
  let cmp_out_$at = level gt threshold
end

* strobes
meas tran sample_rise when v(sample)=0.9 rise=1
meas tran sample_fall when v(sample)=0.9 fall=1
meas tran sample_fall2 when v(sample)=0.9 fall=2
meas tran sample_rise3 when v(sample)=0.9 rise=3
meas tran sample_fall3 when v(sample)=0.9 fall=3
meas tran done_rise1 when v(done)=0.9 rise=1
meas tran done_fall1 when v(done)=0.9 fall=1
meas tran done_rise2 when v(done)=0.9 rise=2
meas tran done_rise3 when v(done)=0.9 rise=3
meas tran done_high integ v(done) from=0 to=$&stop_time
let sample_rise_edges = (sample_rise - frame_start)/period
let sample_fall_edges = (sample_fall - frame_start)/period
let sample_fall2_edges = (sample_fall2 - frame_start)/period
let sample_rise3_edges = (sample_rise3 - frame3_start)/period
let sample_fall3_edges = (sample_fall3 - frame3_start)/period
let done_rise1_edges = (done_rise1 - frame_start)/period
let done_rise2_edges = (done_rise2 - frame_start)/period
let done_rise3_edges = (done_rise3 - frame3_start)/period
let done_width_cycles = (done_fall1 - done_rise1)/period
let done_cycles = done_high/(1.8*period)

echo "code_frame1 = $&code_frame1"
echo "code_frame2 = $&code_frame2"
echo "code_frame3 = $&code_frame3"
echo "dn_frame1 = $&dn_14"
echo "up_frame1 = $&up_14"
echo "dn_test = $&dn_18"
echo "up_test = $&up_18"
echo "dn_idle = $&dn_28"
echo "up_idle = $&up_28"
echo "dn_frame3_edge7 = $&dn_36"
echo "up_frame3_edge7 = $&up_36"
echo "dn_frame3 = $&dn_40"
echo "up_frame3 = $&up_40"
echo "cmp_out_frame1_done = $&cmp_out_15"
echo "cmp_out_edge13 = $&cmp_out_16"
echo "cmp_out_edge22 = $&cmp_out_25"
echo "cmp_out_frame2_done = $&cmp_out_27"
echo "cmp_out_idle = $&cmp_out_28"
print sample_rise_edges sample_fall_edges sample_fall2_edges sample_rise3_edges sample_fall3_edges
print done_rise1_edges done_rise2_edges done_rise3_edges done_width_cycles done_cycles
.endc

.end
