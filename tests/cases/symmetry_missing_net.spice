* comparator, flat, with one net of the inner pair missing
.subckt comparator inp inn lclk ibias out outb vdd vss
X0 xpre_tail inp pre_n vss sky130_fd_pr__nfet_01v8_lvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.4
X1 pre_p inn xpre_tail vss sky130_fd_pr__nfet_01v8_lvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.4
X2 xlatch_dx pre_p xlatch_tail vdd sky130_fd_pr__pfet_01v8_lvt ad=1.74 pd=12.58
+ as=1.74 ps=12.58 w=6 l=0.6
X3 xlatch_dip pre_n xlatch_tail vdd sky130_fd_pr__pfet_01v8_lvt ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.6
X4 out outb xlatch_latn xlatch_latp vdd vss sr_stub
* inputs: 10 + 2 fF on inp, 9 + 2 fF on inn, 12 against 11 fF
Cw0 inp vss 1e-14
Cw1 INN vss 9e-15
Cw2 inp inn 2f
* preamp outputs: 5 against 4.5 fF
Cw3 pre_p vss 5f
Cw4 pre_n VSS 4.5e-15
* latch outputs: 2 + 0.5 against 2.5 fF
Cw5 xlatch_latp vss 2f
Cw6 xlatch_latp vdd 0.5fF
Cw7 xlatch_latn vss 2.5f
* inner nodes: xlatch_din is missing
Cw8 xlatch_dip vss 1f
* SR outputs: 3 fF each, half of it between them
Cw10 out outb 1.5f
Cw11 out vss 1.5f
Cw12 outb vss 0.0015p
Cw13 lclk vss 3f
.ends comparator
