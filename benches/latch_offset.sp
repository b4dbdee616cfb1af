* latch_offset: StrongARM with its SR latch alone, input offset by bisection

* includes
.include ../cells/strongarm.spice

* parameters
.param vdiff=0

* sources
vsupply vdd 0 {vdd}
vaux vdd_aux 0 {vdd}
vground vss 0 0

* The inputs hang off one replica of a preamp diode load at half the tail
* current, so they sit at the preamp's output common mode with its output
* impedance at every corner. One replica for both sides keeps its own
* mismatch out of the latch's figure.
xreplica cm cm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
ireplica cm vss {2*ibias}
vsig_p cm inp {-vdiff/2}
vsig_n cm inn {vdiff/2}

* band-limiting loads of the preamp outputs
xload_p inp vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xload_n inn vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* latch clock, high (reset) for the first half cycle
vclk clk_src 0 pulse({vdd} 0 {0.5/fclk} 1n 1n {0.5/fclk-1n} {1/fclk})
rclk clk_src clk_in 50
xclk1 clk_in vss vss vdd_aux vdd_aux clk_mid sky130_fd_sc_hd__inv_2
xclk2 clk_mid vss vss vdd_aux vdd_aux lclk sky130_fd_sc_hd__inv_2

* device under test
.nodeset v(out)=0 v(outb)={vdd}
xdut inp inn lclk out outb vdd vss strongarm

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
save v(out) v(outb) v(fclk_probe) v(cm)

* Two decisions a step, read 1 ns before the rising edge at which the logic samples.
op
let tstop = 2 / v(fclk_probe) - 1n
set tstop = $&tstop
let latch_cm_v = v(cm)
echo "latch_cm_v = $&latch_cm_v"

* ends of the search must decide opposite ways
set low = -100e-3
set high = 100e-3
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

* bisection to 0.1 mV
if $found > 0
  repeat 11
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
  echo "latch_offset: the search range of +-100 mV does not bracket the trip point"
end
.endc
.end
