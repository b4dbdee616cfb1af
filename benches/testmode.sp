testmode: DAC-force flip points against normal transitions for three codes across the range

* includes
.include ../cells/necsar.spice
.include adc_fixture.spice

* options
* KLU, a 5 ns step limit and device bypass cut the CPU time of the
* whole-converter transient. Bypass at the default reltol of 1e-3 moves the top
* plates by about 40 uV, so reltol is 5e-5 and the control block raises trtol to
* keep the truncation budget (trtol times reltol) at 7e-4, against 1e-3 before.
.option klu bypass=1 reltol=5e-5

* parameters
.param tclk={1/fclk}
.csparam tclk_c={tclk}
.csparam vdd_c={vdd}
.csparam vcm_c={vcm}

* Start is high for one cycle in 13, so each frame has its result read half a
* cycle after its own edge 12, before the next frame samples. The control
* block stops there and sets the next frame's input, test_en and force_code.
vstart start_src 0 pulse(0 {vdd} {2*tclk} 1n 1n {tclk-1n} {13*tclk})
vinp vinp_src 0 pwl(0 {vcm})
vinn vinn_src 0 pwl(0 {vcm})
vtest test_src 0 pwl(0 0)
vredundant redundant_src 0 0
vfc0 fc0_src 0 pwl(0 0)
vfc1 fc1_src 0 pwl(0 0)
vfc2 fc2_src 0 pwl(0 0)
vfc3 fc3_src 0 pwl(0 0)
vfc4 fc4_src 0 pwl(0 0)
vfc5 fc5_src 0 pwl(0 0)
vfc6 fc6_src 0 pwl(0 0)
vfc7 fc7_src 0 pwl(0 0)
vfc8 fc8_src 0 pwl(0 0)
vfc9 fc9_src 0 pwl(0 0)

* probes
.save v(done) v(cmp_out) v(code0) v(code1) v(code2) v(code3) v(code4)
+ v(code5) v(code6) v(code7) v(code8) v(code9)

* control
.control
set num_threads=1
* XSPICE lowers trtol to 1 in any deck with A devices unless xtrtol is set
set xtrtol=14
let tclk = tclk_c
let vhalf = vdd_c/2
let vcm = vcm_c
let lsb = 1.6/1024
let codes = vector(3)
let codes[0] = 8
let codes[1] = 512
let codes[2] = 1016

* Two conversions at -0.6 V and +0.6 V measure the gain first, because the
* top-plate attenuation moves a transition near the ends of the range by
* about 10 LSB from its ideal point. Then 13 frames per code K: one
* conversion at the point that the gain predicts sets a 4 LSB bracket, two
* conversions check its ends, four bisect the transition, then the same with
* forced frames on cmp_out.
let gain_frames = 2
let frames = gain_frames + 39
let gain_low = -0.6
let gain_high = 0.6
let misses = 0
let worst = 0
let vin_old = 0
let test_old = 0
let fc_old = vector(10)*0
let gain = 1
let middle = 512
let code_low = 0
let lo = 0
let hi = 0
let nlo = 0
let nhi = 0
let flo = 0
let fhi = 0

