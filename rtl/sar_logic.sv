// SAR control of necsar.
//
// A frame counter runs twelve clock cycles per conversion, two to sample and ten bit
// trials, and the last edge of a frame is also the first edge of the next while start
// stays high. In a normal frame each comparator decision is registered and switches the
// next smaller capacitor pair, and the last edge loads code and strobes done. In a test
// frame the DAC is held in the state that decides the transition into the latched
// force_code, and the decisions go to cmp_out instead. The DAC returns to its start at
// the last edge of every frame, also when no frame follows.

module sar_logic (
    input  logic       clk,
    input  logic       reset,
    input  logic       start,
    input  logic       test_en,
    input  logic [9:0] force_code,
    input  logic       cmp,
    output logic       sample,
    output logic [8:0] dn,
    output logic [8:0] up,
    output logic [9:0] code,
    output logic       done,
    output logic       cmp_out
);

    localparam logic [3:0] LAST_PHASE = 4'd11;

    logic       active;
    logic [3:0] phase;
    logic       test_mode;
    logic [9:0] forced;
    logic [9:1] decisions;

    logic       frame_end;
    logic       frame_begin;
    logic [8:0] forced_switched;
    logic [8:0] forced_dn;
    logic [8:0] forced_up;

    // Frame boundaries
    // phase holds the number of the last edge taken, so an edge with phase at 11 is edge 12.
    assign frame_end   = active && (phase == LAST_PHASE);
    assign frame_begin = start && (!active || frame_end);

    // Forced DAC state
    // C_j is switched when force_code has a set bit at j or below, which also leaves
    // every capacitor at its start for a forced code of 0.
    always_comb begin
        for (int j = 0; j <= 8; j++) begin
            forced_switched[j] = |(forced & ((10'd2 << j) - 10'd1));
            forced_dn[j]       = forced_switched[j] &  forced[j + 1];
            forced_up[j]       = forced_switched[j] & ~forced[j + 1];
        end
    end

    // Frame counter and latched mode
    always_ff @(posedge clk or posedge reset) begin
        if (reset) begin
            active    <= 1'b0;
            phase     <= 4'd0;
            test_mode <= 1'b0;
            forced    <= 10'd0;
        end else if (frame_begin) begin
            active    <= 1'b1;
            phase     <= 4'd0;
            test_mode <= test_en;
            forced    <= force_code;
        end else if (frame_end) begin
            active    <= 1'b0;
            phase     <= 4'd0;
        end else if (active) begin
            phase     <= phase + 4'd1;
        end
    end

    // Sampling switches
    always_ff @(posedge clk or posedge reset) begin
        if (reset) begin
            sample <= 1'b0;
        end else if (frame_begin) begin
            sample <= 1'b1;
        end else if (active && phase == 4'd1) begin
            sample <= 1'b0;
        end
    end

    // Bit trials
    // Edge n (3 to 11) registers d(12-n) and switches C(11-n), so the decision for
    // bit b drives dn[b-1] or up[b-1] from the same edge on.
    always_ff @(posedge clk or posedge reset) begin
        if (reset) begin
            decisions <= '0;
            dn        <= '0;
            up        <= '0;
        end else if (frame_begin || frame_end) begin
            decisions <= '0;
            dn        <= '0;
            up        <= '0;
        end else if (active && phase >= 4'd2) begin
            for (int b = 1; b <= 9; b++) begin
                if (phase == 4'(11 - b)) begin
                    decisions[b] <= cmp;
                    if (!test_mode) begin
                        dn[b - 1] <= cmp;
                        up[b - 1] <= !cmp;
                    end
                end
            end
            if (test_mode && phase == 4'd2) begin
                dn <= forced_dn;
                up <= forced_up;
            end
        end
    end

    // Outputs
    always_ff @(posedge clk or posedge reset) begin
        if (reset) begin
            code    <= 10'd0;
            done    <= 1'b0;
            cmp_out <= 1'b0;
        end else begin
            done    <= frame_end;
            cmp_out <= active && test_mode && cmp;
            if (frame_end && !test_mode) begin
                code <= {decisions, cmp};
            end
        end
    end

endmodule
