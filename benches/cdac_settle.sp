* cdac_settle: top-plate settling of every DAC channel in both directions after sampling, and the latch clock's delay

* includes
.include ../cells/tgate.spice
.include ../cells/cdac.spice
.include ../cells/dac_driver.spice
.include ../cells/phase_driver.spice

* options
.option reltol=1e-4 klu

* sources
vsupply vdd 0 {vdd}
vrefp_source vrefp_pin 0 {vrefp}
vrefn_source vrefn_pin 0 {vrefn}
rrefp vrefp_pin vrefp 10
rrefn vrefn_pin vrefn 10
vinp_source vinp_pin 0 {vcm}
vinn_source vinn_pin 0 {vcm}
rinp vinp_pin vinp {rsrc}
rinn vinn_pin vinn {rsrc}

* control sequence, times in periods T
* The gates close for two cycles and open at 2T. The default frame's MSB (channels 8 and 9
* together) steps down at 3T and returns at 4T, then steps up at 4.3T and returns at 4.6T.
* From 4.9T the redundant frame's channels follow in conversion order: C_8m, C_7 to C_4,
* C_r, C_3 to C_0. Each channel first steps against its decision and returns, then steps
* with its decision and keeps it, so both directions of a channel start from the same
* earlier decisions. The decisions (C_8m and C_r down, the others up) keep the plates near
* vcm. Windows are 0.3T for C_8m and C_7, 0.25T for C_6 to C_4 and C_r and 0.2T for C_3 to
* C_0, so that at ss_cold a step's residue at its final value stays within a few percent of
* its deep point.
vclock clk_source 0 pulse(0 {vdd} {0.5/fclk} 1n 1n {0.5/fclk-1n} {1/fclk})
rclock clk_source clk 50
vsample sample_source 0 pwl(0 {vdd} {2/fclk} {vdd} {2/fclk+1n} 0)
rsample sample_source sample_in 50
vdn8 dn8_source 0 pwl(0 0 {3/fclk} 0 {3/fclk+1n} {vdd} {4/fclk} {vdd} {4/fclk+1n} 0 {5.5/fclk} 0 {5.5/fclk+1n} {vdd})
rdn8 dn8_source dn8_in 50
vup8 up8_source 0 pwl(0 0 {4.3/fclk} 0 {4.3/fclk+1n} {vdd} {4.6/fclk} {vdd} {4.6/fclk+1n} 0
+ {4.9/fclk} 0 {4.9/fclk+1n} {vdd} {5.2/fclk} {vdd} {5.2/fclk+1n} 0)
rup8 up8_source up8_in 50
vdn7 dn7_source 0 pwl(0 0 {5.8/fclk} 0 {5.8/fclk+1n} {vdd} {6.1/fclk} {vdd} {6.1/fclk+1n} 0)
rdn7 dn7_source dn7_in 50
vup7 up7_source 0 pwl(0 0 {6.4/fclk} 0 {6.4/fclk+1n} {vdd})
rup7 up7_source up7_in 50
vdn6 dn6_source 0 pwl(0 0 {6.7/fclk} 0 {6.7/fclk+1n} {vdd} {6.95/fclk} {vdd} {6.95/fclk+1n} 0)
rdn6 dn6_source dn6_in 50
vup6 up6_source 0 pwl(0 0 {7.2/fclk} 0 {7.2/fclk+1n} {vdd})
rup6 up6_source up6_in 50
vdn5 dn5_source 0 pwl(0 0 {7.45/fclk} 0 {7.45/fclk+1n} {vdd} {7.7/fclk} {vdd} {7.7/fclk+1n} 0)
rdn5 dn5_source dn5_in 50
vup5 up5_source 0 pwl(0 0 {7.95/fclk} 0 {7.95/fclk+1n} {vdd})
rup5 up5_source up5_in 50
vdn4 dn4_source 0 pwl(0 0 {8.2/fclk} 0 {8.2/fclk+1n} {vdd} {8.45/fclk} {vdd} {8.45/fclk+1n} 0)
rdn4 dn4_source dn4_in 50
vup4 up4_source 0 pwl(0 0 {8.7/fclk} 0 {8.7/fclk+1n} {vdd})
rup4 up4_source up4_in 50
vup9 up9_source 0 pwl(0 0 {4.3/fclk} 0 {4.3/fclk+1n} {vdd} {4.6/fclk} {vdd} {4.6/fclk+1n} 0
+ {8.95/fclk} 0 {8.95/fclk+1n} {vdd} {9.2/fclk} {vdd} {9.2/fclk+1n} 0)
rup9 up9_source up9_in 50
vdn9 dn9_source 0 pwl(0 0 {3/fclk} 0 {3/fclk+1n} {vdd} {4/fclk} {vdd} {4/fclk+1n} 0 {9.45/fclk} 0 {9.45/fclk+1n} {vdd})
rdn9 dn9_source dn9_in 50
vdn3 dn3_source 0 pwl(0 0 {9.7/fclk} 0 {9.7/fclk+1n} {vdd} {9.9/fclk} {vdd} {9.9/fclk+1n} 0)
rdn3 dn3_source dn3_in 50
vup3 up3_source 0 pwl(0 0 {10.1/fclk} 0 {10.1/fclk+1n} {vdd})
rup3 up3_source up3_in 50
vdn2 dn2_source 0 pwl(0 0 {10.3/fclk} 0 {10.3/fclk+1n} {vdd} {10.5/fclk} {vdd} {10.5/fclk+1n} 0)
rdn2 dn2_source dn2_in 50
vup2 up2_source 0 pwl(0 0 {10.7/fclk} 0 {10.7/fclk+1n} {vdd})
rup2 up2_source up2_in 50
vdn1 dn1_source 0 pwl(0 0 {10.9/fclk} 0 {10.9/fclk+1n} {vdd} {11.1/fclk} {vdd} {11.1/fclk+1n} 0)
rdn1 dn1_source dn1_in 50
vup1 up1_source 0 pwl(0 0 {11.3/fclk} 0 {11.3/fclk+1n} {vdd})
rup1 up1_source up1_in 50
vdn0 dn0_source 0 pwl(0 0 {11.5/fclk} 0 {11.5/fclk+1n} {vdd} {11.7/fclk} {vdd} {11.7/fclk+1n} 0)
rdn0 dn0_source dn0_in 50
vup0 up0_source 0 pwl(0 0 {11.9/fclk} 0 {11.9/fclk+1n} {vdd})
rup0 up0_source up0_in 50

