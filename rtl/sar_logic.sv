// SAR control of necsar.
//
// A frame counter runs twelve clock cycles per conversion. The default frame samples for
// two cycles and takes ten binary trials; the redundant frame, chosen by the redundant
// pin at edge 0, samples for one cycle and takes eleven trials with a repeated 16 LSB
// step, so that a wrong early decision is corrected later. Each registered decision
// switches its trial's capacitor channel and adds the trial's step to an accumulator,
// and edge 12 loads the code from the accumulator and the last decision and strobes
// done. A test frame always runs the default timing and holds the DAC at the transition
// into the latched force_code, with the decisions going to cmp_out instead.

module sar_logic (
    input  logic       clk,
    input  logic       reset,
    input  logic       start,
    input  logic       test_en,
    input  logic       redundant,
    input  logic [9:0] force_code,
    input  logic       cmp,
    output logic       sample,
    output logic [9:0] dn,
    output logic [9:0] up,
    output logic [9:0] code,
    output logic       done,
    output logic       cmp_out
);

    // Channels 0 to 7 drive C_0 to C_7, channel 8 drives C_8m (240 units) and channel 9
    // drives C_r (16 units). The default frame switches channels 8 and 9 together as C_8.
    localparam logic [3:0] LAST_PHASE = 4'd11;

    logic       active;
    logic [3:0] phase;
    logic       test_mode;
    logic       redundant_mode;
    logic [9:0] forced;
    logic [8:0] sum;
    logic [8:0] sum_with_step;

    logic       frame_end;
    logic       frame_begin;
    logic [3:0] trial;
    logic [9:0] channel;
    logic [8:0] step;
    logic [8:0] forced_switched;
    logic [8:0] forced_binary_dn;
    logic [8:0] forced_binary_up;
    logic [9:0] forced_dn;
    logic [9:0] forced_up;

    // Frame boundaries
    // phase holds the number of the last edge taken, so an edge with phase at 11 is edge 12.
    assign frame_end   = active && (phase == LAST_PHASE);
    assign frame_begin = start && (!active || frame_end);

    // Trial of this edge
    // The default frame registers its first decision at edge 3 and the redundant frame
    // at edge 2. Trial 0 is no trial, and so is edge 12, which registers the last
    // decision without a step.
    always_comb begin
        trial = 4'd0;
        if (active && phase <= 4'd10) begin
            if (redundant_mode) trial = phase;
            else if (phase >= 4'd2) trial = phase - 4'd1;
        end
    end

    // Channel and step of each trial
    // Default: 256 (C_8m and C_r), 128, ... 1 LSB. Redundant: 240, 128, 64, 32, 16,
    // 16 (C_r), 8, 4, 2, 1 LSB.
    always_comb begin
        channel = 10'd0;
        step    = 9'd0;
        if (redundant_mode) begin
            case (trial)
                4'd1:    begin channel = 10'b01_0000_0000; step = 9'd240; end
                4'd2:    begin channel = 10'b00_1000_0000; step = 9'd128; end
                4'd3:    begin channel = 10'b00_0100_0000; step = 9'd64;  end
                4'd4:    begin channel = 10'b00_0010_0000; step = 9'd32;  end
                4'd5:    begin channel = 10'b00_0001_0000; step = 9'd16;  end
                4'd6:    begin channel = 10'b10_0000_0000; step = 9'd16;  end
                4'd7:    begin channel = 10'b00_0000_1000; step = 9'd8;   end
                4'd8:    begin channel = 10'b00_0000_0100; step = 9'd4;   end
                4'd9:    begin channel = 10'b00_0000_0010; step = 9'd2;   end
                4'd10:   begin channel = 10'b00_0000_0001; step = 9'd1;   end
                default: begin channel = 10'd0;            step = 9'd0;   end
            endcase
        end else if (trial == 4'd1) begin
            channel = 10'b11_0000_0000;
            step    = 9'd256;
        end else if (trial >= 4'd2 && trial <= 4'd9) begin
            channel = 10'd1 << (4'd9 - trial);
            step    = 9'd1 << (4'd9 - trial);
        end
    end

    // Forced DAC state
    // C_j is switched when force_code has a set bit at j or below, which also leaves
    // every capacitor at its start for a forced code of 0. C_r follows C_8m.
    always_comb begin
        for (int j = 0; j <= 8; j++) begin
            forced_switched[j] = |(forced & ((10'd2 << j) - 10'd1));
            forced_binary_dn[j] = forced_switched[j] &  forced[j + 1];
            forced_binary_up[j] = forced_switched[j] & ~forced[j + 1];
        end
    end

    assign forced_dn = {forced_binary_dn[8], forced_binary_dn};
    assign forced_up = {forced_binary_up[8], forced_binary_up};

    // Frame counter and latched mode
    always_ff @(posedge clk or posedge reset) begin
        if (reset) begin
            active         <= 1'b0;
            phase          <= 4'd0;
            test_mode      <= 1'b0;
            redundant_mode <= 1'b0;
            forced         <= 10'd0;
        end else if (frame_begin) begin
            active         <= 1'b1;
            phase          <= 4'd0;
            test_mode      <= test_en;
            redundant_mode <= redundant && !test_en;
            forced         <= force_code;
        end else if (frame_end) begin
            active         <= 1'b0;
            phase          <= 4'd0;
        end else if (active) begin
            phase          <= phase + 4'd1;
        end
    end

    // Sampling switches
    // They open at edge 2 of a default frame and at edge 1 of a redundant one.
    always_ff @(posedge clk or posedge reset) begin
        if (reset) begin
            sample <= 1'b0;
        end else if (frame_begin) begin
            sample <= 1'b1;
        end else if (active && (phase == 4'd1 || (redundant_mode && phase == 4'd0))) begin
            sample <= 1'b0;
        end
    end

    // The sum with this trial's step is formed before the decision arrives, so the
    // decision, which comes late in the half-cycle, only selects it.
    assign sum_with_step = sum + step;

    // Bit trials
    // A decision of 1 (top_p above top_n) raises the threshold by the trial's step
    // through dn, a decision of 0 lowers it through up, and the accumulator adds the
    // steps of the decisions of 1.
    always_ff @(posedge clk or posedge reset) begin
        if (reset) begin
            dn  <= '0;
            up  <= '0;
            sum <= '0;
        end else if (frame_begin || frame_end) begin
            dn  <= '0;
            up  <= '0;
            sum <= '0;
        end else if (test_mode) begin
            if (active && phase == 4'd2) begin
                dn <= forced_dn;
                up <= forced_up;
            end
        end else if (trial != 4'd0) begin
            dn  <= dn | (channel & {10{cmp}});
            up  <= up | (channel & {10{!cmp}});
            sum <= cmp ? sum_with_step : sum;
        end
    end

    // Outputs
    // The redundant frame's threshold before its last decision is T = 2 sum - 511, so its
    // code 512 + T + (b11 - 1)/2 is {sum, cmp}, as the default frame's is.
    always_ff @(posedge clk or posedge reset) begin
        if (reset) begin
            code    <= 10'd0;
            done    <= 1'b0;
            cmp_out <= 1'b0;
        end else begin
            done    <= frame_end;
            cmp_out <= active && test_mode && cmp;
            if (frame_end && !test_mode) begin
                code <= {sum, cmp};
            end
        end
    end

endmodule
