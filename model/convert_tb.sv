`timescale 1ns / 1ps

// Back-to-back conversions of the model, 12 clock cycles a frame, of a coherent sine or of DC levels
//   +sine: +points=N +cycles=M +amplitude=VOLTS (peak differential) [+delay=NS]
//   +levels=FILE: one differential input in volts a line, one frame each
//   [+clock_hz=HZ], 12e6 (1 MS/s) unless given; [+redundant] for the redundant frame
//   [+wrong_decision=N] inverts decision N of every frame
// Codes go to +codes=FILE as index and code, and the model reads +parameters=FILE.

module convert_tb;

    localparam real INPUT_STEP_NS = 1.0;
    localparam real PI = 3.14159265358979;
    localparam int  LEAD_FRAMES = 2;

    // Clock, set from +clock_hz before the clock starts
    real  clock_hz = 12.0e6;
    real  clock_ns = 0.0;
    real  frame_ns = 0.0;

    real  vcm = 0.9;
    real  vinp;
    real  vinn;
    logic clk = 1'b0;
    logic reset = 1'b1;
    logic start = 1'b0;
    logic redundant = 1'b0;
    logic [9:0] code;
    logic done;
    logic cmp_out;

    integer points = 0;
    integer cycles = 0;
    real    amplitude = 0.0;
    real    frequency;
    real    delay = 0.0;
    real    level [0:4095];
    string  levels_path;
    string  codes_path;
    logic   is_sine;
    real    first_edge;

    necsar_model dut (
        .vinp      (vinp),
        .vinn      (vinn),
        .clk       (clk),
        .reset     (reset),
        .start     (start),
        .test_en   (1'b0),
        .redundant (redundant),
        .force_code(10'd0),
        .code      (code),
        .done      (done),
        .cmp_out   (cmp_out)
    );

    // Clock edges at exact multiples of the half period, so the frame rate stays exact
    integer edge_count = 0;

    initial begin : clock
        wait (clock_ns > 0.0);
        forever begin
            #(edge_count * clock_ns / 2.0 + clock_ns / 2.0 - $realtime);
            clk = !clk;
            edge_count++;
        end
    end

    // Differential input about vcm
    function automatic real differential_at(input real time_ns);
        integer frame;
        if (is_sine) return amplitude * $sin(2.0 * PI * frequency * (time_ns - delay) * 1.0e-9);
        frame = $rtoi((time_ns - first_edge + 6.0 * clock_ns) / frame_ns);
        if (frame < LEAD_FRAMES) return level[0];
        if (frame - LEAD_FRAMES >= points) return level[points - 1];
        return level[frame - LEAD_FRAMES];
    endfunction

    // The gate tracks from edge 0 to edge 2 of each frame, so the input is stepped finely
    // there only and held in between, which the open gate never sees.
    initial begin : stimulus
        real window_start, difference;
        integer frame;
        vinp = vcm;
        vinn = vcm;
        frame = 0;
        @(posedge start);
        forever begin
            window_start = first_edge + frame * frame_ns - 1.0;
            if (window_start > $realtime) #(window_start - $realtime);
            while ($realtime < window_start + 2.0 * clock_ns + 2.0) begin
                difference = differential_at($realtime);
                vinp = vcm + difference / 2.0;
                vinn = vcm - difference / 2.0;
                #(INPUT_STEP_NS);
            end
            frame++;
        end
    end

    initial begin : run
        integer file, count, taken;
        real value;

        if ($value$plusargs("clock_hz=%f", clock_hz) && !(clock_hz > 1.0e6 && clock_hz < 1.0e9))
            $fatal(1, "convert_tb: +clock_hz=%g is outside 1 MHz to 1 GHz", clock_hz);
        clock_ns = 1.0e9 / clock_hz;
        frame_ns = 12.0 * clock_ns;

        if ($value$plusargs("wrong_decision=%d", count)) dut.wrong_decision = count;

        is_sine = !$value$plusargs("levels=%s", levels_path);
        redundant = $test$plusargs("redundant");
        if (!$value$plusargs("codes=%s", codes_path)) $fatal(1, "convert_tb: no +codes=FILE");
        if (is_sine) begin
            if (!$value$plusargs("points=%d", points) || !$value$plusargs("cycles=%d", cycles) ||
                !$value$plusargs("amplitude=%f", amplitude))
                $fatal(1, "convert_tb: a sine needs +points, +cycles and +amplitude");
            frequency = cycles * 1.0e9 / (points * frame_ns);
            if ($value$plusargs("delay=%f", delay)) ;
        end else begin
            file = $fopen(levels_path, "r");
            if (file == 0) $fatal(1, "convert_tb: cannot open %0s", levels_path);
            while (!$feof(file)) begin
                count = $fscanf(file, "%f", value);
                if (count == 1) begin
                    if (points > 4095) $fatal(1, "convert_tb: %0s holds more than 4096 levels", levels_path);
                    level[points] = value;
                    points++;
                end else if (!$feof(file)) begin
                    $fatal(1, "convert_tb: %0s holds a line that is no number", levels_path);
                end
            end
            $fclose(file);
            if (points == 0) $fatal(1, "convert_tb: %0s holds no level", levels_path);
        end

        // reset, then start high on a falling edge so frames follow from the next rising edge
        repeat (3) @(negedge clk);
        reset = 1'b0;
        @(negedge clk);
        first_edge = $realtime + clock_ns / 2.0;
        start = 1'b1;

        file = $fopen(codes_path, "w");
        taken = 0;
        repeat (LEAD_FRAMES) @(posedge done);
        while (taken < points) begin
            @(posedge done);
            $fdisplay(file, "%0d %0d", taken, code);
            taken++;
        end
        $fclose(file);
        $finish;
    end

endmodule
