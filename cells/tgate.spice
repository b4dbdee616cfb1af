* tgate: sampling transmission gate, one a side
.subckt tgate in out s sb vdd vss

* switch pair
* The nfet sits in its own p-well inside a deep n-well at vdd, so its body can follow the input.
xn in s out pwell sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; carries the range up to about 1.1 V at ss_cold, peak 431 ohm with xp (460 ohm drawn in 4 um fingers)
xp in sb out nwell sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; carries the top of the range

* body switches
* Both bodies follow the input while the gate tracks, which removes the body effect that made
* the on-resistance peak near 0.93 V at ss_cold. They go back to the rails when the gate opens,
* so no junction on the top plate forward-biases while the input moves during the hold.
xpwell_track in s pwell pwell sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, the p-well reaches the input well inside the tracking phase
xnwell_track in sb nwell nwell sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, the n-well reaches the input well inside the tracking phase
xpwell_hold pwell sb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; p-well at vss within 2 ns of opening at ss_cold
xnwell_hold nwell s vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; own n-well at vdd, n-well at vdd within 5 ns of opening at ss_cold

.ends tgate
