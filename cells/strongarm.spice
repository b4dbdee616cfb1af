* strongarm: PMOS-input StrongARM latch with NMOS reset and a NOR SR latch
.subckt strongarm inp inn clk out outb vdd vss

* clocked tail
m0 tail clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail current for a fast decision at ss_cold

* input pair
m1 din inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ WL 3.6 um2 for 1.5 mV through the preamp gain, LVT for overdrive at ss_cold
m2 dip inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ WL 3.6 um2 for 1.5 mV through the preamp gain, LVT for overdrive at ss_cold

* cross-coupled PMOS
m3 latp latn dip vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regeneration, LVT for ss_cold
m4 latn latp din vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regeneration, LVT for ss_cold

* cross-coupled NMOS
m5 latp latn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regeneration, L above minimum for matching
m6 latn latp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regeneration, L above minimum for matching

* reset switches
m7 latp clk vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ clears the output within the high half cycle
m8 latn clk vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ clears the output within the high half cycle
m9 dip clk vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ clears the inner node so no history carries over
m10 din clk vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ clears the inner node so no history carries over

* SR latch, out side
m11 set_mid latn vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ series pull-up, drives one buffer input
m12 out outb set_mid vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ series pull-up, drives one buffer input
m13 out latn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ minimum pull-down
m14 out outb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ minimum pull-down

* SR latch, outb side
m15 reset_mid latp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ series pull-up, drives one buffer input
m16 outb out reset_mid vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ series pull-up, drives one buffer input
m17 outb latp vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ minimum pull-down
m18 outb out vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ minimum pull-down
.ends strongarm
