// d_cosim wrapper of sar_logic with one input and one output vector

module necsar_cosim (
    input  logic [14:0] din,
    output logic [30:0] dout
);

    sar_logic logic_core (
        .clk       (din[14]),
        .reset     (din[13]),
        .start     (din[12]),
        .test_en   (din[11]),
        .force_code(din[10:1]),
        .cmp       (din[0]),
        .sample    (dout[30]),
        .dn        (dout[29:21]),
        .up        (dout[20:12]),
        .code      (dout[11:2]),
        .done      (dout[1]),
        .cmp_out   (dout[0])
    );

endmodule
