* comparator with its devices and no parasitic capacitance
.subckt comparator inp inn lclk ibias out outb vdd vss
X0 xpre_tail inp pre_n vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.4
X1 pre_p inn xpre_tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.4
.ends comparator
