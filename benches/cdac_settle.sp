* cdac_settle: top-plate settling of the DAC steps after sampling, and the latch clock's delay

* includes
.include ../cells/tgate.spice
.include ../cells/cdac.spice
.include ../cells/dac_driver.spice
.include ../cells/phase_driver.spice

* options
.option reltol=1e-4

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

* The gates close for two cycles and open at 2T. The default frame's MSB (channels 8 and 9
* together) runs from 3T to 4T. From 5T the redundant frame's first six steps follow half
* a period apart, alternating in sign as in a conversion near mid-scale, so the plates stay
* near vcm: C_8m down, then C_7, C_6, C_5 and C_4 up, then C_r down.
vclock clk_source 0 pulse(0 {vdd} {0.5/fclk} 1n 1n {0.5/fclk-1n} {1/fclk})
rclock clk_source clk 50
vsample sample_source 0 pwl(0 {vdd} {2/fclk} {vdd} {2/fclk+1n} 0)
rsample sample_source sample_in 50
vdn8 dn8_source 0 pwl(0 0 {3/fclk} 0 {3/fclk+1n} {vdd} {4/fclk} {vdd} {4/fclk+1n} 0 {5/fclk} 0 {5/fclk+1n} {vdd})
rdn8 dn8_source dn8_in 50
vdn9 dn9_source 0 pwl(0 0 {3/fclk} 0 {3/fclk+1n} {vdd} {4/fclk} {vdd} {4/fclk+1n} 0 {7.5/fclk} 0 {7.5/fclk+1n} {vdd})
rdn9 dn9_source dn9_in 50
vup7 up7_source 0 pwl(0 0 {5.5/fclk} 0 {5.5/fclk+1n} {vdd})
rup7 up7_source up7_in 50
vup6 up6_source 0 pwl(0 0 {6/fclk} 0 {6/fclk+1n} {vdd})
rup6 up6_source up6_in 50
vup5 up5_source 0 pwl(0 0 {6.5/fclk} 0 {6.5/fclk+1n} {vdd})
rup5 up5_source up5_in 50
vup4 up4_source 0 pwl(0 0 {7/fclk} 0 {7/fclk+1n} {vdd})
rup4 up4_source up4_in 50
vidle idle_source 0 0
ridle idle_source idle_in 50

* logic bridge
xbridge_sample sample_in 0 0 vdd vdd sample sky130_fd_sc_hd__buf_2
xbridge_dn9 dn9_in 0 0 vdd vdd dn9 sky130_fd_sc_hd__buf_2
xbridge_dn8 dn8_in 0 0 vdd vdd dn8 sky130_fd_sc_hd__buf_2
xbridge_dn7 idle_in 0 0 vdd vdd dn7 sky130_fd_sc_hd__buf_2
xbridge_dn6 idle_in 0 0 vdd vdd dn6 sky130_fd_sc_hd__buf_2
xbridge_dn5 idle_in 0 0 vdd vdd dn5 sky130_fd_sc_hd__buf_2
xbridge_dn4 idle_in 0 0 vdd vdd dn4 sky130_fd_sc_hd__buf_2
xbridge_dn3 idle_in 0 0 vdd vdd dn3 sky130_fd_sc_hd__buf_2
xbridge_dn2 idle_in 0 0 vdd vdd dn2 sky130_fd_sc_hd__buf_2
xbridge_dn1 idle_in 0 0 vdd vdd dn1 sky130_fd_sc_hd__buf_2
xbridge_dn0 idle_in 0 0 vdd vdd dn0 sky130_fd_sc_hd__buf_2
xbridge_up9 idle_in 0 0 vdd vdd up9 sky130_fd_sc_hd__buf_2
xbridge_up8 idle_in 0 0 vdd vdd up8 sky130_fd_sc_hd__buf_2
xbridge_up7 up7_in 0 0 vdd vdd up7 sky130_fd_sc_hd__buf_2
xbridge_up6 up6_in 0 0 vdd vdd up6 sky130_fd_sc_hd__buf_2
xbridge_up5 up5_in 0 0 vdd vdd up5 sky130_fd_sc_hd__buf_2
xbridge_up4 up4_in 0 0 vdd vdd up4 sky130_fd_sc_hd__buf_2
xbridge_up3 idle_in 0 0 vdd vdd up3 sky130_fd_sc_hd__buf_2
xbridge_up2 idle_in 0 0 vdd vdd up2 sky130_fd_sc_hd__buf_2
xbridge_up1 idle_in 0 0 vdd vdd up1 sky130_fd_sc_hd__buf_2
xbridge_up0 idle_in 0 0 vdd vdd up0 sky130_fd_sc_hd__buf_2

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
cwire_dn8 dn8 0 3f
cwire_dn9 dn9 0 3f
cwire_up7 up7 0 3f
cwire_up6 up6 0 3f
cwire_up5 up5 0 3f
cwire_up4 up4 0 3f
cwire_pa8 pa8 0 5f
cwire_pb8 pb8 0 5f
cwire_na8 na8 0 5f
cwire_nb8 nb8 0 5f
cwire_pa9 pa9 0 5f
cwire_nb9 nb9 0 5f
cwire_pb7 pb7 0 5f
cwire_na7 na7 0 5f
cwire_pb6 pb6 0 5f
cwire_na6 na6 0 5f
cwire_pb5 pb5 0 5f
cwire_na5 na5 0 5f
cwire_pb4 pb4 0 5f
cwire_na4 na4 0 5f

