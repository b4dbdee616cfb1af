`timescale 1ns / 1ps

// Behavioural model of necsar around its own SAR logic, rtl/sar_logic.sv. Each side's top
// plate tracks its input through the sampling gate while sample is high, as a first-order
// lag whose time constant follows the gate's on-resistance at the plate's voltage and the
// time since sample rose, and keeps the gate's injection and the comparator's input charge
// when the gate opens. The logic then switches the measured half weights, and the
// comparator decides on every falling clock edge from the plates' difference, its offset
// and its noise. Each DAC channel's step reaches the comparator late, through a delay and a
// single pole of its own and then the preamp's pole, so a step that has not settled by the
// latch's edge leaves a residue. The figures come from a parameter file (+parameters=FILE)
// written from block runs at one corner and seed; with none the model is an ideal converter.

module necsar_model (
    input  real        vinp,
    input  real        vinn,
    input  logic       clk,
    input  logic       reset,
    input  logic       start,
    input  logic       test_en,
    input  logic       redundant,
    input  logic [9:0] force_code,
    output logic [9:0] code,
    output logic       done,
    output logic       cmp_out
);

    localparam real BOLTZMANN = 1.380649e-23;
    localparam real TRACK_STEP_NS = 1.0;
    localparam int  TABLE_SIZE = 64;
    localparam real SETTLING_STEP_NS = 0.5;
    localparam real SETTLING_WINDOW_NS = 32.0;
    localparam int  TRACK_TIMES = 64;
    localparam int  TRACK_LEVELS = 16;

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
    real w_pa [0:9];
    real w_pb [0:9];
    real w_na [0:9];
    real w_nb [0:9];
    // Each channel's step as the differential rises (up) and falls (down): time constants
    // in s, delays in ns once read
    real dac_tau_up [0:9];
    real dac_tau_down [0:9];
    real dac_delay_up [0:9];
    real dac_delay_down [0:9];
    real preamp_tau = 0.0;
    real latch_delay = 0.0;
    logic settling = 1'b0;

    // Decision to invert, counted from the first after the gate opens, 0 for none
    integer wrong_decision = 0;
    integer decision_number = 0;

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

    // Start of tracking: the on-resistance's factor over the DC table against the time
    // since sample rose and the side's input level, on an even grid of each
    real    track_factor [0:TRACK_LEVELS-1][0:TRACK_TIMES-1];
    real    track_times [0:TRACK_TIMES-1];
    real    track_levels [0:TRACK_LEVELS-1];
    integer track_time_count = 0;
    integer track_level_count = 0;
    integer track_index = 0;
    logic   dac_returning = 1'b0;

    // State
    real  top_p = 0.9;
    real  top_n = 0.9;
    logic tracking = 1'b0;
    real  track_time = 0.0;
    real  track_start = 0.0;
    real  track_input_p = 0.9;
    real  track_input_n = 0.9;
    logic cmp = 1'b0;
    logic sample;
    logic [9:0] dn;
    logic [9:0] up;
    // The seed of $dist_normal is an output only to Verilator 5.046, which then made
    // these locals cleared at every call, so every draw came out the same. Kept public,
    // they stay module state and each call moves its seed on.
    integer noise_seed /*verilator public_flat_rw*/;
    integer sampling_seed /*verilator public_flat_rw*/;

    // Settling state of each channel's differential step: the target, the plates' share
    // and the preamp's share, all at channel_time, the time constant of its last change,
    // and a change that the delay still holds
    real  channel_time [0:9];
    real  channel_tau [0:9];
    real  channel_target [0:9];
    real  channel_plate [0:9];
    real  channel_preamp [0:9];
    logic change_pending [0:9];
    real  change_time [0:9];
    real  change_target [0:9];
    real  change_tau [0:9];

    sar_logic logic_core (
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

    // |x|, since $abs is Icarus's own and Verilator has none
    function automatic real magnitude(input real x);
        return x < 0.0 ? -x : x;
    endfunction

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

    // Factor of the start-of-tracking table, bilinear on its grid and held flat beyond it
    function automatic real track_factor_at(input real since, input real level);
        integer i, j;
        real ft, fl, low, high;
        if (track_level_count == 0) return 1.0;
        // time only moves on while the gate tracks, so the search starts where it ended
        i = track_index;
        while (i < track_time_count - 2 && since > track_times[i + 1]) i++;
        track_index = i;
        j = 0;
        while (j < track_level_count - 2 && level > track_levels[j + 1]) j++;
        if (track_time_count == 1) ft = 0.0;
        else ft = (since - track_times[i]) / (track_times[i + 1] - track_times[i]);
        if (track_level_count == 1) fl = 0.0;
        else fl = (level - track_levels[j]) / (track_levels[j + 1] - track_levels[j]);
        ft = (ft < 0.0) ? 0.0 : (ft > 1.0) ? 1.0 : ft;
        fl = (fl < 0.0) ? 0.0 : (fl > 1.0) ? 1.0 : fl;
        low = track_factor[j][i] + ft * (track_factor[j][i + (track_time_count > 1)] - track_factor[j][i]);
        if (track_level_count == 1) return low;
        high = track_factor[j + 1][i] + ft * (track_factor[j + 1][i + (track_time_count > 1)] - track_factor[j + 1][i]);
        return low + fl * (high - low);
    endfunction

    // Rows come level by level, each with the same rising times
    integer track_rows_in_level = 0;

    task automatic add_track_row(input real level, input real since, input real value, input string path);
        if (track_level_count == 0 || level != track_levels[track_level_count - 1]) begin
            if (track_level_count > 0 && level < track_levels[track_level_count - 1])
                $fatal(1, "necsar_model: track_ron levels in %0s do not rise at %g", path, level);
            if (track_level_count > 0 && track_rows_in_level != track_time_count)
                $fatal(1, "necsar_model: track_ron level %g in %0s has %0d times, not %0d", track_levels[track_level_count - 1],
                       path, track_rows_in_level, track_time_count);
            if (track_level_count >= TRACK_LEVELS)
                $fatal(1, "necsar_model: track_ron in %0s holds more than %0d levels", path, TRACK_LEVELS);
            track_levels[track_level_count] = level;
            track_level_count++;
            track_rows_in_level = 0;
        end
        if (track_level_count == 1) begin
            if (track_rows_in_level >= TRACK_TIMES)
                $fatal(1, "necsar_model: track_ron in %0s holds more than %0d times", path, TRACK_TIMES);
            if (track_rows_in_level > 0 && since <= track_times[track_rows_in_level - 1])
                $fatal(1, "necsar_model: track_ron times in %0s do not rise at %g", path, since);
            track_times[track_rows_in_level] = since;
            track_time_count = track_rows_in_level + 1;
        end else if (track_rows_in_level >= track_time_count || since != track_times[track_rows_in_level]) begin
            $fatal(1, "necsar_model: track_ron level %g in %0s has other times than the first level", level, path);
        end
        if (!(value > 0.0))
            $fatal(1, "necsar_model: track_ron factor %g in %0s is not positive", value, path);
        track_factor[track_level_count - 1][track_rows_in_level] = value;
        track_rows_in_level++;
    endtask

    // Array: a decision of 1 on bit k takes P's half a down and N's half b up, a decision
    // of 0 takes P's half b up and N's half a down
    function automatic real dac_p();
        real sum = 0.0;
        for (int k = 0; k <= 9; k++) sum = sum + (vrefp - vrefn) * (up[k] * w_pb[k] - dn[k] * w_pa[k]);
        return sum;
    endfunction

    function automatic real dac_n();
        real sum = 0.0;
        for (int k = 0; k <= 9; k++) sum = sum + (vrefp - vrefn) * (dn[k] * w_nb[k] - up[k] * w_na[k]);
        return sum;
    endfunction

    // Differential target of one channel
    function automatic real channel_step(input integer k);
        return (vrefp - vrefn) * (up[k] * (w_pb[k] + w_na[k]) - dn[k] * (w_pa[k] + w_nb[k]));
    endfunction

    // Moves one channel's state to time t, exactly: the plates' share relaxes to the target
    // with the time constant of its last change, and the preamp's share follows it through
    // preamp_tau.
    task automatic relax(input integer k, input real t);
        real h, plate_error, preamp_error, plate_decay, preamp_decay, tau;
        h = (t - channel_time[k]) * 1.0e-9;
        if (h <= 0.0) return;
        tau = channel_tau[k];
        plate_error = channel_plate[k] - channel_target[k];
        preamp_error = channel_preamp[k] - channel_target[k];
        plate_decay = (tau > 0.0) ? $exp(-h / tau) : 0.0;
        preamp_decay = (preamp_tau > 0.0) ? $exp(-h / preamp_tau) : 0.0;
        if (tau == 0.0 && preamp_tau == 0.0)
            preamp_error = 0.0;
        else if (magnitude(tau - preamp_tau) < 1.0e-3 * preamp_tau)
            preamp_error = preamp_error * preamp_decay + plate_error * (h / preamp_tau) * preamp_decay;
        else
            preamp_error = preamp_error * preamp_decay
                         + plate_error * tau / (tau - preamp_tau) * (plate_decay - preamp_decay);
        plate_error = plate_error * plate_decay;
        // a residue below a picovolt is taken as settled, so idle channels cost nothing
        if (magnitude(plate_error) < 1.0e-12 && magnitude(preamp_error) < 1.0e-12) begin
            plate_error = 0.0;
            preamp_error = 0.0;
        end
        channel_plate[k] = channel_target[k] + plate_error;
        channel_preamp[k] = channel_target[k] + preamp_error;
        channel_time[k] = t;
    endtask

    task automatic advance(input integer k, input real t);
        if (change_pending[k] && change_time[k] <= t) begin
            relax(k, change_time[k]);
            channel_target[k] = change_target[k];
            channel_tau[k] = change_tau[k];
            change_pending[k] = 1'b0;
        end
        if (!change_pending[k] && channel_plate[k] == channel_target[k]
            && channel_preamp[k] == channel_target[k]) begin
            channel_time[k] = t;
            return;
        end
        relax(k, t);
    endtask

    // Parameter file
    initial begin : read_parameters
        string path;
        integer file, count, bit_index, which;
        reg [8*24-1:0] name;
        real level, value, time_value;

        for (int t = 0; t <= 3; t++) table_rows[t] = 0;
        // channel 8 is C_8m (240 units) and channel 9 is C_r (16 units)
        for (int k = 0; k <= 9; k++) begin
            w_pa[k] = (k == 9 ? 16.0 : k == 8 ? 240.0 : 2.0 ** k) / 1024.0;
            w_pb[k] = w_pa[k];
            w_na[k] = w_pa[k];
            w_nb[k] = w_pa[k];
            dac_tau_up[k] = 0.0;
            dac_tau_down[k] = 0.0;
            dac_delay_up[k] = 0.0;
            dac_delay_down[k] = 0.0;
            channel_time[k] = 0.0;
            channel_tau[k] = 0.0;
            channel_target[k] = 0.0;
            channel_plate[k] = 0.0;
            channel_preamp[k] = 0.0;
            change_pending[k] = 1'b0;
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
                    else if (name == "preamp_tau")  count = $fscanf(file, "%f", preamp_tau);
                    else if (name == "latch_delay") count = $fscanf(file, "%f", latch_delay);
                    else if (name == "dac_tau_up" || name == "dac_tau_down" || name == "dac_delay_up"
                             || name == "dac_delay_down") begin
                        count = $fscanf(file, "%d %f", bit_index, value) - 1;
                        if (count != 1 || bit_index < 0 || bit_index > 9 || value < 0.0)
                            $fatal(1, "necsar_model: bad settling line %0s %0d in %0s", name, bit_index, path);
                        if (name == "dac_tau_up") dac_tau_up[bit_index] = value;
                        if (name == "dac_tau_down") dac_tau_down[bit_index] = value;
                        if (name == "dac_delay_up") dac_delay_up[bit_index] = value * 1.0e9;
                        if (name == "dac_delay_down") dac_delay_down[bit_index] = value * 1.0e9;
                    end
                    else if (name == "w_pa" || name == "w_pb" || name == "w_na" || name == "w_nb") begin
                        count = $fscanf(file, "%d %f", bit_index, value) - 1;
                        if (count != 1 || bit_index < 0 || bit_index > 9)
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
                    end else if (name == "track_ron") begin
                        count = $fscanf(file, "%f %f %f", level, time_value, value) - 2;
                        add_track_row(level, time_value, value, path);
                    end else begin
                        $fatal(1, "necsar_model: unknown parameter %0s in %0s", name, path);
                    end
                    if (count != 1) $fatal(1, "necsar_model: no value after %0s in %0s", name, path);
                end
            end
            $fclose(file);
            if (track_level_count > 0 && track_rows_in_level != track_time_count)
                $fatal(1, "necsar_model: track_ron level %g in %0s has %0d times, not %0d", track_levels[track_level_count - 1],
                       path, track_rows_in_level, track_time_count);
        end

        for (int t = 0; t <= 3; t++) begin
            table_even[t] = 1'b1;
            for (int k = 2; k < table_rows[t]; k++) begin
                if (magnitude((table_x[t][k] - table_x[t][k-1]) - (table_x[t][1] - table_x[t][0]))
                    > 1.0e-9 * magnitude(table_x[t][1] - table_x[t][0]))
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
        if (preamp_tau < 0.0 || latch_delay < 0.0)
            $fatal(1, "necsar_model: a negative preamp_tau or latch_delay in %0s", path);
        latch_delay = latch_delay * 1.0e9;
        settling = preamp_tau > 0.0 || latch_delay > 0.0;
        for (int k = 0; k <= 9; k++)
            settling = settling || dac_tau_up[k] > 0.0 || dac_tau_down[k] > 0.0
                    || dac_delay_up[k] > 0.0 || dac_delay_down[k] > 0.0;
    end

    // A switched channel moves its target after the delay of its direction, and settles
    // with that direction's time constant. The next change comes a clock period later, so
    // one pending change a channel is enough.
    always @(dn or up) begin : schedule
        real target;
        logic rising;
        for (int k = 0; k <= 9; k++) begin
            target = channel_step(k);
            if (target != (change_pending[k] ? change_target[k] : channel_target[k])) begin
                advance(k, $realtime);
                if (change_pending[k])
                    $fatal(1, "necsar_model: channel %0d changes again within its delay", k);
                rising = target > channel_target[k];
                change_pending[k] = 1'b1;
                change_time[k] = $realtime + (rising ? dac_delay_up[k] : dac_delay_down[k]);
                change_target[k] = target;
                change_tau[k] = rising ? dac_tau_up[k] : dac_tau_down[k];
            end
        end
    end

    // Tracking: dv/dt = (vin - v) / tau(v), with tau(v) = (ron(v) * factor + rsrc) * c_top. The
    // input holds its value between changes, so each interval is integrated in steps of at
    // most TRACK_STEP_NS, with ron taken at the step's start and the rest at its middle. The
    // factor follows the time since sample rose (wells still on their way from the rails,
    // array settling behind the plate). With settling figures the DAC returns to its start while the gate tracks, so
    // the plates carry the part of its step still to come, and the gate pulls each side to
    // its input less its half of that part. The steps shrink to SETTLING_STEP_NS for the
    // first SETTLING_WINDOW_NS, where the factor and the DAC's return change quickly.
    task automatic track_to(input real now);
        real step, middle, pending, plate_p, plate_n, factor_p, factor_n;
        real longest;
        while (now - track_time > 1.0e-6) begin
            longest = ((settling || track_level_count > 0) && track_time - track_start < SETTLING_WINDOW_NS)
                    ? SETTLING_STEP_NS : TRACK_STEP_NS;
            step = (now - track_time > longest) ? longest : now - track_time;
            middle = track_time + step / 2.0;
            pending = 0.0;
            if (dac_returning) begin
                dac_returning = 1'b0;
                for (int k = 0; k <= 9; k++) begin
                    advance(k, middle);
                    pending = pending + channel_plate[k];
                    dac_returning = dac_returning || change_pending[k] || channel_plate[k] != channel_target[k];
                end
            end
            plate_p = top_p + pending / 2.0;
            plate_n = top_n - pending / 2.0;
            factor_p = track_factor_at(middle - track_start, track_input_p);
            factor_n = track_factor_at(middle - track_start, track_input_n);
            top_p = track_input_p - pending / 2.0 + (top_p - track_input_p + pending / 2.0)
                    * $exp(-step * 1.0e-9 / ((ron_at(plate_p) * factor_p + rsrc) * c_top_p));
            top_n = track_input_n + pending / 2.0 + (top_n - track_input_n - pending / 2.0)
                    * $exp(-step * 1.0e-9 / ((ron_at(plate_n) * factor_n + rsrc) * c_top_n));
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
        track_start = $realtime;
        track_index = 0;
        dac_returning = settling;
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
        // Icarus also sees sample leave X at reset, with no sample taken. That edge must
        // draw no kT/C, or its seed would run two draws ahead of Verilator's.
        if (!tracking) disable hold;
        track_to($realtime);
        tracking = 1'b0;
        injection_p = look_up(INJECT_P, top_p);
        injection_n = look_up(INJECT_N, top_n);
        ktc_p = ktc_scale * $sqrt(BOLTZMANN * (temperature + 273.15) / c_top_p) * $dist_normal(sampling_seed, 0, 1000000) * 1.0e-6;
        ktc_n = ktc_scale * $sqrt(BOLTZMANN * (temperature + 273.15) / c_top_n) * $dist_normal(sampling_seed, 0, 1000000) * 1.0e-6;
        charge_shift = look_up(CHARGE, top_p - top_n) / (c_top_p + c_top_n);
        top_p = top_p + injection_p + ktc_p + charge_shift;
        top_n = top_n + injection_n + ktc_n - charge_shift;

        // The plates already carry the DAC's position at the opening, so the comparator
        // sees the plates plus the DAC from here on. The preamp has followed the plates.
        for (int k = 0; k <= 9; k++) begin
            advance(k, $realtime);
            channel_preamp[k] = channel_plate[k];
        end
    end

    // Comparator: decides at the latch clock's edge after every falling clock edge, on the
    // preamp's output, and holds until the next. The first falling edge after the gate
    // opens gives decision 1 of either frame.
    always @(negedge sample) decision_number = 0;

    always @(negedge clk) begin : decide
        real difference;
        logic decision;
        if (settling) begin
            difference = top_p - top_n;
            for (int k = 0; k <= 9; k++) begin
                advance(k, $realtime + latch_delay);
                difference = difference + channel_preamp[k];
            end
        end else begin
            difference = (top_p + dac_p()) - (top_n + dac_n());
        end
        decision = (difference - offset + noise_rms * $dist_normal(noise_seed, 0, 1000000) * 1.0e-6) > 0.0;
        decision_number++;
        if (decision_number == wrong_decision) decision = !decision;
        cmp <= decision;
    end

endmodule
