* phase_driver: sampling gate phases and the latch clock
.subckt phase_driver sample clk s sb lclk vdd vss

* true phase to both nfet gates and the well switches
xfirst_n sample_inverted sample vss vss sky130_fd_pr__nfet_01v8 w=0.59 l=0.15 ad=0.1711 as=0.1711 pd=1.77 ps=1.77 ; drives the doubled s inverter
xfirst_p sample_inverted sample vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 ; balances the first edge
xs_n s sample_inverted vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; two 16 um nfet gates and the body switches, about 60 fF, s falls in 107 ps at ss_cold
xs_p s sample_inverted vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; two 16 um nfet gates and the body switches, about 60 fF

* complement phase to both pfet gates
xpass_n sample_passed vdd sample vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 ; always on, sized so sb rises with the fall of s
xpass_p sample_passed vss sample vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 ; always on, sized so sb rises with the fall of s
xsb_n sb sample_passed vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; two 20 um pfet gates, about 140 fF
xsb_p sb sample_passed vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; two 20 um pfet gates, about 140 fF

* latch clock
xclock_n clk_inverted clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, keeps crowbar current on the 1 ns pin edge small
xclock_p clk_inverted clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the nfet for equal edges
xlclk_n lclk clk_inverted vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 30 fF latch clock input
xlclk_p lclk clk_inverted vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 30 fF latch clock input
.ends phase_driver
