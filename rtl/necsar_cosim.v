// d_cosim wrapper of sar_logic with one input vector and two output vectors
// ngspice's Verilator shim reads a port's bits through an int shift, so no port may be
// wider than 32 bits; the outputs are split into the DAC controls and the pins.

module necsar_cosim (
    input  logic [15:0] din,
    output logic [20:0] dac,
    output logic [11:0] pins
);

    sar_logic logic_core (
        .clk       (din[15]),
        .reset     (din[14]),
        .start     (din[13]),
        .test_en   (din[12]),
        .redundant (din[11]),
        .force_code(din[10:1]),
        .cmp       (din[0]),
        .sample    (dac[20]),
        .dn        (dac[19:10]),
        .up        (dac[9:0]),
        .code      (pins[11:2]),
        .done      (pins[1]),
        .cmp_out   (pins[0])
    );

endmodule
