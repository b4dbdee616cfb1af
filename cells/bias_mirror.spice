* bias_mirror: 10 uA diode input, 40 uA tail sink for the preamp
.subckt bias_mirror ibias tail vss

* input diode
m0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit device, wide for a low vdsat under the pair at ss_cold

* tail, four units
m1 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit copy of the diode
m2 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit copy of the diode
m3 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit copy of the diode
m4 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit copy of the diode
.ends bias_mirror
