// Two registers to two output ports and a tie cell to a third, for the clock-to-port reader
module clock_to_port_case (
    input  clk,
    input  d,
    output a,
    output b,
    output c
);
    wire qa, qb, low;
    sky130_fd_sc_hd__dfxtp_1 register_a (.CLK(clk), .D(d), .Q(qa));
    sky130_fd_sc_hd__dfxtp_1 register_b (.CLK(clk), .D(d), .Q(qb));
    sky130_fd_sc_hd__buf_1 buffer_a (.A(qa), .X(a));
    sky130_fd_sc_hd__buf_1 buffer_b (.A(qb), .X(b));
    sky130_fd_sc_hd__conb_1 tie (.HI(c), .LO(low));
endmodule