* logic bridge
xbridge_sample sample_in 0 0 vdd vdd sample sky130_fd_sc_hd__buf_2
xbridge_dn0 dn0_in 0 0 vdd vdd dn0 sky130_fd_sc_hd__buf_2
xbridge_dn1 dn1_in 0 0 vdd vdd dn1 sky130_fd_sc_hd__buf_2
xbridge_dn2 dn2_in 0 0 vdd vdd dn2 sky130_fd_sc_hd__buf_2
xbridge_dn3 dn3_in 0 0 vdd vdd dn3 sky130_fd_sc_hd__buf_2
xbridge_dn4 dn4_in 0 0 vdd vdd dn4 sky130_fd_sc_hd__buf_2
xbridge_dn5 dn5_in 0 0 vdd vdd dn5 sky130_fd_sc_hd__buf_2
xbridge_dn6 dn6_in 0 0 vdd vdd dn6 sky130_fd_sc_hd__buf_2
xbridge_dn7 dn7_in 0 0 vdd vdd dn7 sky130_fd_sc_hd__buf_2
xbridge_dn8 dn8_in 0 0 vdd vdd dn8 sky130_fd_sc_hd__buf_2
xbridge_dn9 dn9_in 0 0 vdd vdd dn9 sky130_fd_sc_hd__buf_2
xbridge_up0 up0_in 0 0 vdd vdd up0 sky130_fd_sc_hd__buf_2
xbridge_up1 up1_in 0 0 vdd vdd up1 sky130_fd_sc_hd__buf_2
xbridge_up2 up2_in 0 0 vdd vdd up2 sky130_fd_sc_hd__buf_2
xbridge_up3 up3_in 0 0 vdd vdd up3 sky130_fd_sc_hd__buf_2
xbridge_up4 up4_in 0 0 vdd vdd up4 sky130_fd_sc_hd__buf_2
xbridge_up5 up5_in 0 0 vdd vdd up5 sky130_fd_sc_hd__buf_2
xbridge_up6 up6_in 0 0 vdd vdd up6 sky130_fd_sc_hd__buf_2
xbridge_up7 up7_in 0 0 vdd vdd up7 sky130_fd_sc_hd__buf_2
xbridge_up8 up8_in 0 0 vdd vdd up8 sky130_fd_sc_hd__buf_2
xbridge_up9 up9_in 0 0 vdd vdd up9 sky130_fd_sc_hd__buf_2