let frame = 0
while frame < frames
  let kidx = floor((frame - gain_frames)/13)
  let step = frame - gain_frames - 13*kidx
  let K = 512
  if frame >= gain_frames
    let K = codes[kidx]
  end

  * this frame's input and mode
  let mode = 0
  if frame >= gain_frames & step >= 7
    let mode = 1
  end
  let vin = (K - middle)*lsb/gain
  if frame = 0
    let vin = gain_low
  end
  if frame = 1
    let vin = gain_high
  end
  if frame >= gain_frames
    if step = 1 | step = 7
      let vin = lo
    end
    if step = 2 | step = 8
      let vin = hi
    end
    if step >= 3 & step <= 6
      let vin = (nlo + nhi)/2
    end
    if step >= 9
      let vin = (flo + fhi)/2
    end
  end

  * apply it half a cycle before the frame's edge 0, from where the run stopped
  if frame > 0
    let tnow = time[length(time) - 1]
    let vp_old = vcm + vin_old/2
    let vn_old = vcm - vin_old/2
  else
    let tnow = 2*tclk
    let vp_old = vcm
    let vn_old = vcm
  end
  let tedge = tnow + 1n
  let vp = vcm + vin/2
  let vn = vcm - vin/2
  alter @vinp[pwl] = [ $&tnow $&vp_old $&tedge $&vp ]
  alter @vinn[pwl] = [ $&tnow $&vn_old $&tedge $&vn ]
  let vin_old = vin

  * test_en and force_code swing between 0 and the corner's vdd
  let level = mode*vdd_c
  alter @vtest[pwl] = [ $&tnow $&test_old $&tedge $&level ]
  let test_old = level
  let bit = 0
  while bit < 10
    let level = (floor(K/2^bit) - 2*floor(K/2^(bit + 1)))*vdd_c
    let old = fc_old[bit]
    set source = vfc$&bit
    alter $source pwl = [ $&tnow $&old $&tedge $&level ]
    let fc_old[bit] = level
    let bit = bit + 1
  end

  * Run to half a cycle after the frame's edge 12. A stop at an exact time
  * can be stepped over, so the run stops at the first point past it and the
  * old condition is deleted first.
  let tread = 2.5*tclk + 13*tclk*frame + 12.4*tclk
  let tstop = 2.5*tclk + 13*tclk*frame + 12.5*tclk
  delete all
  stop when time > $&tstop
  if frame = 0
    let tend = 2.5*tclk + 13*tclk*frames + tclk
    tran 1n $&tend 0 5n
  else
    resume
  end

  * done must have strobed, then read code and cmp_out
  let tfrom = tread - tclk
  meas tran strobe max v(done) from=$&tfrom to=$&tread
  if strobe < vhalf
    echo "testmode: no done strobe in frame $&frame"
    quit 1
  end
  let code = 0
  let bit = 9
  while bit >= 0
    meas tran level find v(code$&bit) at=$&tread
    if level > vhalf
      let code = code + 2^bit
    end
    let bit = bit - 1
  end
  meas tran flip find v(cmp_out) at=$&tread
  let flipped = 0
  if flip > vhalf
    let flipped = 1
  end

  * gain and mid-scale code from the first two conversions
  if frame = 0
    let code_low = code
  end
  if frame = 1
    let gain = (code - code_low)*lsb/(gain_high - gain_low)
    let middle = (code + code_low)/2
    echo "gain_lsb = $&gain"
  end

  * bracket from the first conversion of each code
  if frame >= gain_frames & step = 0
    let lo = vin + (K - code - 2.5)*lsb/gain
    let hi = vin + (K - code + 1.5)*lsb/gain
    let nlo = lo
    let nhi = hi
    let flo = lo
    let fhi = hi
    let bracket_lo = lo*1e3
    let bracket_hi = hi*1e3
    echo "bracket_lo_mv_$&K = $&bracket_lo"
    echo "bracket_hi_mv_$&K = $&bracket_hi"
  end

  * the bracket's ends must straddle both transitions
  if frame >= gain_frames
    if step = 1 & code >= K
      let misses = misses + 1
    end
    if step = 2 & code < K
      let misses = misses + 1
    end
    if step = 7 & flipped = 1
      let misses = misses + 1
    end
    if step = 8 & flipped = 0
      let misses = misses + 1
    end
  end

  * bisection steps
  if frame >= gain_frames & step >= 3 & step <= 6
    if code >= K
      let nhi = vin
    else
      let nlo = vin
    end
  end
  if frame >= gain_frames & step >= 9
    if flipped = 1
      let fhi = vin
    else
      let flo = vin
    end
  end

  * result for this code
  if frame >= gain_frames & step = 12
    let normal = (nlo + nhi)/2
    let forced = (flo + fhi)/2
    let error = abs(forced - normal)/lsb
    if error > worst
      let worst = error
    end
    let normal_mv = normal*1e3
    let forced_mv = forced*1e3
    echo "transition_mv_$&K = $&normal_mv"
    echo "flip_mv_$&K = $&forced_mv"
  end

  let frame = frame + 1
end

echo "bracket_misses = $&misses"
echo "error_lsb = $&worst"
.endc
.end
