// Self-checking testbench of sar_logic with a behavioural comparator

`timescale 1ns / 1ps

module sar_logic_tb;

    localparam real PERIOD = 83.333;

    logic       clk = 1'b0;
    logic       reset = 1'b0;
    logic       start = 1'b0;
    logic       test_en = 1'b0;
    logic       redundant = 1'b0;
    logic [9:0] force_code = 10'd0;
    logic       cmp = 1'b0;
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

    always #(PERIOD / 2) clk = !clk;

    // Results
    integer passed = 0;
    integer failed = 0;

    task automatic check(input bit ok, input string what);
        if (ok) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL at %0t: %s", $realtime, what);
        end
    endtask

    // Behavioural comparator
    // The differential input is in LSB, so the transition into code K lies at K - 512.
    // While sampling, the decision is random to show that the logic ignores it.
    real    input_lsb = 0.0;
    real    held_lsb = 0.0;
    integer seed = 17;

    // Channel 8 is C_8m (240 units) and channel 9 is C_r (16 units).
    function automatic real dac_threshold(input logic [9:0] down, input logic [9:0] upward);
        real sum, weight;
        sum = 0.0;
        for (int j = 0; j <= 9; j++) begin
            weight = j == 9 ? 16.0 : j == 8 ? 240.0 : 2.0 ** j;
            if (down[j]) sum += weight;
            if (upward[j]) sum -= weight;
        end
        return sum;
    endfunction

    always @(posedge clk) begin
        if (sample) held_lsb <= input_lsb;
    end

    always @(negedge clk) begin
        if (sample) begin
            cmp <= $random(seed);
        end else begin
            cmp <= held_lsb > dac_threshold(dn, up);
        end
    end

    function automatic integer ideal_code(input real lsb);
        integer value;
        value = $rtoi($floor(lsb)) + 512;
        if (value < 0) value = 0;
        if (value > 1023) value = 1023;
        return value;
    endfunction

    // Frame monitor
    // Rising edges are numbered, and every output is read at the falling edge after one,
    // where it is stable. A frame is followed from the edge at which sample rises.
    integer edge_count = 0;
    logic   cmp_at_edge;
    logic   test_en_at_edge;
    logic   redundant_at_edge;

    integer done_count = 0;
    integer done_edge[0:63];
    integer done_code[0:63];
    logic   done_cmp_out[0:63];
    integer frame_count = 0;
    integer frame_edge0[0:63];

    logic   in_frame = 1'b0;
    logic   frame_test = 1'b0;
    logic   frame_redundant = 1'b0;
    integer frame_edge = 0;
    logic   sample_before = 1'b0;
    logic   watching = 1'b0;

    always @(posedge clk) begin
        edge_count++;
        cmp_at_edge = cmp;
        test_en_at_edge = test_en;
        redundant_at_edge = redundant;
    end

    always @(negedge clk) begin
        if (!watching) begin
            sample_before = 1'b0;
        end else if (reset) begin
            in_frame = 1'b0;
        end else begin
            if (in_frame) frame_edge++;

            // Outputs of the frame that this edge ends
            if (done) begin
                check(in_frame && frame_edge == 12, "done away from edge 12 of a frame");
                if (done_count < 64) begin
                    done_edge[done_count] = edge_count;
                    done_code[done_count] = code;
                    done_cmp_out[done_count] = cmp_out;
                end
                done_count++;
                check(cmp_out === (frame_test ? cmp_at_edge : 1'b0), "cmp_out at done");
                in_frame = 1'b0;
            end else if (in_frame) begin
                check(cmp_out === (frame_test ? cmp_at_edge : 1'b0), "cmp_out within a frame");
            end else begin
                check(cmp_out === 1'b0, "cmp_out outside a frame");
            end

            // A new frame
            if (sample && !sample_before || sample && done) begin
                if (frame_count < 64) frame_edge0[frame_count] = edge_count;
                frame_count++;
                in_frame = 1'b1;
                frame_test = test_en_at_edge;
                frame_redundant = redundant_at_edge && !test_en_at_edge;
                frame_edge = 0;
            end

            // A redundant frame samples for one cycle and takes its first trial at edge 2.
            if (in_frame) begin
                check(sample === (frame_edge == 0 || frame_edge == 1 && !frame_redundant), "sample within a frame");
                if (frame_edge <= (frame_redundant ? 1 : 2))
                    check(dn === 10'd0 && up === 10'd0, "DAC left its start before the first trial");
                check((dn & up) === 10'd0, "dn and up raised together");
            end else begin
                check(sample === 1'b0, "sample outside a frame");
            end
            if (!(in_frame && frame_redundant)) check(dn[9] === dn[8] && up[9] === up[8], "C_r apart from C_8m");
        end
        if (watching) begin
            // Icarus can return a wrong $isunknown on a concatenation, so a reduction
            // stands in for it.
            check((^{sample, dn, up, code, done, cmp_out}) !== 1'bx, "unknown output");
            sample_before = sample;
        end
    end

    // Stimulus
    // Inputs change at falling edges, and reset is released on one.
    task automatic cycles(input integer count);
        repeat (count) @(negedge clk);
    endtask

    task automatic apply_reset();
        #(PERIOD / 5);
        reset = 1'b1;
        #1;
        check({sample, dn, up, code, done, cmp_out} === 33'd0, "outputs not cleared by reset");
        cycles(2);
        reset = 1'b0;
    endtask

    task automatic clear_log();
        done_count = 0;
        frame_count = 0;
    endtask

    // Runs one frame from a one-cycle start and waits past its end.
    task automatic single_frame(input real lsb, input logic test, input logic [9:0] forced,
                                input logic redundant_frame = 1'b0);
        input_lsb = lsb;
        test_en = test;
        redundant = redundant_frame;
        force_code = forced;
        start = 1'b1;
        cycles(1);
        start = 1'b0;
        test_en = 1'b0;
        redundant = 1'b0;
        cycles(14);
    endtask

    real    targets[0:5] = '{-511.5, 511.6, 0.25, -0.25, 33.9, -200.7};
    integer expected;
    integer last_normal;

    initial begin
        $timeformat(-9, 1, " ns", 12);
        cycles(2);
        apply_reset();
        watching = 1'b1;
        cycles(3);
        check(done_count == 0 && frame_count == 0, "activity without start");

        // Isolated frame
        clear_log();
        single_frame(100.37, 1'b0, 10'd0);
        check(frame_count == 1, "isolated frame count");
        check(done_count == 1, "isolated frame gives one done");
        check(done_edge[0] - frame_edge0[0] == 12, "isolated done 12 edges after edge 0");
        check(done_code[0] == 612, $sformatf("isolated code %0d, expected 612", done_code[0]));
        check(code == 612, "code held after the frame");
        check(dn === 10'd0 && up === 10'd0, "DAC back at start when idle");
        cycles(10);
        check(done_count == 1, "no second done while idle");

        // Isolated redundant frame
        clear_log();
        single_frame(-100.37, 1'b0, 10'd0, 1'b1);
        check(frame_count == 1 && done_count == 1, "isolated redundant frame gives one done");
        check(done_edge[0] - frame_edge0[0] == 12, "redundant done 12 edges after edge 0");
        check(done_code[0] == 411, $sformatf("isolated redundant code %0d, expected 411", done_code[0]));
        check(dn === 10'd0 && up === 10'd0, "DAC back at start after a redundant frame");

        // Back-to-back frames, all default, all redundant, then the two kinds in turn with
        // redundant changed in the middle of every frame
        for (int kinds = 0; kinds < 3; kinds++) begin
            clear_log();
            start = 1'b1;
            for (int frame = 0; frame < 6; frame++) begin
                input_lsb = targets[frame];
                redundant = kinds == 1 || kinds == 2 && frame[0];
                cycles(6);
                if (kinds == 2) redundant = !redundant;
                cycles(6);
            end
            start = 1'b0;
            redundant = 1'b0;
            cycles(16);
            check(frame_count == 6, $sformatf("back-to-back frames %0d, expected 6", frame_count));
            check(done_count == 6, $sformatf("back-to-back dones %0d, expected 6", done_count));
            for (int frame = 0; frame < 6 && frame < done_count; frame++) begin
                expected = ideal_code(targets[frame]);
                check(done_code[frame] == expected,
                      $sformatf("kinds %0d frame %0d code %0d, expected %0d", kinds, frame, done_code[frame], expected));
                check(done_edge[frame] - frame_edge0[0] == 12 * (frame + 1), $sformatf("frame %0d done edge", frame));
            end
        end

        // Reset within a frame, a redundant one from edge 7 on
        for (int edge_number = 1; edge_number <= 11; edge_number++) begin
            single_frame(-3.6, 1'b0, 10'd0);
            check(code == 508, "code before the aborted frame");
            clear_log();
            input_lsb = 250.2;
            test_en = edge_number[0] && edge_number < 7;
            redundant = edge_number >= 7;
            force_code = 10'd767;
            start = 1'b1;
            cycles(1);
            start = 1'b0;
            test_en = 1'b0;
            redundant = 1'b0;
            repeat (edge_number) @(posedge clk);
            apply_reset();
            cycles(16);
            check(frame_count == 1 && done_count == 0,
                  $sformatf("reset at edge %0d: %0d dones", edge_number, done_count));
            check(code == 0, $sformatf("reset at edge %0d left code %0d", edge_number, code));
        end

        // Test mode toggled every frame
        // Forced frames alternate with normal ones, so every cmp_out and code is that
        // frame's own. Each forced input sits 0.3 LSB off the transition it forces.
        // redundant is asked for in every frame, and the forced ones must still run the
        // default frame.
        clear_log();
        start = 1'b1;
        redundant = 1'b1;
        for (int frame = 0; frame < 8; frame++) begin
            test_en = frame[0];
            force_code = 10'd257 + 10'd255 * (frame / 2 % 3);
            input_lsb = frame[0] ? ($itor(force_code) - 512.0 + (frame[1] ? 0.3 : -0.3)) : 40.5 + frame;
            cycles(12);
        end
        start = 1'b0;
        test_en = 1'b0;
        redundant = 1'b0;
        cycles(16);
        check(done_count == 8, $sformatf("toggled frames gave %0d dones, expected 8", done_count));
        last_normal = -1;
        for (int frame = 0; frame < 8 && frame < done_count; frame++) begin
            if (frame % 2 == 0) begin
                last_normal = ideal_code(40.5 + frame);
                check(done_code[frame] == last_normal, $sformatf("normal frame %0d code", frame));
                check(done_cmp_out[frame] == 1'b0, $sformatf("normal frame %0d cmp_out", frame));
            end else begin
                check(done_code[frame] == last_normal, $sformatf("test frame %0d changed code", frame));
                check(done_cmp_out[frame] == frame[1], $sformatf("test frame %0d cmp_out", frame));
            end
        end

        // Forced DAC states, C_r with C_8m
        forced_frames(10'd257, 10'h080, 10'h37f);
        forced_frames(10'd512, 10'h000, 10'h000);
        forced_frames(10'd767, 10'h37f, 10'h080);
        forced_frames(10'd0,   10'h000, 10'h000);

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(0);
        $finish;
    end

    // Runs a forced frame on each side of K's transition and a normal frame at the same
    // input, and checks the DAC state after every edge of the forced frames.
    task automatic forced_frames(input logic [9:0] forced, input logic [9:0] down, input logic [9:0] upward);
        real offset;
        for (int side = 0; side < 2; side++) begin
            offset = side ? 0.3 : -0.3;
            clear_log();
            input_lsb = $itor(forced) - 512.0 + offset;
            test_en = 1'b1;
            redundant = side[0];
            force_code = forced;
            start = 1'b1;
            cycles(1);
            start = 1'b0;
            test_en = 1'b0;
            redundant = 1'b0;
            force_code = 10'd0;
            cycles(2);
            for (int edge_number = 3; edge_number <= 11; edge_number++) begin
                cycles(1);
                check(dn === down && up === upward,
                      $sformatf("K = %0d edge %0d: dn %h up %h", forced, edge_number, dn, up));
            end
            cycles(3);
            check(done_count == 1, $sformatf("K = %0d forced frame dones", forced));
            if (forced != 0) begin
                check(done_cmp_out[0] == side, $sformatf("K = %0d cmp_out at %0.1f LSB", forced, offset));
            end

            clear_log();
            single_frame($itor(forced) - 512.0 + offset, 1'b0, 10'd0);
            if (forced != 0) begin
                check(done_code[0] == forced - 1 + side,
                      $sformatf("K = %0d normal code %0d at %0.1f LSB", forced, done_code[0], offset));
            end
        end
    endtask

endmodule
