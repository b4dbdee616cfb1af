`timescale 1ns / 1ps

// Behavioural model of necsar around its own SAR logic, rtl/sar_logic.sv. Each side's top
// plate tracks its input through the sampling gate while sample is high, as a first-order
// lag whose time constant follows the gate's on-resistance at the plate's voltage, and
// keeps the gate's injection and the comparator's input charge when the gate opens. The
// logic then switches the measured half weights, and the comparator decides on every
// falling clock edge from the plates' difference, its offset and its noise. The figures
// come from a parameter file (+parameters=FILE) written from block runs at one corner and
// seed; with none the model is an ideal converter.

module necsar_model (
    input  real        vinp,
    input  real        vinn,
    input  logic       clk,
    input  logic       reset,
    input  logic       start,
    input  logic       test_en,
    input  logic [9:0] force_code,
    output logic [9:0] code,
    output logic       done,
    output logic       cmp_out
);

    localparam real BOLTZMANN = 1.380649e-23;
    localparam real TRACK_STEP_NS = 1.0;
    localparam int  TABLE_SIZE = 64;

    // Block figures, ideal until a parameter file is read
    real vrefp = 1.3;
    real vrefn = 0.5;
    real rsrc = 100.0;
    real temperature = 27.0;
    real c_top_p = 5.7e-12;
    real c_top_n = 5.7e-12;
    real offset = 0.0;
    real noise_rms = 0.0;
    real ktc_scale = 0.0;
    integer seed = 1;
    real w_pa [0:8];
    real w_pb [0:8];
    real w_na [0:8];
    real w_nb [0:8];

    // Tables against the plate or differential voltage: on-resistance, injection on each
    // side and the comparator's differential input charge
    localparam int RON = 0;
    localparam int INJECT_P = 1;
    localparam int INJECT_N = 2;
    localparam int CHARGE = 3;
    real    table_x [0:3][0:TABLE_SIZE-1];
    real    table_y [0:3][0:TABLE_SIZE-1];
    integer table_rows [0:3];
    logic   table_even [0:3];
    real    ron_value [0:TABLE_SIZE-1];
    real    ron_first = 0.0;
    real    ron_step = 1.0;
    logic   ron_even = 1'b1;

    // State
    real  top_p = 0.9;
    real  top_n = 0.9;
    logic tracking = 1'b0;
    real  track_time = 0.0;
    real  track_input_p = 0.9;
    real  track_input_n = 0.9;
    logic cmp = 1'b0;
    logic sample;
    logic [8:0] dn;
    logic [8:0] up;
    integer noise_seed;
    integer sampling_seed;

    sar_logic logic_core (
        .clk       (clk),
        .reset     (reset),
        .start     (start),
        .test_en   (test_en),
        .force_code(force_code),
        .cmp       (cmp),
        .sample    (sample),
        .dn        (dn),
        .up        (up),
        .code      (code),
        .done      (done),
        .cmp_out   (cmp_out)
    );

    // Piecewise-linear look-up, held flat beyond the table's ends, 0 for an empty table.
    // Evenly spaced tables are indexed directly, because the tracking loop calls this
    // twice every step.
    function automatic real look_up(input integer which, input real x);
        integer rows, k;
        real first, step;
        rows = table_rows[which];
        if (rows == 0) return 0.0;
        first = table_x[which][0];
        if (x <= first) return table_y[which][0];
        if (x >= table_x[which][rows-1]) return table_y[which][rows-1];
        if (table_even[which]) begin
            step = (table_x[which][rows-1] - first) / (rows - 1);
            k = $rtoi((x - first) / step) + 1;
            if (k > rows - 1) k = rows - 1;
        end else begin
            k = 1;
            while (x > table_x[which][k]) k++;
        end
        return table_y[which][k-1] + (table_y[which][k] - table_y[which][k-1])
               * (x - table_x[which][k-1]) / (table_x[which][k] - table_x[which][k-1]);
    endfunction

    // On-resistance, the look-up above on a 1-D copy of its table, because the tracking
    // loop calls it twice every step and Icarus is slow with the general function
    function automatic real ron_at(input real v);
        integer k;
        real position;
        if (!ron_even) return look_up(RON, v);
        if (table_rows[RON] == 0) return 0.0;
        position = (v - ron_first) / ron_step;
        if (position <= 0.0) return ron_value[0];
        k = $rtoi(position);
        if (k >= table_rows[RON] - 1) return ron_value[table_rows[RON] - 1];
        return ron_value[k] + (ron_value[k + 1] - ron_value[k]) * (position - k);
    endfunction

    // Array: a decision of 1 on bit k takes P's half a down and N's half b up, a decision
    // of 0 takes P's half b up and N's half a down
    function automatic real dac_p();
        real sum = 0.0;
        for (int k = 0; k <= 8; k++) sum = sum + (vrefp - vrefn) * (up[k] * w_pb[k] - dn[k] * w_pa[k]);
        return sum;
    endfunction

    function automatic real dac_n();
        real sum = 0.0;
        for (int k = 0; k <= 8; k++) sum = sum + (vrefp - vrefn) * (dn[k] * w_nb[k] - up[k] * w_na[k]);
        return sum;
    endfunction

    // Parameter file
    initial begin : read_parameters
        string path;
        integer file, count, bit_index, which;
        reg [8*24-1:0] name;
        real level, value;

        for (int t = 0; t <= 3; t++) table_rows[t] = 0;
        for (int k = 0; k <= 8; k++) begin
            w_pa[k] = (2.0 ** k) / 1024.0;
            w_pb[k] = w_pa[k];
            w_na[k] = w_pa[k];
            w_nb[k] = w_pa[k];
        end

        if ($value$plusargs("parameters=%s", path)) begin
            file = $fopen(path, "r");
            if (file == 0) $fatal(1, "necsar_model: cannot open %0s", path);
            while (!$feof(file)) begin
                count = $fscanf(file, "%s", name);
                if (count == 1) begin
                    if      (name == "vrefp")       count = $fscanf(file, "%f", vrefp);
                    else if (name == "vrefn")       count = $fscanf(file, "%f", vrefn);
                    else if (name == "rsrc")        count = $fscanf(file, "%f", rsrc);
                    else if (name == "temperature") count = $fscanf(file, "%f", temperature);
                    else if (name == "c_top_p")     count = $fscanf(file, "%f", c_top_p);
                    else if (name == "c_top_n")     count = $fscanf(file, "%f", c_top_n);
                    else if (name == "offset")      count = $fscanf(file, "%f", offset);
                    else if (name == "noise_rms")   count = $fscanf(file, "%f", noise_rms);
                    else if (name == "ktc_scale")   count = $fscanf(file, "%f", ktc_scale);
                    else if (name == "seed")        count = $fscanf(file, "%d", seed);
                    else if (name == "w_pa" || name == "w_pb" || name == "w_na" || name == "w_nb") begin
                        count = $fscanf(file, "%d %f", bit_index, value) - 1;
                        if (count != 1 || bit_index < 0 || bit_index > 8)
                            $fatal(1, "necsar_model: bad weight line %0s %0d in %0s", name, bit_index, path);
                        if (name == "w_pa") w_pa[bit_index] = value;
                        if (name == "w_pb") w_pb[bit_index] = value;
                        if (name == "w_na") w_na[bit_index] = value;
                        if (name == "w_nb") w_nb[bit_index] = value;
                    end else if (name == "ron" || name == "inject_p" || name == "inject_n" || name == "charge") begin
                        which = (name == "ron") ? RON : (name == "inject_p") ? INJECT_P
                              : (name == "inject_n") ? INJECT_N : CHARGE;
                        count = $fscanf(file, "%f %f", level, value) - 1;
                        if (table_rows[which] >= TABLE_SIZE)
                            $fatal(1, "necsar_model: table %0s in %0s holds more than %0d rows", name, path, TABLE_SIZE);
                        if (table_rows[which] > 0 && level <= table_x[which][table_rows[which] - 1])
                            $fatal(1, "necsar_model: table %0s in %0s does not rise at %g", name, path, level);
                        table_x[which][table_rows[which]] = level;
                        table_y[which][table_rows[which]] = value;
                        table_rows[which]++;
                    end else begin
                        $fatal(1, "necsar_model: unknown parameter %0s in %0s", name, path);
                    end
                    if (count != 1) $fatal(1, "necsar_model: no value after %0s in %0s", name, path);
                end
            end
            $fclose(file);
        end

        for (int t = 0; t <= 3; t++) begin
            table_even[t] = 1'b1;
            for (int k = 2; k < table_rows[t]; k++) begin
                if ($abs((table_x[t][k] - table_x[t][k-1]) - (table_x[t][1] - table_x[t][0]))
                    > 1.0e-9 * $abs(table_x[t][1] - table_x[t][0]))
                    table_even[t] = 1'b0;
            end
        end

        ron_even = table_even[RON] && table_rows[RON] >= 2;
        if (ron_even) begin
            ron_first = table_x[RON][0];
            ron_step = (table_x[RON][table_rows[RON] - 1] - ron_first) / (table_rows[RON] - 1);
            for (int k = 0; k < table_rows[RON]; k++) ron_value[k] = table_y[RON][k];
        end

        noise_seed = seed;
        sampling_seed = seed + 7919;
    end

    // Tracking: dv/dt = (vin - v) / tau(v), with tau(v) = (ron(v) + rsrc) * c_top. The input
    // holds its value between changes, so each interval is integrated exactly, in steps of
    // at most TRACK_STEP_NS with tau taken at the start of each step.
    task automatic track_to(input real now);
        real step;
        while (now - track_time > 1.0e-6) begin
            step = (now - track_time > TRACK_STEP_NS) ? TRACK_STEP_NS : now - track_time;
            top_p = track_input_p + (top_p - track_input_p)
                    * $exp(-step * 1.0e-9 / ((ron_at(top_p) + rsrc) * c_top_p));
            top_n = track_input_n + (top_n - track_input_n)
                    * $exp(-step * 1.0e-9 / ((ron_at(top_n) + rsrc) * c_top_n));
            track_time = track_time + step;
        end
        track_time = now;
    endtask

    // The gate conducts from the rise of sample to its fall. A flag rather than sample
    // itself marks it, so an input change in the same time step as the rise is taken
    // whichever process runs first.
    always @(posedge sample) begin
        tracking = 1'b1;
        track_time = $realtime;
        track_input_p = vinp;
        track_input_n = vinn;
    end

    always @(vinp or vinn) begin
        if (tracking) begin
            track_to($realtime);
            track_input_p = vinp;
            track_input_n = vinn;
        end
    end

    // Hold: the gate's injection at each plate's voltage, the array's kT/C noise, and the
    // comparator's input charge departure from its line over the side capacitance
    always @(negedge sample) begin : hold
        real injection_p, injection_n, ktc_p, ktc_n, charge_shift;
        track_to($realtime);
        tracking = 1'b0;
        injection_p = look_up(INJECT_P, top_p);
        injection_n = look_up(INJECT_N, top_n);
        ktc_p = ktc_scale * $sqrt(BOLTZMANN * (temperature + 273.15) / c_top_p) * $dist_normal(sampling_seed, 0, 1000000) * 1.0e-6;
        ktc_n = ktc_scale * $sqrt(BOLTZMANN * (temperature + 273.15) / c_top_n) * $dist_normal(sampling_seed, 0, 1000000) * 1.0e-6;
        charge_shift = look_up(CHARGE, top_p - top_n) / (c_top_p + c_top_n);
        top_p = top_p + injection_p + ktc_p + charge_shift;
        top_n = top_n + injection_n + ktc_n - charge_shift;
    end

    // Comparator: decides after every falling clock edge and holds until the next
    always @(negedge clk) begin : decide
        real difference;
        difference = (top_p + dac_p()) - (top_n + dac_n());
        cmp <= (difference - offset + noise_rms * $dist_normal(noise_seed, 0, 1000000) * 1.0e-6) > 0.0;
    end

endmodule