* parameters for the control block
.csparam clock_rate = {fclk}
.csparam vdd_value = {vdd}

* probes
.save v(top_p) v(top_n) v(dn8) v(pa8) v(nb8) v(s) v(sb) v(clk) v(lclk)
.save v(dn8_source) v(dn9_source) v(up7_source) v(up6_source) v(up5_source) v(up4_source)

* control
.control
set num_threads=1

* 0.1 LSB differential, split evenly over the two top plates
let tolerance = 0.1 * 1.5625e-3 / 2
let period = 1 / clock_rate
let tstop = 8 * period
let half_supply = vdd_value / 2
let before_time = 3 * period - 1e-9
let final_time = 4 * period - 1e-9
tran 0.1n $&tstop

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

* Each step as a delayed single pole: the differential error falls to 1/e at delay + tau
* and to 1/e^n at delay + n tau, both counted from the 50 % point of the logic edge. The
* deep point goes as far as 1/e^7 but stays above 0.3 mV, where the tail is still resolved.
* The C_8 row is the default frame's MSB, the others the redundant frame's steps.
let differential = v(top_p) - v(top_n)
let tau_all = vector(7) * 0
let delay_all = vector(7) * 0
echo "* channel tau_s delay_s step_v" > settle.txt
foreach step 0 1 2 3 4 5 6
  if $step = 0
    set name = c8
    set source = dn8_source
    let from = 3 * period
    let to = 4 * period
  end
  if $step = 1
    set name = 8
    set source = dn8_source
    let from = 5 * period
    let to = 5.5 * period
  end
  if $step = 2
    set name = 7
    set source = up7_source
    let from = 5.5 * period
    let to = 6 * period
  end
  if $step = 3
    set name = 6
    set source = up6_source
    let from = 6 * period
    let to = 6.5 * period
  end
  if $step = 4
    set name = 5
    set source = up5_source
    let from = 6.5 * period
    let to = 7 * period
  end
  if $step = 5
    set name = 4
    set source = up4_source
    let from = 7 * period
    let to = 7.5 * period
  end
  if $step = 6
    set name = 9
    set source = dn9_source
    let from = 7.5 * period
    let to = 8 * period
  end
  let before = from - 0.1e-9
  let after = to - 1e-9

  * A failed measure keeps its old value, so each is cleared first and checked after.
  let edge = -1
  let first_time = -1
  let deep_time = -1
  meas tran edge when v($source)=$&half_supply rise=1 from=$&before > /dev/null
  meas tran start_value find differential at=$&before > /dev/null
  meas tran end_value find differential at=$&after > /dev/null
  let step_size = end_value - start_value
  let inside = (time gt edge) * (time lt after)
  let remaining = (end_value - differential) / step_size * inside
  meas tran first_time when remaining=0.36788 fall=last > /dev/null
  let depth = floor(ln(abs(step_size) / 0.3e-3))
  if depth > 7
    let depth = 7
  end
  if depth < 3
    echo "error: step $name is too small to fit"
  end
  let deep_level = exp(-depth)
  meas tran deep_time when remaining=$&deep_level fall=last > /dev/null
  if edge < from
    echo "error: no logic edge of step $name"
  end
  if first_time < edge
    echo "error: step $name never fell to 1/e"
  end
  if deep_time < first_time
    echo "error: step $name never fell to its deep point"
  end
  let tau = (deep_time - first_time) / (depth - 1)
  let delay = first_time - edge - tau
  let tau_all[$step] = tau
  let delay_all[$step] = delay
  echo "dac $name $&tau $&delay $&step_size" >> settle.txt
end

let tau_c8_ns = tau_all[0] * 1e9
let delay_c8_ns = delay_all[0] * 1e9
let tau_8_ns = tau_all[1] * 1e9
let tau_7_ns = tau_all[2] * 1e9
let tau_6_ns = tau_all[3] * 1e9
let tau_5_ns = tau_all[4] * 1e9
let tau_4_ns = tau_all[5] * 1e9
let tau_9_ns = tau_all[6] * 1e9
let delay_8_ns = delay_all[1] * 1e9
let delay_9_ns = delay_all[6] * 1e9
print settle_ns step_mv skew_ps phase_skew_ps latch_delay_ns
print tau_c8_ns delay_c8_ns tau_8_ns tau_7_ns tau_6_ns tau_5_ns tau_4_ns tau_9_ns delay_8_ns delay_9_ns
.endc
.end
