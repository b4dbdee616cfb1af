`timescale 1ns / 1ps

// Self-checking testbench of the SAR logic inside the ideal behavioural model

module logic_bench;

    localparam real CLOCK_NS = 1.0e9 / 12.0e6;
    localparam real LSB_V = 1.6 / 1024.0;
    localparam real VCM = 0.9;
    localparam real OUTPUT_DELAY_NS = 10.0;
    localparam real TIE_LSB = 1.0e-6;
    localparam int  PLAN_SIZE = 1024;
    localparam int  CYCLE_LIMIT = 200000;

    // Reset placements against rising edge n of a frame
    localparam int BEFORE_EDGE = 0;
    localparam int AT_EDGE = 1;
    localparam int AFTER_EDGE = 2;

    real        vinp = VCM;
    real        vinn = VCM;
    logic       clk = 1'b0;
    logic       reset = 1'b1;
    logic       start = 1'b0;
    logic       test_en = 1'b0;
    logic       redundant = 1'b0;
    logic [9:0] force_code = 10'd0;
    logic [9:0] code;
    logic       done;
    logic       cmp_out;

    necsar_model dut (
        .vinp      (vinp),
        .vinn      (vinn),
        .clk       (clk),
        .reset     (reset),
        .start     (start),
        .test_en   (test_en),
        .redundant (redundant),
        .force_code(force_code),
        .code      (code),
        .done      (done),
        .cmp_out   (cmp_out)
    );

    // The model's wires into the logic's output ports
    // Nothing inside sar_logic is read, so the bench runs unchanged on a gate netlist.
    wire       sample = dut.sample;
    wire [9:0] dn = dut.dn;
    wire [9:0] up = dut.up;

    // Clock with edges at exact multiples of the half period
    integer clock_edges = 0;

    initial begin : clock
        forever begin
            #(clock_edges * CLOCK_NS / 2.0 + CLOCK_NS / 2.0 - $realtime);
            clk = !clk;
            clock_edges++;
            if (clock_edges > 2 * CYCLE_LIMIT) $fatal(1, "logic_bench: more than %0d clock cycles", CYCLE_LIMIT);
        end
    end

    // Results
    integer checks = 0;
    integer failures = 0;

    task automatic fail(input string context_text, input string message);
        failures++;
        $display("FAIL %0.3f ns, %0s: %0s", $realtime, context_text, message);
    endtask

    // The message is formatted only when the check fails, which keeps long runs quick.
    `define CHECK(context_text, condition, message) \
        begin checks++; if ((condition) !== 1'b1) fail(context_text, message); end

    task automatic expect_bits(input string context_text, input string what,
                               input logic [31:0] expected, input logic [31:0] seen);
        checks++;
        if (seen !== expected) fail(context_text, $sformatf("%0s: expected %0d, saw %0d", what, expected, seen));
    endtask

    task automatic expect_range(input string context_text, input string what,
                                input integer low, input integer high, input logic [9:0] seen);
        checks++;
        if (!known(seen) || seen < low || seen > high) begin
            if (low == high) fail(context_text, $sformatf("%0s: expected %0d, saw %0d", what, low, seen));
            else fail(context_text, $sformatf("%0s: expected %0d or %0d, saw %0d", what, low, high, seen));
        end
    endtask

    // Icarus 13 can return a wrong $isunknown inside a longer expression, so a
    // reduction stands in for it.
    function automatic logic known(input logic [31:0] bits);
        return (^bits) !== 1'bx;
    endfunction

    // Ideal transfer
    // An input right at a transition is a tie that rounding in the model settles, so
    // either neighbour passes there.
    function automatic integer clamp(input integer value);
        return value < 0 ? 0 : value > 1023 ? 1023 : value;
    endfunction

    function automatic integer code_low(input real lsb);
        real nearest;
        nearest = $floor(lsb + 0.5);
        if ((lsb - nearest) < TIE_LSB && (nearest - lsb) < TIE_LSB) return clamp($rtoi(nearest) + 511);
        return clamp($rtoi($floor(lsb)) + 512);
    endfunction

    function automatic integer code_high(input real lsb);
        real nearest;
        nearest = $floor(lsb + 0.5);
        if ((lsb - nearest) < TIE_LSB && (nearest - lsb) < TIE_LSB) return clamp($rtoi(nearest) + 512);
        return clamp($rtoi($floor(lsb)) + 512);
    endfunction

    // A forced code K holds the DAC at the transition into K, and K = 0 leaves it at
    // its start, which is the transition into 512.
    function automatic integer forced_threshold(input integer forced);
        return forced == 0 ? 0 : forced - 512;
    endfunction

    // Trials of both frames
    // Channels 0 to 7 are C_0 to C_7, channel 8 is C_8m and channel 9 is C_r. The default
    // frame switches C_8m and C_r together as C_8.
    integer redundant_steps [1:10] = '{240, 128, 64, 32, 16, 16, 8, 4, 2, 1};
    integer redundant_channels [1:10] = '{8, 7, 6, 5, 4, 9, 3, 2, 1, 0};

    function automatic integer channel_weight(input integer channel);
        return channel == 9 ? 16 : channel == 8 ? 240 : 1 << channel;
    endfunction

    function automatic integer trial_count(input logic redundant_frame);
        return redundant_frame ? 10 : 9;
    endfunction

    function automatic integer trial_step(input logic redundant_frame, input integer trial);
        if (trial < 1 || trial > trial_count(redundant_frame)) return 0;
        return redundant_frame ? redundant_steps[trial] : 1 << (9 - trial);
    endfunction

    function automatic logic [9:0] trial_channels(input logic redundant_frame, input integer trial);
        if (trial < 1 || trial > trial_count(redundant_frame)) return 10'd0;
        if (redundant_frame) return 10'd1 << redundant_channels[trial];
        if (trial == 1) return 10'b11_0000_0000;
        return 10'd1 << (9 - trial);
    endfunction

    // The edge that registers a frame's first decision
    function automatic integer first_trial_edge(input logic redundant_frame);
        return redundant_frame ? 2 : 3;
    endfunction

    function automatic integer dac_threshold(input logic [9:0] down, input logic [9:0] upward);
        integer sum;
        sum = 0;
        for (int j = 0; j <= 9; j++) sum = sum + (down[j] ? channel_weight(j) : 0) - (upward[j] ? channel_weight(j) : 0);
        return sum;
    endfunction

    // Ideal conversion from the steps alone, with decision wrong (0 for none) inverted.
    // The threshold before decision i is the signed sum of the steps before it, and
    // the code is 512 + T + (b - 1)/2 from the last threshold and decision.
    function automatic integer threshold_before(input real lsb, input logic redundant_frame,
                                                input integer wrong, input integer decision);
        integer threshold;
        logic   above;
        threshold = 0;
        for (int trial = 1; trial < decision && trial <= trial_count(redundant_frame); trial++) begin
            above = (lsb > threshold) ^ (trial == wrong);
            threshold = threshold + (above ? trial_step(redundant_frame, trial) : -trial_step(redundant_frame, trial));
        end
        return threshold;
    endfunction

    function automatic integer predicted_code(input real lsb, input logic redundant_frame, input integer wrong);
        integer last, threshold;
        last = trial_count(redundant_frame) + 1;
        threshold = threshold_before(lsb, redundant_frame, wrong, last);
        return 511 + threshold + ((lsb > threshold) ^ (last == wrong));
    endfunction

    // Distance from T(i-1) within which a wrong decision i is corrected: the steps
    // after s_i, less s_i, plus one. The last decision has no step and no tolerance.
    function automatic integer tolerance(input logic redundant_frame, input integer decision);
        integer rest;
        if (decision > trial_count(redundant_frame)) return 0;
        rest = 0;
        for (int trial = decision + 1; trial <= trial_count(redundant_frame); trial++) rest = rest + trial_step(redundant_frame, trial);
        rest = rest - trial_step(redundant_frame, decision) + 1;
        return rest > 0 ? rest : 0;
    endfunction

    // Differential input in LSB
    real input_lsb = 0.0;

    task automatic set_input(input real lsb);
        input_lsb = lsb;
        vinp = VCM + lsb * LSB_V / 2.0;
        vinn = VCM - lsb * LSB_V / 2.0;
    endtask

    // Decision that the model inverts, 0 for none, set with dut.wrong_decision before a
    // frame's edge 0
    integer     wrong = 0;

    // Reference frame timing
    // position holds the edges that the running frame has taken, -1 when none runs. It
    // is updated at every rising edge from the inputs that the logic sees there.
    logic       watching = 1'b0;
    integer     position = -1;
    integer     frame_number = 0;
    string      frame_text = "before the first frame";
    logic       frame_test = 1'b0;
    logic       frame_redundant = 1'b0;
    integer     frame_wrong = 0;
    integer     frame_forced = 0;
    real        frame_input = 0.0;
    realtime    edge_time = 0.0;

    // Running reference of the DAC: the threshold from the steps and the channels
    // after the last trial
    integer     reference_threshold = 0;
    logic [9:0] reference_dn = 10'd0;
    logic [9:0] reference_up = 10'd0;
    integer     final_low = 0;
    integer     final_high = 0;

    logic       strobe = 1'b0;
    string      strobe_text = "";
    logic       strobe_test = 1'b0;
    integer     strobe_low = 0;
    integer     strobe_high = 0;
    integer     strobe_final_low = 0;
    integer     strobe_final_high = 0;
    logic       strobe_decision = 1'b0;
    integer     strobes_expected = 0;
    logic       code_window = 1'b0;

    logic [9:0] held_code = 10'd0;

    always @(posedge clk) begin : reference
        edge_time = $realtime;
        strobe = 1'b0;
        if (reset !== 1'b0) begin
            position = -1;
        end else begin
            if (position == 11) begin
                strobe = 1'b1;
                strobe_text = frame_text;
                strobe_test = frame_test;
                if (frame_wrong == 0) begin
                    strobe_low = code_low(frame_input);
                    strobe_high = code_high(frame_input);
                end else begin
                    strobe_low = predicted_code(frame_input, frame_redundant, frame_wrong);
                    strobe_high = strobe_low;
                end
                strobe_final_low = final_low;
                strobe_final_high = final_high;
                strobe_decision = frame_input > forced_threshold(frame_forced);
                code_window = !frame_test;
                if (watching) strobes_expected++;
                position = -1;
            end else if (position >= 0) begin
                position++;
            end

            if (position < 0 && start === 1'b1) begin
                position = 0;
                frame_number++;
                frame_test = test_en;
                frame_redundant = redundant && !test_en;
                frame_wrong = wrong;
                frame_forced = force_code;
                if (test_en) frame_text = $sformatf("frame %0d (test, K %0d, input %0.2f LSB)", frame_number, force_code, input_lsb);
                else if (frame_redundant && wrong != 0)
                    frame_text = $sformatf("frame %0d (redundant, decision %0d wrong, input %0.2f LSB)", frame_number, wrong, input_lsb);
                else frame_text = $sformatf("frame %0d (%0s, input %0.2f LSB)", frame_number,
                                            frame_redundant ? "redundant" : "default", input_lsb);
            end

            // the plates hold the input of the instant that the gate opens
            if (position == first_trial_edge(frame_redundant) - 1) frame_input = input_lsb;
        end
    end

    always @(posedge reset) begin : reference_reset
        position = -1;
        strobe = 1'b0;
        code_window = 1'b0;
    end

    // Outputs half a cycle after each rising edge
    // Done and code are also watched between the samples below, for the strobe's width
    // and for any change of code away from edge 12.
    task automatic expect_cleared(input string context_text);
        expect_bits(context_text, "sample under reset", 0, sample);
        expect_bits(context_text, "dn under reset", 0, dn);
        expect_bits(context_text, "up under reset", 0, up);
        expect_bits(context_text, "code under reset", 0, code);
        expect_bits(context_text, "done under reset", 0, done);
        expect_bits(context_text, "cmp_out under reset", 0, cmp_out);
    endtask

    // One trial of the running reference after its registering edge. The decision is
    // the comparison of the held input with the threshold before the trial, and a tie
    // takes whichever side the DAC shows.
    task automatic follow_trial(input integer trial);
        logic [9:0] channels;
        logic       above, tie, shows_above, shows_below;
        integer     step;
        channels = trial_channels(frame_redundant, trial);
        step = trial_step(frame_redundant, trial);
        above = (frame_input > reference_threshold) ^ (trial == frame_wrong);
        tie = (frame_input - reference_threshold) < TIE_LSB && (reference_threshold - frame_input) < TIE_LSB;
        shows_above = dn === (reference_dn | channels) && up === reference_up;
        shows_below = dn === reference_dn && up === (reference_up | channels);
        if (tie) above = shows_above;
        `CHECK(frame_text, above ? shows_above : shows_below,
               $sformatf("DAC after edge %0d: expected dn %b up %b, saw dn %b up %b", position,
                         above ? reference_dn | channels : reference_dn,
                         above ? reference_up : reference_up | channels, dn, up))
        if (above) reference_dn = reference_dn | channels;
        else reference_up = reference_up | channels;
        reference_threshold = reference_threshold + (above ? step : -step);
        `CHECK(frame_text, known({dn, up}) && dac_threshold(dn, up) == reference_threshold,
               $sformatf("DAC after edge %0d: expected threshold %0d LSB from the steps, saw %0d (dn %b up %b)",
                         position, reference_threshold, dac_threshold(dn, up), dn, up))
    endtask

    // Code range from the threshold after the last trial and the last decision
    task automatic follow_last_decision();
        logic above, tie;
        above = (frame_input > reference_threshold) ^ (trial_count(frame_redundant) + 1 == frame_wrong);
        tie = (frame_input - reference_threshold) < TIE_LSB && (reference_threshold - frame_input) < TIE_LSB;
        final_low = 511 + reference_threshold + (tie ? 0 : above);
        final_high = 511 + reference_threshold + (tie ? 1 : above);
    endtask

    integer current_trial;

    always @(negedge clk) begin : monitor
        if (watching && reset !== 1'b0) begin
            expect_cleared(frame_text);
            held_code = 10'd0;
        end else if (watching) begin

            // done, code and cmp_out
            if (strobe) expect_bits(strobe_text, "done", 1, done);
            else expect_bits(frame_text, "done", 0, done);
            if (strobe && !strobe_test) begin
                expect_range(strobe_text, "code at done", strobe_low, strobe_high, code);
                expect_range(strobe_text, "code at done against the DAC after edge 11", strobe_final_low, strobe_final_high, code);
                expect_bits(strobe_text, "cmp_out at done of a normal frame", 0, cmp_out);
                held_code = code;
            end else if (strobe) begin
                expect_bits(strobe_text, "code kept through a test frame", held_code, code);
                expect_bits(strobe_text, "cmp_out at done of a test frame", strobe_decision, cmp_out);
            end else begin
                expect_bits(frame_text, "code held between strobes", held_code, code);
                if (!(position >= 0 && frame_test)) expect_bits(frame_text, "cmp_out outside test frames", 0, cmp_out);
            end
            code_window = 1'b0;

            // Sampling switches
            // A redundant frame samples for one cycle and the others for two.
            `CHECK(frame_text, sample === (position == 0 || position == 1 && !frame_redundant),
                   $sformatf("sample after edge %0d: expected %0d, saw %0d", position,
                             position == 0 || position == 1 && !frame_redundant, sample))

            // DAC controls
            // Outside a redundant frame C_r moves with C_8m.
            if (!(position >= 0 && frame_redundant)) begin
                `CHECK(frame_text, dn[9] === dn[8] && up[9] === up[8],
                       $sformatf("C_r apart from C_8m after edge %0d: dn %b up %b", position, dn, up))
            end
            current_trial = position - first_trial_edge(frame_redundant) + 1;
            if (position >= 3 && frame_test) begin
                `CHECK(frame_text, known({dn, up}) && (dn & up) == 10'd0
                       && dac_threshold(dn, up) == forced_threshold(frame_forced),
                       $sformatf("forced DAC after edge %0d: expected threshold %0d LSB, saw dn %b up %b",
                                 position, forced_threshold(frame_forced), dn, up))
            end else if (position >= 0 && !frame_test && current_trial >= 1) begin
                follow_trial(current_trial);
                if (position == 11) follow_last_decision();
            end else begin
                `CHECK(frame_text, dn === 10'd0 && up === 10'd0,
                       $sformatf("DAC after edge %0d: expected its start, saw dn %b up %b", position, dn, up))
                reference_threshold = 0;
                reference_dn = 10'd0;
                reference_up = 10'd0;
            end
        end
    end

    // Strobe width and code changes between the samples
    integer  done_rises = 0;
    realtime done_rise = 0.0;

    always @(posedge done) begin : strobe_rise
        if (watching) begin
            done_rises++;
            done_rise = $realtime;
            `CHECK(strobe_text, strobe === 1'b1 && $realtime - edge_time < OUTPUT_DELAY_NS,
                   $sformatf("done rose %0.3f ns after a rising edge that is no edge 12", $realtime - edge_time))
        end
    end

    always @(negedge done) begin : strobe_fall
        if (watching && reset === 1'b0 && done_rises > 0) begin
            `CHECK(strobe_text, $realtime - done_rise > CLOCK_NS - OUTPUT_DELAY_NS
                   && $realtime - done_rise < CLOCK_NS + OUTPUT_DELAY_NS,
                   $sformatf("done high for %0.3f ns, expected one clock cycle", $realtime - done_rise))
        end
    end

    always @(code) begin : code_change
        if (watching && reset === 1'b0) begin
            `CHECK(frame_text, code_window, $sformatf("code changed to %0d away from edge 12 of a normal frame", code))
        end
    end

    // Stimulus
    // Inputs change on falling edges, and a frame's analog input stays until the gate
    // opens at its edge 2, or edge 1 in a redundant frame.
    real        plan_input     [0:PLAN_SIZE-1];
    logic       plan_test      [0:PLAN_SIZE-1];
    logic       plan_redundant [0:PLAN_SIZE-1];
    logic [9:0] plan_force     [0:PLAN_SIZE-1];
    integer     plan_wrong     [0:PLAN_SIZE-1];
    integer     plan_count = 0;

    task automatic plan_clear();
        plan_count = 0;
    endtask

    task automatic plan_add(input real lsb, input logic test, input logic redundant_frame, input integer forced);
        if (plan_count >= PLAN_SIZE) $fatal(1, "logic_bench: plan holds more than %0d frames", PLAN_SIZE);
        plan_input[plan_count] = lsb;
        plan_test[plan_count] = test;
        plan_redundant[plan_count] = redundant_frame;
        plan_force[plan_count] = forced;
        plan_wrong[plan_count] = 0;
        plan_count++;
    endtask

    // A redundant frame whose decision number decision is inverted
    task automatic plan_add_wrong(input real lsb, input integer decision);
        plan_add(lsb, 1'b0, 1'b1, 0);
        plan_wrong[plan_count - 1] = decision;
    endtask

    task automatic apply(input integer index);
        set_input(plan_input[index]);
        test_en = plan_test[index];
        redundant = plan_redundant[index];
        force_code = plan_force[index];
    endtask

    task automatic cycles(input integer count);
        repeat (count) @(negedge clk);
    endtask

    // Runs the plan with start held high; the next frame's inputs follow edge 2, so
    // every change of test_en and redundant lands in the middle of a frame.
    task automatic run_back_to_back();
        for (int index = 0; index < plan_count; index++) begin
            if (plan_wrong[index] != 0) $fatal(1, "logic_bench: a wrong decision needs a single frame");
        end
        apply(0);
        start = 1'b1;
        for (int index = 0; index < plan_count; index++) begin
            cycles(3);
            if (index + 1 < plan_count) apply(index + 1);
            else start = 1'b0;
            cycles(9);
        end
        cycles(3);
    endtask

    // One frame from start held for a number of cycles, then idle past its end
    task automatic single_frame(input real lsb, input logic test, input logic redundant_frame,
                                input integer forced, input integer held);
        set_input(lsb);
        test_en = test;
        redundant = redundant_frame;
        force_code = forced;
        start = 1'b1;
        cycles(held);
        start = 1'b0;
        test_en = 1'b0;
        redundant = 1'b0;
        force_code = 10'd0;
        cycles(15 - held);
    endtask

    // The model inverts the decision from the frame's edge 0 until the frame has ended.
    task automatic run_single();
        for (int index = 0; index < plan_count; index++) begin
            wrong = plan_wrong[index];
            dut.wrong_decision = wrong;
            single_frame(plan_input[index], plan_test[index], plan_redundant[index], plan_force[index], 1);
            wrong = 0;
            dut.wrong_decision = 0;
        end
    endtask

    // A start pulse inside a frame, which must be ignored
    task automatic start_inside(input real lsb, input logic redundant_frame);
        set_input(lsb);
        redundant = redundant_frame;
        start = 1'b1;
        cycles(1);
        start = 1'b0;
        redundant = !redundant_frame;
        cycles(5);
        start = 1'b1;
        cycles(1);
        start = 1'b0;
        redundant = 1'b0;
        cycles(12);
    endtask

    // Reset within a frame
    // Reset lands 1 ns before, exactly at or a quarter cycle after rising edge n of the
    // frame. The frame to abort follows a conversion, so the clear of code shows. Reset
    // is held over two rising edges and released on a falling one, and the frame after
    // it must convert. With start held high, frames resume at the first rising edge
    // after release. Default frames abort a test frame at every odd edge.
    task automatic reset_case(input integer edge_number, input integer placement, input logic hold_start,
                              input logic redundant_frame);
        string name;
        name = $sformatf("reset %0s edge %0d of a %0s frame%0s",
                         placement == BEFORE_EDGE ? "1 ns before" : placement == AT_EDGE ? "at" : "a quarter cycle after",
                         edge_number, redundant_frame ? "redundant" : "default", hold_start ? " with start held high" : "");

        single_frame(-3.6, 1'b0, redundant_frame, 0, 1);
        set_input(250.2);
        test_en = redundant_frame ? 1'b0 : edge_number % 2;
        redundant = redundant_frame;
        force_code = 10'd767;
        start = 1'b1;
        fork
            begin : start_pulse
                if (!hold_start) begin
                    cycles(1);
                    start = 1'b0;
                    test_en = 1'b0;
                end
            end
            begin : assert_reset
                if (placement == BEFORE_EDGE) begin
                    #(CLOCK_NS / 2.0 + edge_number * CLOCK_NS - 1.0);
                end else begin
                    repeat (edge_number + 1) @(posedge clk);
                    if (placement == AFTER_EDGE) #(CLOCK_NS / 4.0);
                end
                reset = 1'b1;
                #(OUTPUT_DELAY_NS);
                expect_cleared(name);
            end
        join

        repeat (2) @(posedge clk);
        @(negedge clk);
        set_input(-77.3);
        test_en = 1'b0;
        reset = 1'b0;
        if (hold_start) begin
            cycles(2);
            start = 1'b0;
            redundant = 1'b0;
            cycles(14);
        end else begin
            single_frame(-77.3, 1'b0, redundant_frame, 0, 1);
        end
        redundant = 1'b0;
    endtask

    task automatic reset_every_edge(input logic redundant_frame);
        // Reset at the same instant as edge 12 races the strobe (a recovery violation in
        // silicon, a matter of event order in the simulator), so edge 12 is only reached
        // from 1 ns before.
        for (int n = 0; n <= 12; n++) reset_case(n, BEFORE_EDGE, 1'b0, redundant_frame);
        for (int n = 0; n <= 11; n++) reset_case(n, AT_EDGE, 1'b0, redundant_frame);
        for (int n = 0; n <= 11; n++) reset_case(n, AFTER_EDGE, 1'b0, redundant_frame);
        reset_case(0, AT_EDGE, 1'b1, redundant_frame);
        reset_case(6, AFTER_EDGE, 1'b1, redundant_frame);
        reset_case(12, BEFORE_EDGE, 1'b1, redundant_frame);
    endtask

    // Correction window of a wrong decision
    // The window is enumerated on the ideal array from the steps alone, over every code
    // at mid-step: a wrong decision i gives the right code exactly when the input lies
    // within tolerance(i) of T(i-1). Frames then run with the model's decision i
    // inverted across and just beyond the window, each on two decision paths. The
    // reference wants the code that the steps predict, right inside and off outside.
    task automatic enumerate_windows();
        real    lsb;
        integer threshold, window;
        logic   near, corrected;
        for (int redundant_frame = 0; redundant_frame <= 1; redundant_frame++) begin
            for (int k = 0; k < 1024; k++) begin
                `CHECK("enumeration", predicted_code(k - 511.5, redundant_frame, 0) == k,
                       $sformatf("%0s frame without error: input %0.1f LSB predicts code %0d",
                                 redundant_frame ? "redundant" : "default", k - 511.5,
                                 predicted_code(k - 511.5, redundant_frame, 0)))
            end
            for (int decision = 1; decision <= trial_count(redundant_frame) + 1; decision++) begin
                window = tolerance(redundant_frame, decision);
                for (int k = 0; k < 1024; k++) begin
                    lsb = k - 511.5;
                    threshold = threshold_before(lsb, redundant_frame, 0, decision);
                    near = lsb - threshold < window && threshold - lsb < window;
                    corrected = predicted_code(lsb, redundant_frame, decision) == k;
                    `CHECK("enumeration", corrected == near,
                           $sformatf("%0s frame, decision %0d wrong at %0.1f LSB (T %0d, window %0d LSB): code %0d, ideal %0d",
                                     redundant_frame ? "redundant" : "default", decision, lsb, threshold, window,
                                     predicted_code(lsb, redundant_frame, decision), k))
                end
            end
        end

        // the windows that the steps give, against the plan's 32 and 16 LSB
        for (int decision = 1; decision <= 11; decision++) begin
            expect_bits("enumeration", $sformatf("window of decision %0d", decision),
                        decision == 1 ? 32 : decision <= 5 ? 16 : 0, tolerance(1'b1, decision));
        end
    endtask

    function automatic integer path_threshold(input integer decision, input integer path);
        integer threshold;
        threshold = 0;
        for (int trial = 1; trial < decision; trial++)
            threshold = threshold + ((path == 0 || trial % 2 == 1) ? trial_step(1'b1, trial) : -trial_step(1'b1, trial));
        return threshold;
    endfunction

    // Every code at mid-step from T(i-1) - window - 0.5 to T(i-1) + window + 0.5, on
    // the path of decisions all 1 (path 0) or alternating from 1 (path 1)
    task automatic plan_window(input integer decision, input integer path);
        integer threshold, window, ideal;
        real    lsb;
        logic   near;
        threshold = path_threshold(decision, path);
        window = tolerance(1'b1, decision);
        for (int distance = -window - 1; distance <= window; distance++) begin
            lsb = threshold + distance + 0.5;
            ideal = $rtoi($floor(lsb)) + 512;
            near = distance >= -window && distance < window;
            `CHECK("window plan", threshold_before(lsb, 1'b1, 0, decision) == threshold,
                   $sformatf("input %0.1f LSB leaves the path to T(%0d) = %0d", lsb, decision - 1, threshold))
            `CHECK("window plan", (predicted_code(lsb, 1'b1, decision) == ideal) == near,
                   $sformatf("decision %0d wrong at %0.1f LSB from T(%0d): code %0d, ideal %0d", decision,
                             lsb - threshold, decision - 1, predicted_code(lsb, 1'b1, decision), ideal))
            plan_add_wrong(lsb, decision);
        end
    endtask

    task automatic show_window(input integer decision);
        integer threshold, window;
        real    above, below;
        threshold = path_threshold(decision, 0);
        window = tolerance(1'b1, decision);
        above = threshold + window + 0.5;
        below = threshold - window - 0.5;
        $display("decision %0d wrong: corrected within %0d LSB of T(%0d), code off by %0d at %0.1f LSB and %0d at %0.1f LSB",
                 decision, window, decision - 1,
                 predicted_code(above, 1'b1, decision) - ($rtoi($floor(above)) + 512), above - threshold,
                 predicted_code(below, 1'b1, decision) - ($rtoi($floor(below)) + 512), below - threshold);
    endtask

    // Groups
    integer group_checks = 0;
    integer group_failures = 0;

    task automatic close_group(input string name);
        expect_bits(name, "done strobes so far", strobes_expected, done_rises);
        $display("%0s: %0d checks, %0d failed", name, checks - group_checks, failures - group_failures);
        group_checks = checks;
        group_failures = failures;
    endtask

    integer transitions [0:13] = '{1, 2, 3, 255, 256, 257, 341, 511, 512, 513, 767, 1021, 1022, 1023};
    integer forced_ends [0:7] = '{0, 1, 2, 511, 512, 513, 1022, 1023};
    real    out_of_range_v [0:5] = '{0.8, -0.8, 0.9, -0.9, 1.2, -1.2};

    initial begin : run
        cycles(3);
        reset = 1'b0;
        watching = 1'b1;
        cycles(4);

        // Single frames of each kind, with start held for one cycle, for half a frame
        // and for exactly a frame, and a start pulse inside a frame that must be ignored
        for (int redundant_frame = 0; redundant_frame <= 1; redundant_frame++) begin
            single_frame(100.37, 1'b0, redundant_frame, 0, 1);
            single_frame(-200.7, 1'b0, redundant_frame, 0, 6);
            single_frame(0.25, 1'b0, redundant_frame, 0, 12);
            single_frame(-0.25, 1'b0, redundant_frame, 0, 1);
            single_frame(511.6, 1'b0, redundant_frame, 0, 1);
            single_frame(-511.5, 1'b0, redundant_frame, 0, 1);
            start_inside(33.9, redundant_frame);
        end
        close_group("single frames");

        // Right at and a quarter LSB either side of transitions, singly and back to back
        for (int redundant_frame = 0; redundant_frame <= 1; redundant_frame++) begin
            plan_clear();
            foreach (transitions[k]) begin
                plan_add(transitions[k] - 512.25, 1'b0, redundant_frame, 0);
                plan_add(transitions[k] - 512.0, 1'b0, redundant_frame, 0);
                plan_add(transitions[k] - 511.75, 1'b0, redundant_frame, 0);
            end
            run_single();
            run_back_to_back();
        end
        close_group("transitions");

        // Every code at mid-step, back to back
        plan_clear();
        for (int k = 0; k < 1024; k++) plan_add(k - 511.5, 1'b0, 1'b0, 0);
        run_back_to_back();
        close_group("every code");

        plan_clear();
        for (int k = 0; k < 1024; k++) plan_add(k - 511.5, 1'b0, 1'b1, 0);
        run_back_to_back();
        close_group("every code, redundant frames");

        // Beyond full scale, which must clamp at 0 and 1023 and never wrap
        plan_clear();
        foreach (out_of_range_v[k]) begin
            plan_add(out_of_range_v[k] / LSB_V, 1'b0, 1'b0, 0);
            plan_add(out_of_range_v[k] / LSB_V, 1'b0, 1'b1, 0);
        end
        run_single();
        run_back_to_back();
        close_group("out of range");

        // Frame kinds in turn: default, redundant and test frames, the test frames with
        // and without redundant asked for, each test input a quarter LSB off its
        // transition
        plan_clear();
        for (int k = 0; k < 36; k++) begin
            if (k % 3 == 0) plan_add(40.5 + 37.0 * k - 600.0, 1'b0, 1'b0, 0);
            else if (k % 3 == 1) plan_add(-40.5 - 29.0 * k + 500.0, 1'b0, 1'b1, 0);
            else plan_add(forced_threshold(forced_ends[k / 3 % 8]) + (k % 4 < 2 ? 0.25 : -0.25),
                          1'b1, k % 6 == 2, forced_ends[k / 3 % 8]);
        end
        run_back_to_back();
        run_single();
        plan_clear();
        for (int k = 0; k < 24; k++) plan_add(-300.25 + 25.0 * k, 1'b0, k % 4 < 2, 0);
        run_back_to_back();
        run_single();
        close_group("frame kinds in turn");

        // redundant changed on every falling edge with start held high, so only edge 0
        // of each frame may take it
        set_input(123.4);
        start = 1'b1;
        for (int k = 0; k < 12 * 16; k++) begin
            redundant = (k / 12 + k) % 2;
            if (k % 12 == 2) set_input(-250.6 + 31.3 * (k / 12));
            cycles(1);
        end
        start = 1'b0;
        redundant = 1'b0;
        cycles(14);
        close_group("redundant in mid-frame");

        // The ends from both sides of their transitions, then every forced code from one
        // side in turn, with redundant asked for in every other test frame
        plan_clear();
        foreach (forced_ends[k]) begin
            plan_add(forced_threshold(forced_ends[k]) - 0.25, 1'b1, 1'b0, forced_ends[k]);
            plan_add(forced_threshold(forced_ends[k]) + 0.25, 1'b1, 1'b0, forced_ends[k]);
            plan_add(forced_threshold(forced_ends[k]) - 0.25, 1'b1, 1'b1, forced_ends[k]);
            plan_add(forced_threshold(forced_ends[k]) + 0.25, 1'b1, 1'b1, forced_ends[k]);
        end
        run_single();
        plan_clear();
        for (int k = 0; k < 1024; k++) plan_add(forced_threshold(k) + (k % 2 ? -0.25 : 0.25), 1'b1, k % 4 >= 2, k);
        run_back_to_back();
        close_group("forced codes");

        // Correction of a wrong decision in the redundant frame
        enumerate_windows();
        plan_clear();
        plan_window(1, 0);
        for (int decision = 2; decision <= 5; decision++) begin
            plan_window(decision, 0);
            plan_window(decision, 1);
        end
        run_single();
        for (int decision = 1; decision <= 5; decision++) show_window(decision);
        close_group("correction");

        // Reset at every edge of a frame and between edges
        reset_every_edge(1'b0);
        close_group("reset");
        reset_every_edge(1'b1);
        close_group("reset, redundant frames");

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
