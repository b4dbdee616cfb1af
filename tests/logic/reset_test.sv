// Power-up of sar_logic: every input unknown until reset is asserted

`timescale 1ns / 1ps

module reset_test;

    localparam real CLOCK_NS = 1.0e9 / 12.0e6;

    logic       clk = 1'bx;
    logic       reset = 1'bx;
    logic       start = 1'bx;
    logic       test_en = 1'bx;
    logic       redundant = 1'bx;
    logic [9:0] force_code = 10'bx;
    logic       cmp = 1'bx;
    logic       sample;
    logic [9:0] dn;
    logic [9:0] up;
    logic [9:0] code;
    logic       done;
    logic       cmp_out;

    sar_logic dut (
        .clk       (clk),
        .reset     (reset),
        .start     (start),
        .test_en   (test_en),
        .redundant (redundant),
        .force_code(force_code),
        .cmp       (cmp),
        .sample    (sample),
        .dn        (dn),
        .up        (up),
        .code      (code),
        .done      (done),
        .cmp_out   (cmp_out)
    );

    // Output bits, in the order {sample, dn, up, code, done, cmp_out}
    logic [32:0] unknown = '0;
    logic [32:0] before_reset;

    function automatic logic [32:0] unknown_bits();
        logic [32:0] outputs;
        logic [32:0] result;
        outputs = {sample, dn, up, code, done, cmp_out};
        for (int i = 0; i <= 32; i++) result[i] = outputs[i] !== 1'b0 && outputs[i] !== 1'b1;
        return result;
    endfunction

    function automatic string bit_name(input integer i);
        if (i == 32) return "sample";
        if (i >= 22) return $sformatf("dn[%0d]", i - 22);
        if (i >= 12) return $sformatf("up[%0d]", i - 12);
        if (i >= 2) return $sformatf("code[%0d]", i - 2);
        return i == 1 ? "done" : "cmp_out";
    endfunction

    task automatic look();
        unknown = unknown | unknown_bits();
    endtask

    initial begin
        #(2.5 * CLOCK_NS);
        before_reset = unknown_bits();

        // reset, and every input driven from then on
        reset = 1'b1;
        start = 1'b0;
        test_en = 1'b0;
        redundant = 1'b0;
        force_code = 10'd0;
        cmp = 1'b0;
        clk = 1'b0;
        fork
            forever #(CLOCK_NS / 2.0) clk = !clk;
        join_none
        repeat (2) @(negedge clk);
        look();
        reset = 1'b0;

        // idle, then a default and a redundant frame with a fixed decision pattern
        repeat (3) begin
            @(negedge clk);
            look();
        end
        for (int kind = 0; kind <= 1; kind++) begin
            start = 1'b1;
            redundant = kind;
            for (int edge_number = 0; edge_number < 16; edge_number++) begin
                @(negedge clk);
                start = 1'b0;
                redundant = 1'b0;
                cmp = edge_number % 3 == 0;
                look();
            end
        end

        for (int i = 32; i >= 0; i--) begin
            if (unknown[i]) $display("unknown after reset: %0s", bit_name(i));
        end
        $display("unknown_before_reset = %0d", $countones(before_reset));
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
