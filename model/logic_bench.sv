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
        .force_code(force_code),
        .code      (code),
        .done      (done),
        .cmp_out   (cmp_out)
    );

    // The model's wires into the logic's output ports
    // Nothing inside sar_logic is read, so the bench runs unchanged on a gate netlist.
    wire       sample = dut.sample;
    wire [8:0] dn = dut.dn;
    wire [8:0] up = dut.up;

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

    function automatic integer dac_threshold(input logic [8:0] down, input logic [8:0] upward);
        integer sum;
        sum = 0;
        for (int j = 0; j <= 8; j++) sum = sum + (down[j] ? (1 << j) : 0) - (upward[j] ? (1 << j) : 0);
        return sum;
    endfunction

    // Differential input in LSB
    real input_lsb = 0.0;

    task automatic set_input(input real lsb);
        input_lsb = lsb;
        vinp = VCM + lsb * LSB_V / 2.0;
        vinn = VCM - lsb * LSB_V / 2.0;
    endtask

    // Reference frame timing
    // position holds the edges that the running frame has taken, -1 when none runs. It
    // is updated at every rising edge from the inputs that the logic sees there.
    logic       watching = 1'b0;
    integer     position = -1;
    integer     frame_number = 0;
    string      frame_text = "before the first frame";
    logic       frame_test = 1'b0;
    integer     frame_forced = 0;
    real        frame_input = 0.0;
    realtime    edge_time = 0.0;

    logic       strobe = 1'b0;
    string      strobe_text = "";
    logic       strobe_test = 1'b0;
    integer     strobe_low = 0;
    integer     strobe_high = 0;
    logic       strobe_decision = 1'b0;
    integer     strobes_expected = 0;
    logic       code_window = 1'b0;

    logic [9:0] held_code = 10'd0;
    logic [8:0] last_dn = 9'd0;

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
                strobe_low = code_low(frame_input);
                strobe_high = code_high(frame_input);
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
                frame_forced = force_code;
                if (test_en) frame_text = $sformatf("frame %0d (test, K %0d, input %0.2f LSB)", frame_number, force_code, input_lsb);
                else frame_text = $sformatf("frame %0d (normal, input %0.2f LSB)", frame_number, input_lsb);
            end

            // the gate opens at edge 2, so the plates hold the input of that instant
            if (position == 2) frame_input = input_lsb;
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

    logic [8:0] decided;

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
                expect_bits(strobe_text, "code[9:1] against dn after edge 11", last_dn, code[9:1]);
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
            `CHECK(frame_text, sample === (position == 0 || position == 1),
                   $sformatf("sample after edge %0d: expected %0d, saw %0d", position, position == 0 || position == 1, sample))

            // DAC controls
            if (position >= 3 && frame_test) begin
                `CHECK(frame_text, known({dn, up}) && (dn & up) == 9'd0
                       && dac_threshold(dn, up) == forced_threshold(frame_forced),
                       $sformatf("forced DAC after edge %0d: expected threshold %0d LSB, saw dn %b up %b",
                                 position, forced_threshold(frame_forced), dn, up))
            end else if (position >= 3) begin
                decided = 9'h1ff << (11 - position);
                `CHECK(frame_text, known({dn, up}) && (dn | up) == decided && (dn & up) == 9'd0,
                       $sformatf("DAC after edge %0d: expected one of dn and up on bits %0d to 8 only, saw dn %b up %b",
                                 position, 11 - position, dn, up))
                if (position == 11) last_dn = dn;
            end else begin
                `CHECK(frame_text, dn === 9'd0 && up === 9'd0,
                       $sformatf("DAC after edge %0d: expected its start, saw dn %b up %b", position, dn, up))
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
    // Inputs change on falling edges, and a frame's analog input stays until its edge 2.
    real        plan_input [0:PLAN_SIZE-1];
    logic       plan_test  [0:PLAN_SIZE-1];
    logic [9:0] plan_force [0:PLAN_SIZE-1];
    integer     plan_count = 0;

    task automatic plan_clear();
        plan_count = 0;
    endtask

    task automatic plan_add(input real lsb, input logic test, input integer forced);
        if (plan_count >= PLAN_SIZE) $fatal(1, "logic_bench: plan holds more than %0d frames", PLAN_SIZE);
        plan_input[plan_count] = lsb;
        plan_test[plan_count] = test;
        plan_force[plan_count] = forced;
        plan_count++;
    endtask

    task automatic apply(input integer index);
        set_input(plan_input[index]);
        test_en = plan_test[index];
        force_code = plan_force[index];
    endtask

    task automatic cycles(input integer count);
        repeat (count) @(negedge clk);
    endtask

    // Runs the plan with start held high; the next frame's inputs follow edge 2.
    task automatic run_back_to_back();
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
    task automatic single_frame(input real lsb, input logic test, input integer forced, input integer held);
        set_input(lsb);
        test_en = test;
        force_code = forced;
        start = 1'b1;
        cycles(held);
        start = 1'b0;
        test_en = 1'b0;
        force_code = 10'd0;
        cycles(15 - held);
    endtask

    task automatic run_single();
        for (int index = 0; index < plan_count; index++) begin
            single_frame(plan_input[index], plan_test[index], plan_force[index], 1);
        end
    endtask

    // Reset within a frame
    // Reset lands 1 ns before, exactly at or a quarter cycle after rising edge n of the
    // frame. The frame to abort follows a conversion, so the clear of code shows. Reset
    // is held over two rising edges and released on a falling one, and the frame after
    // it must convert. With start held high, frames resume at the first rising edge
    // after release.
    task automatic reset_case(input integer edge_number, input integer placement, input logic hold_start);
        string name;
        name = $sformatf("reset %0s edge %0d%0s",
                         placement == BEFORE_EDGE ? "1 ns before" : placement == AT_EDGE ? "at" : "a quarter cycle after",
                         edge_number, hold_start ? " with start held high" : "");

        single_frame(-3.6, 1'b0, 0, 1);
        set_input(250.2);
        test_en = edge_number % 2;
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
            cycles(14);
        end else begin
            single_frame(-77.3, 1'b0, 0, 1);
        end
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

        // Single frames, with start held for one cycle, for half a frame and for exactly a
        // frame, and a start pulse inside a frame that must be ignored
        single_frame(100.37, 1'b0, 0, 1);
        single_frame(-200.7, 1'b0, 0, 6);
        single_frame(0.25, 1'b0, 0, 12);
        single_frame(-0.25, 1'b0, 0, 1);
        single_frame(511.6, 1'b0, 0, 1);
        single_frame(-511.5, 1'b0, 0, 1);
        set_input(33.9);
        start = 1'b1;
        cycles(1);
        start = 1'b0;
        cycles(5);
        start = 1'b1;
        cycles(1);
        start = 1'b0;
        cycles(12);
        close_group("single frames");

        // Right at and a quarter LSB either side of transitions, singly and back to back
        plan_clear();
        foreach (transitions[k]) begin
            plan_add(transitions[k] - 512.25, 1'b0, 0);
            plan_add(transitions[k] - 512.0, 1'b0, 0);
            plan_add(transitions[k] - 511.75, 1'b0, 0);
        end
        run_single();
        run_back_to_back();
        close_group("transitions");

        // Every code at mid-step, back to back
        plan_clear();
        for (int k = 0; k < 1024; k++) plan_add(k - 511.5, 1'b0, 0);
        run_back_to_back();
        close_group("every code");

        // Beyond full scale
        plan_clear();
        foreach (out_of_range_v[k]) plan_add(out_of_range_v[k] / LSB_V, 1'b0, 0);
        run_single();
        run_back_to_back();
        close_group("out of range");

        // Normal and test frames in turn, each test input a quarter LSB off its transition
        plan_clear();
        for (int k = 0; k < 24; k++) begin
            if (k % 2 == 0) plan_add(40.5 + 37.0 * k - 300.0, 1'b0, 0);
            else plan_add(forced_threshold(forced_ends[k / 2 % 8]) + (k % 4 == 1 ? 0.25 : -0.25), 1'b1, forced_ends[k / 2 % 8]);
        end
        run_back_to_back();
        run_single();
        close_group("test mode in turn");

        // The ends from both sides of their transitions, then every forced code from one
        // side in turn
        plan_clear();
        foreach (forced_ends[k]) begin
            plan_add(forced_threshold(forced_ends[k]) - 0.25, 1'b1, forced_ends[k]);
            plan_add(forced_threshold(forced_ends[k]) + 0.25, 1'b1, forced_ends[k]);
        end
        run_single();
        plan_clear();
        for (int k = 0; k < 1024; k++) plan_add(forced_threshold(k) + (k % 2 ? -0.25 : 0.25), 1'b1, k);
        run_back_to_back();
        close_group("forced codes");

        // Reset at every edge of a frame and between edges
        // Reset at the same instant as edge 12 races the strobe (a recovery violation in
        // silicon, a matter of event order in the simulator), so edge 12 is only reached
        // from 1 ns before.
        for (int n = 0; n <= 12; n++) reset_case(n, BEFORE_EDGE, 1'b0);
        for (int n = 0; n <= 11; n++) reset_case(n, AT_EDGE, 1'b0);
        for (int n = 0; n <= 11; n++) reset_case(n, AFTER_EDGE, 1'b0);
        reset_case(0, AT_EDGE, 1'b1);
        reset_case(6, AFTER_EDGE, 1'b1);
        reset_case(12, BEFORE_EDGE, 1'b1);
        close_group("reset");

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
