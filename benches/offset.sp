* offset: comparator input offset by bisection on the differential input

* includes
.include ../cells/comparator.spice
.include array_load.spice

* parameters
.param vdiff=0

* sources
vsupply vdd 0 {vdd}
vaux vdd_aux 0 {vdd}
vground vss 0 0
ibias_in vdd ibias {ibias}

* differential input onto the array capacitance
vsig_p src_p 0 {vcm+vdiff/2}
vsig_n src_n 0 {vcm-vdiff/2}
rsrc_p src_p inp {rsrc}
rsrc_n src_n inn {rsrc}
xload_p inp vss array_load
xload_n inn vss array_load

* latch clock, high (reset) for the first half cycle
vclk clk_src 0 pulse({vdd} 0 {0.5/fclk} 1n 1n {0.5/fclk-1n} {1/fclk})
rclk clk_src clk_in 50
xclk1 clk_in vss vss vdd_aux vdd_aux clk_mid sky130_fd_sc_hd__inv_2
xclk2 clk_mid vss vss vdd_aux vdd_aux lclk sky130_fd_sc_hd__inv_2

* device under test
.nodeset v(out)=0 v(outb)={vdd}
xdut inp inn lclk ibias out outb vdd vss comparator

* logic bridge loads
xbuf_out out vss vss vdd_aux vdd_aux out_logic sky130_fd_sc_hd__buf_2
xbuf_outb outb vss vss vdd_aux vdd_aux outb_logic sky130_fd_sc_hd__buf_2
cw_out out vss 5f $ wire-load estimate, comparator to the logic bridge
cw_outb outb vss 5f $ wire-load estimate, comparator to the logic bridge

* corner clock frequency, read back by the control block
vfclk fclk_probe 0 {fclk}

* control
.control
set num_threads=1
save v(out) v(outb) v(fclk_probe)

* Two decisions a step, read 1 ns before the rising edge at which the logic samples.
op
let tstop = 2 / v(fclk_probe) - 1n
set tstop = $&tstop

* ends of the search must decide opposite ways
set low = -25e-3
set high = 25e-3
set found = 1
alterparam vdiff = $low
reset
tran 100p $tstop
let decision = v(out)[length(v(out)) - 1] - v(outb)[length(v(outb)) - 1]
if decision > 0
  set found = 0
end
alterparam vdiff = $high
reset
tran 100p $tstop
let decision = v(out)[length(v(out)) - 1] - v(outb)[length(v(outb)) - 1]
if decision < 0
  set found = 0
end

* bisection to 0.05 mV
if $found > 0
  repeat 10
    let middle = ($low + $high) / 2
    set middle = $&middle
    alterparam vdiff = $middle
    reset
    tran 100p $tstop
    let decision = v(out)[length(v(out)) - 1] - v(outb)[length(v(outb)) - 1]
    if decision > 0
      set high = $middle
    else
      set low = $middle
    end
  end
  let offset_mv = ($low + $high) / 2 * 1e3
  echo "offset_mv = $&offset_mv"
else
  echo "offset: the search range of +-25 mV does not bracket the trip point"
end
.endc
.end
