* comparator whose only capacitance on each pair sits between its two nets
.subckt comparator inp inn lclk ibias out outb vdd vss
C0 inp inn 4f
C1 pre_p pre_n 3f
C2 xlatch_latp xlatch_latn 2f
C3 xlatch_dip xlatch_din 1f
C4 out outb 1f
.ends comparator