* device under test
xdriver dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 up0 up1 up2 up3 up4 up5 up6 up7 up8 up9
+ pa0 pa1 pa2 pa3 pa4 pa5 pa6 pa7 pa8 pa9 pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 pb8 pb9
+ na0 na1 na2 na3 na4 na5 na6 na7 na8 na9 nb0 nb1 nb2 nb3 nb4 nb5 nb6 nb7 nb8 nb9 vdd 0 dac_driver
xarray_p top_p vrefp vrefn pa0 pa1 pa2 pa3 pa4 pa5 pa6 pa7 pa8 pa9
+ pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 pb8 pb9 vdd 0 cdac
xarray_n top_n vrefp vrefn na0 na1 na2 na3 na4 na5 na6 na7 na8 na9
+ nb0 nb1 nb2 nb3 nb4 nb5 nb6 nb7 nb8 nb9 vdd 0 cdac

* sampling front end
xphase sample clk s sb lclk vdd 0 phase_driver
xgate_p vinp top_p s sb vdd 0 tgate
xgate_n vinn top_n s sb vdd 0 tgate

* next-stage loads
* The comparator is not in this bench. Its input stands in as 40 fF a side and its clock input as two inv_4 gates.
ccomparator_p top_p 0 40f
ccomparator_n top_n 0 40f
xlatch_clock_1 lclk 0 0 vdd vdd lclk_load_1 sky130_fd_sc_hd__inv_4
xlatch_clock_2 lclk 0 0 vdd vdd lclk_load_2 sky130_fd_sc_hd__inv_4

* wire-load estimates between blocks, as in the core
cwire_sample sample 0 5f
cwire_s s 0 10f
cwire_sb sb 0 10f
cwire_lclk lclk 0 10f
cwire_dn0 dn0 0 3f
cwire_dn1 dn1 0 3f
cwire_dn2 dn2 0 3f
cwire_dn3 dn3 0 3f
cwire_dn4 dn4 0 3f
cwire_dn5 dn5 0 3f
cwire_dn6 dn6 0 3f
cwire_dn7 dn7 0 3f
cwire_dn8 dn8 0 3f
cwire_dn9 dn9 0 3f
cwire_up0 up0 0 3f
cwire_up1 up1 0 3f
cwire_up2 up2 0 3f
cwire_up3 up3 0 3f
cwire_up4 up4 0 3f
cwire_up5 up5 0 3f
cwire_up6 up6 0 3f
cwire_up7 up7 0 3f
cwire_up8 up8 0 3f
cwire_up9 up9 0 3f
cwire_pa0 pa0 0 5f
cwire_pa1 pa1 0 5f
cwire_pa2 pa2 0 5f
cwire_pa3 pa3 0 5f
cwire_pa4 pa4 0 5f
cwire_pa5 pa5 0 5f
cwire_pa6 pa6 0 5f
cwire_pa7 pa7 0 5f
cwire_pa8 pa8 0 5f
cwire_pa9 pa9 0 5f
cwire_pb0 pb0 0 5f
cwire_pb1 pb1 0 5f
cwire_pb2 pb2 0 5f
cwire_pb3 pb3 0 5f
cwire_pb4 pb4 0 5f
cwire_pb5 pb5 0 5f
cwire_pb6 pb6 0 5f
cwire_pb7 pb7 0 5f
cwire_pb8 pb8 0 5f
cwire_pb9 pb9 0 5f
cwire_na0 na0 0 5f
cwire_na1 na1 0 5f
cwire_na2 na2 0 5f
cwire_na3 na3 0 5f
cwire_na4 na4 0 5f
cwire_na5 na5 0 5f
cwire_na6 na6 0 5f
cwire_na7 na7 0 5f
cwire_na8 na8 0 5f
cwire_na9 na9 0 5f
cwire_nb0 nb0 0 5f
cwire_nb1 nb1 0 5f
cwire_nb2 nb2 0 5f
cwire_nb3 nb3 0 5f
cwire_nb4 nb4 0 5f
cwire_nb5 nb5 0 5f
cwire_nb6 nb6 0 5f
cwire_nb7 nb7 0 5f
cwire_nb8 nb8 0 5f
cwire_nb9 nb9 0 5f

* parameters for the control block
.csparam clock_rate = {fclk}
.csparam vdd_value = {vdd}

* probes
.save v(top_p) v(top_n) v(dn8) v(pa8) v(nb8) v(s) v(sb) v(clk) v(lclk)
.save v(dn0_source) v(dn1_source) v(dn2_source) v(dn3_source) v(dn4_source)
.save v(dn5_source) v(dn6_source) v(dn7_source) v(dn8_source) v(dn9_source)
.save v(up0_source) v(up1_source) v(up2_source) v(up3_source) v(up4_source)
.save v(up5_source) v(up6_source) v(up7_source) v(up8_source) v(up9_source)

* control
.control
set num_threads=1

* 0.1 LSB differential, split evenly over the two top plates
let tolerance = 0.1 * 1.5625e-3 / 2
let period = 1 / clock_rate
let tstop = 12.1 * period
let half_supply = vdd_value / 2
let before_time = 3 * period - 1e-9
let final_time = 4 * period - 1e-9
* The step control resolves every edge by itself, so the largest step only bounds the flat
* tails. 0.25 ns keeps each fitted figure within 2 % of a run at 0.1 ns for 60 % of its cost.
tran 0.1n $&tstop 0 0.25n

* helper measures print nothing, only the figures below do
meas tran msb_edge when v(dn8)=$&half_supply rise=1 > /dev/null
meas tran top_before find v(top_p) at=$&before_time > /dev/null
meas tran top_final find v(top_p) at=$&final_time > /dev/null
meas tran top_n_final find v(top_n) at=$&final_time > /dev/null

* both plates, since P falls through the nfet switch and N rises through the weaker pfet
* The error is cut off at the final sample so that the return edge at 4T does not count.
let window = time lt final_time
let settle_error = abs(v(top_p) - top_final) * window
let settle_error_n = abs(v(top_n) - top_n_final) * window
meas tran settled when settle_error=$&tolerance cross=last > /dev/null
meas tran settled_n when settle_error_n=$&tolerance cross=last > /dev/null
if settled_n > settled
  let settled = settled_n
end
let settle_ns = (settled - msb_edge) * 1e9
let step_mv = abs(top_final - top_before) * 1e3

* true and complement edges of the dn8 channel, both directions
meas tran true_rise when v(pa8)=$&half_supply rise=1 > /dev/null
meas tran complement_fall when v(nb8)=$&half_supply fall=1 > /dev/null
meas tran true_fall when v(pa8)=$&half_supply fall=1 > /dev/null
meas tran complement_rise when v(nb8)=$&half_supply rise=1 > /dev/null
let skew_rise = abs(true_rise - complement_fall)
let skew_fall = abs(true_fall - complement_rise)
let skew_ps = skew_rise * 1e12
if skew_fall > skew_rise
  let skew_ps = skew_fall * 1e12
end

* sampling phases at the opening edge
meas tran phase_fall when v(s)=$&half_supply fall=1 > /dev/null
meas tran phase_complement_rise when v(sb)=$&half_supply rise=1 > /dev/null
let phase_skew_ps = abs(phase_fall - phase_complement_rise) * 1e12

* Latch clock: the StrongARM evaluates on the fall of lclk, which follows the fall of clk at 4T
let latch_from = 4 * period - 2e-9
meas tran clock_fall when v(clk)=$&half_supply fall=1 from=$&latch_from > /dev/null
meas tran latch_fall when v(lclk)=$&half_supply fall=1 from=$&latch_from > /dev/null
let latch_delay_ns = (latch_fall - clock_fall) * 1e9
print settle_ns step_mv skew_ps phase_skew_ps latch_delay_ns

* steps in the order of the control sequence
* "up" is a step whose difference top_p - top_n rises (up[k] asserted), "down" one whose
* difference falls (dn[k] asserted). Each step ends 1 ns ahead of the next control edge.
set channels = ( c8 c8 8 8 7 7 6 6 5 5 4 4 9 9 3 3 2 2 1 1 0 0 )
set controls = ( dn8 up8 up8 dn8 dn7 up7 dn6 up6 dn5 up5 dn4 up4 up9 dn9 dn3 up3 dn2 up2 dn1 up1 dn0 up0 )
compose rising values 0 1 1 0 0 1 0 1 0 1 0 1 1 0 0 1 0 1 0 1 0 1
compose starts values 3 4.3 4.9 5.5 5.8 6.4 6.7 7.2 7.45 7.95 8.2 8.7 8.95 9.45 9.7 10.1 10.3 10.7 10.9 11.3 11.5 11.9
compose ends values 4 4.6 5.2 5.8 6.1 6.7 6.95 7.45 7.7 8.2 8.45 8.95 9.2 9.7 9.9 10.3 10.5 10.9 11.1 11.5 11.7 12.1
set signals = ( diff p n )

* Each step as a delayed single pole: the error falls to 1/e at delay + tau and to 1/e^n
* at delay + n tau, both counted from the 50 % point of the logic edge ahead of the bridge.
* The error is taken by magnitude, so a plate that overshoots settles only when its return
* has come inside the band too. n follows the differential step, as far as 1/e^7 while its
* level stays above 0.3 mV (0.2 LSB) and never below 1/e^3, and serves all three traces.
echo "* channel direction signal tau_s delay_s step_v" > settle.txt
let index = 0
foreach direction down up up down down up down up down up down up up down down up down up down up down up
  let number = index + 1
  set channel = $channels[$&number]
  set control = $controls[$&number]
  let from = starts[index] * period
  let to = ends[index] * period
  let before = from - 0.1e-9
  let after = to - 1e-9

  * A failed measure keeps its old value, so each is cleared first and checked after.
  let edge = -1
  meas tran edge when v({$control}_source)=$&half_supply rise=1 from=$&before > /dev/null
  if edge < from
    echo "error: no logic edge of the $direction step of channel $channel"
  end
  if edge > from + 2e-9
    echo "error: the $direction step of channel $channel has its logic edge late"
  end
  let inside = (time gt edge) * (time lt after)

  foreach side 1 2 3
    set signal = $signals[$side]
    if $side = 1
      let trace = v(top_p) - v(top_n)
    end
    if $side = 2
      let trace = v(top_p)
    end
    if $side = 3
      let trace = v(top_n)
    end
    meas tran start_value find trace at=$&before > /dev/null
    meas tran end_value find trace at=$&after > /dev/null
    let step_size = end_value - start_value
    if $side = 1
      if (step_size > 0) ne (rising[index] > 0)
        echo "error: the $direction step of channel $channel moves the difference by $&step_size V"
      end
      let depth = floor(ln(abs(step_size) / 0.3e-3))
      if depth > 7
        let depth = 7
      end
      if depth < 3
        let depth = 3
      end
      let deep_level = exp(-depth)
    end
    let remaining = abs((end_value - trace) / step_size) * inside
    let first_time = -1
    let deep_time = -1
    meas tran first_time when remaining=0.36788 fall=last > /dev/null
    meas tran deep_time when remaining=$&deep_level fall=last > /dev/null
    if first_time < edge
      echo "error: $signal of the $direction step of channel $channel never fell to 1/e"
    end
    if deep_time < first_time
      echo "error: $signal of the $direction step of channel $channel never fell to its deep point"
    end
    let tau = (deep_time - first_time) / (depth - 1)
    let delay = first_time - edge - tau
    echo "dac $channel $direction $signal $&tau $&delay $&step_size" >> settle.txt
    if $side = 1
      let tau_{$channel}_{$direction}_ns = tau * 1e9
      let delay_{$channel}_{$direction}_ns = delay * 1e9
      print tau_{$channel}_{$direction}_ns delay_{$channel}_{$direction}_ns
    end
  end
  let index = index + 1
end
.endc
.end
