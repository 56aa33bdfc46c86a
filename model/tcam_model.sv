// Real-number model of the sixteen match lines, their predict cut and their sense amplifiers.
`default_nettype none
`timescale 1ps / 1fs

module tcam_model (
    input  wire logic         clk,
    input  wire logic [15:0]  key,
    input  wire logic [255:0] table_x,  // entry r holds bits 16r+15 .. 16r
    input  wire logic [255:0] table_y,
    output logic      [15:0]  match
);

    localparam int MAX_POINTS = 64;
    localparam int LINE_ON = 0;
    localparam int LINE_CUT = 1;
    localparam int REPLICA = 2;
    localparam real SENSE_FLOOR = 1.0e-4;  // V, smallest input that the delay fit is used for

    // SUPPLY AND REFERENCE
    real vdd;              // V
    real vref;             // V

    // CURRENT AND CAPACITANCE TABLES
    // Currents flow into the line (A), on a grid of points from 0 V to vdd.
    int  points;
    real step;             // V
    real i_source  [MAX_POINTS];  // mirrored source through its switch
    real i_slice   [MAX_POINTS];  // slice with its source off (reset device leakage)
    real i_leak    [MAX_POINTS];  // matched row
    real i_stack   [MAX_POINTS];  // one conducting compare stack, as a pull-down
    real i_replica [MAX_POINTS];  // replica row
    real c_line    [MAX_POINTS];  // row and slice, F
    real c_replica [MAX_POINTS];  // replica row and its slice, F

    // TIMING (s, from the rising CLK edge unless named otherwise)
    real clock_period;
    real clock_duty;
    real trip_v;           // trip inverter threshold, V
    real trip_fall_v;      // level at which a rising line's TRIP falls, V
    real t_reset_rise;
    real reset_tau;        // line discharge through the reset device
    real t_source_on;
    real d_predict;        // replica at its trip point to PREDICT
    real d_cut;            // PREDICT to the source switch off
    real d_sae_clock;      // CLK falling to SAE
    real d_sae_predict;    // PREDICT to SAE, when CLK fell first
    real d_miss_sae;       // SAE to MATCH falling on a cut line
    real d_miss_cut;       // cut to MATCH falling, when SAE came first
    real sense_rise_a, sense_rise_b;  // SAE to MATCH: a + b ln(1 V / |dV|)
    real sense_fall_a, sense_fall_b;

    // MISMATCH OF EACH LINE AND OF THE REPLICA
    real offset [16];      // sense offset added to VREF, V
    real trip [16];        // level of the cut test, V
    real source_scale [16];
    real replica_trip;
    real replica_scale;

    // STATE
    real line_v [16];      // line voltage at the end of the last search
    real last_sae;         // s, from the edge
    real last_predict;
    real fall_delay [16];  // CLK falling to MATCH falling in the last search, or -1
    int  mismatches [16];
    logic [15:0] cut;

    // Tracing of one line over one search, written as time and voltage
    int   trace_line = -1;
    int   trace_file = 0;
    logic trace_enable = 1'b0;

    initial begin
        match = '0;
        for (int r = 0; r < 16; r++) begin
            line_v[r] = 0.0;
            offset[r] = 0.0;
            source_scale[r] = 1.0;
        end
        replica_scale = 1.0;
    end

    // PARAMETER FILE

    localparam int SCALARS = 19;
    localparam int TABLES = 7;
    logic [SCALARS-1:0] scalar_seen;
    logic [MAX_POINTS-1:0] table_seen [TABLES];

    task automatic load(input string path);
        int fd, count, dot, index;
        string text, name, base, rest;
        real value;
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "tcam_model: cannot read %s", path);
        points = 0;
        scalar_seen = '0;
        for (int k = 0; k < TABLES; k++)
            table_seen[k] = '0;
        while (!$feof(fd)) begin
            text = "";
            if ($fgets(text, fd) == 0)
                break;
            if (text.len() == 0 || text[0] == "#" || text[0] == "\n")
                continue;
            // A SPICE suffix such as 10f would read as 10, so any text after
            // the number fails
            count = $sscanf(text, "%s = %g%s", name, value, rest);
            if (count != 2)
                $fatal(1, "tcam_model: %s: cannot read \"%s\"", path, text);
            dot = -1;
            for (int k = 0; k < name.len(); k++)
                if (name[k] == ".")
                    dot = k;
            if (dot > 0) begin
                base = name.substr(0, dot - 1);
                text = name.substr(dot + 1, name.len() - 1);
                index = text.atoi();
                if (index < 0 || index >= MAX_POINTS)
                    $fatal(1, "tcam_model: %s: index out of range in %s", path, name);
                if (index + 1 > points)
                    points = index + 1;
                set_table(base, index, value);
            end else
                set_scalar(name, value);
        end
        $fclose(fd);
        check();
        step = vdd / (points - 1);
        for (int r = 0; r < 16; r++)
            trip[r] = trip_fall_v;
        replica_trip = trip_v;
    endtask

    task automatic set_table(input string base, input int index, input real value);
        int k;
        k = 0;
        if (base == "i_source") begin k = 0; i_source[index] = value; end
        else if (base == "i_slice") begin k = 1; i_slice[index] = value; end
        else if (base == "i_leak") begin k = 2; i_leak[index] = value; end
        else if (base == "i_stack") begin k = 3; i_stack[index] = value; end
        else if (base == "i_replica") begin k = 4; i_replica[index] = value; end
        else if (base == "c_line") begin k = 5; c_line[index] = value; end
        else if (base == "c_replica") begin k = 6; c_replica[index] = value; end
        else $fatal(1, "tcam_model: unknown table %s", base);
        table_seen[k][index] = 1'b1;
    endtask

    task automatic set_scalar(input string name, input real value);
        int k;
        k = 0;
        if (name == "vdd") begin k = 0; vdd = value; end
        else if (name == "vref") begin k = 1; vref = value; end
        else if (name == "clock_period") begin k = 2; clock_period = value; end
        else if (name == "clock_duty") begin k = 3; clock_duty = value; end
        else if (name == "trip_v") begin k = 4; trip_v = value; end
        else if (name == "t_reset_rise") begin k = 5; t_reset_rise = value; end
        else if (name == "reset_tau") begin k = 6; reset_tau = value; end
        else if (name == "t_source_on") begin k = 7; t_source_on = value; end
        else if (name == "d_predict") begin k = 8; d_predict = value; end
        else if (name == "d_cut") begin k = 9; d_cut = value; end
        else if (name == "d_sae_clock") begin k = 10; d_sae_clock = value; end
        else if (name == "d_sae_predict") begin k = 11; d_sae_predict = value; end
        else if (name == "sense_rise_a") begin k = 12; sense_rise_a = value; end
        else if (name == "sense_rise_b") begin k = 13; sense_rise_b = value; end
        else if (name == "sense_fall_a") begin k = 14; sense_fall_a = value; end
        else if (name == "sense_fall_b") begin k = 15; sense_fall_b = value; end
        else if (name == "trip_fall_v") begin k = 16; trip_fall_v = value; end
        else if (name == "d_miss_sae") begin k = 17; d_miss_sae = value; end
        else if (name == "d_miss_cut") begin k = 18; d_miss_cut = value; end
        else $fatal(1, "tcam_model: unknown parameter %s", name);
        scalar_seen[k] = 1'b1;
    endtask

    // Every scalar and every table point must be given
    task automatic check();
        if (points < 3)
            $fatal(1, "tcam_model: tables need at least 3 points, got %0d", points);
        for (int k = 0; k < SCALARS; k++)
            if (!scalar_seen[k])
                $fatal(1, "tcam_model: scalar parameter %0d of %0d is missing", k, SCALARS);
        for (int k = 0; k < TABLES; k++)
            for (int p = 0; p < points; p++)
                if (!table_seen[k][p])
                    $fatal(1, "tcam_model: point %0d of table %0d is missing", p, k);
        if (vdd <= 0.0 || reset_tau <= 0.0 || clock_period <= 0.0)
            $fatal(1, "tcam_model: vdd, reset_tau and clock_period must be positive");
        for (int p = 0; p < points; p++)
            if (c_line[p] <= 0.0 || c_replica[p] <= 0.0)
                $fatal(1, "tcam_model: capacitance at point %0d is not positive", p);
    endtask

    // LINE EQUATION
    // C(V) dV/dt = I(V), with I linear and C constant on each grid segment.

    function automatic real grid_current(input int kind, input int p, input int n_miss,
                                         input real scale);
        real i;
        i = i_slice[p];
        if (kind != LINE_CUT)
            i += scale * i_source[p];
        if (kind == REPLICA)
            i += i_replica[p];
        else
            i += i_leak[p] - n_miss * i_stack[p];
        return i;
    endfunction

    function automatic real grid_capacitance(input int kind, input int p);
        return (kind == REPLICA) ? c_replica[p] : c_line[p];
    endfunction

    // Moves v on by span seconds, or until it rises to stop, and returns the
    // time used. Each segment is solved in closed form: an exponential towards
    // the segment's own end value, with the crossing time from a logarithm.
    task automatic advance(inout real v, input real span, input int kind,
                           input int n_miss, input real scale, input real stop, output real used);
        real remaining, f0, f1, fk, slope, target, hit, capacitance, v_low;
        int k;
        remaining = span;
        used = 0.0;
        while (remaining > 0.0) begin
            k = $rtoi($floor(v / step + 1.0e-9));
            if (k > points - 2) k = points - 2;
            if (k < 0) k = 0;
            fk = grid_current(kind, k, n_miss, scale);
            f1 = grid_current(kind, k + 1, n_miss, scale);
            slope = (f1 - fk) / step;
            v_low = k * step;
            f0 = fk + slope * (v - v_low);

            // A falling line at a grid point uses the segment below it
            if (f0 < 0.0 && v <= v_low + 1.0e-9 * step && k > 0) begin
                k = k - 1;
                v_low = k * step;
                f1 = fk;
                fk = grid_current(kind, k, n_miss, scale);
                slope = (f1 - fk) / step;
                f0 = f1 + slope * (v - v_low - step);
            end
            capacitance = 0.5 * (grid_capacitance(kind, k) + grid_capacitance(kind, k + 1));

            if (f0 == 0.0) begin
                used = span;
                return;
            end
            if (f0 > 0.0) begin
                target = v_low + step;
                if (stop > v && stop < target)
                    target = stop;
            end else
                target = v_low;
            f1 = fk + slope * (target - v_low);

            if (f1 * f0 > 0.0) begin
                if ($abs(slope) * remaining < 1.0e-9 * capacitance)
                    hit = capacitance * (target - v) / f0;
                else
                    hit = capacitance / slope * $ln(f1 / f0);
            end else
                hit = 2.0 * remaining + 1.0;

            if (hit <= remaining) begin
                v = target;
                remaining -= hit;
                used += hit;
                if (target == stop)
                    return;
                if ((f0 > 0.0 && v >= vdd - 1.0e-9) || (f0 < 0.0 && v <= 1.0e-9)) begin
                    used = span;
                    return;
                end
            end else begin
                if ($abs(slope) * remaining < 1.0e-9 * capacitance)
                    v = v + f0 * remaining / capacitance;
                else
                    v = (v - f0 / slope) + (f0 / slope) * $exp(slope * remaining / capacitance);
                used = span;
                return;
            end
        end
    endtask

    // Time for the replica to rise from 0 V to its trip point, or -1
    task automatic replica_crossing(output real crossing);
        real v, used;
        v = 0.0;
        advance(v, clock_period, REPLICA, 0, replica_scale, replica_trip, used);
        crossing = (v >= replica_trip) ? used : -1.0;
    endtask

    // A cut line's sense amplifier never fires. Its latch is written low once
    // both SAE and the cut have come, each through its own path.
    function automatic real forced_miss_time(input real sae);
        real by_sae, by_cut;
        by_sae = sae + d_miss_sae;
        by_cut = last_predict + d_cut + d_miss_cut;
        return (by_sae > by_cut) ? by_sae : by_cut;
    endfunction

    function automatic real sense_delay(input real difference);
        real size;
        size = $abs(difference);
        if (size < SENSE_FLOOR)
            size = SENSE_FLOOR;
        if (difference > 0.0)
            return sense_rise_a + sense_rise_b * $ln(1.0 / size);
        return sense_fall_a + sense_fall_b * $ln(1.0 / size);
    endfunction

    // A conducting stack is a stored X over a low key bit or a stored Y over a high one
    function automatic int count_mismatches(input int r);
        logic [15:0] conducting;
        int count;
        conducting = (table_x[16*r +: 16] & ~key) | (table_y[16*r +: 16] & key);
        count = 0;
        for (int c = 0; c < 16; c++)
            count += conducting[c];
        return count;
    endfunction

    // SEARCH

    // Moves line r from time now to target (s, from the edge), switching its
    // source off at the cut time if it was judged a miss
    task automatic move(input int r, inout real v, inout real now, input real target);
        real cut_time, used;
        cut_time = last_predict + d_cut;
        if (cut[r] && now < cut_time && target > cut_time) begin
            advance(v, cut_time - now, LINE_ON, mismatches[r], source_scale[r], 2.0 * vdd, used);
            now = cut_time;
        end
        if (target > now)
            advance(v, target - now, (cut[r] && now >= cut_time) ? LINE_CUT : LINE_ON,
                    mismatches[r], source_scale[r], 2.0 * vdd, used);
        now = target;
    endtask

    task automatic line_at(input int r, input real start, input real t, output real v);
        real now;
        v = start;
        now = t_source_on;
        move(r, v, now, t);
    endtask

    // Voltage at the source turn-on, after the reset pulse has emptied the line
    function automatic real reset_level(input int r);
        return line_v[r] * $exp(-(t_source_on - t_reset_rise) / reset_tau);
    endfunction

    // Time from the rising edge and line voltage, every 10 ps of the search
    task automatic write_trace(input int r, input real start_v, input real start);
        real t, v;
        for (t = 0.0; t < clock_period; t += 10.0e-12) begin
            if (t < t_reset_rise)
                v = start_v;
            else if (t < t_source_on)
                v = start_v * $exp(-(t - t_reset_rise) / reset_tau);
            else
                line_at(r, start, t, v);
            $fdisplay(trace_file, "%.6e %.6e", t, v);
        end
    endtask

    always @(posedge clk) begin : search
        real crossing, sae, now, v, difference, delay, start;
        logic decision;
        replica_crossing(crossing);
        if (crossing < 0.0)
            $fatal(1, "tcam_model: the replica line never reaches its trip point");
        last_predict = t_source_on + crossing + d_predict;
        sae = clock_duty * clock_period + d_sae_clock;
        if (last_predict + d_sae_predict > sae)
            sae = last_predict + d_sae_predict;
        last_sae = sae;

        for (int r = 0; r < 16; r++) begin
            mismatches[r] = count_mismatches(r);
            start = reset_level(r);
            v = start;
            now = t_source_on;
            cut[r] = 1'b0;

            // Predict cut, against the level at which TRIP falls behind a rising line
            move(r, v, now, last_predict);
            cut[r] = v < trip[r];

            // Sense decision, or the forced miss of a cut line
            move(r, v, now, sae);
            difference = v - (vref + offset[r]);
            decision = !cut[r] && difference > 0.0;
            fall_delay[r] = -1.0;
            if (decision != match[r]) begin
                if (cut[r])
                    delay = forced_miss_time(sae);
                else
                    delay = sae + sense_delay(difference);
                if (!decision)
                    fall_delay[r] = delay - clock_duty * clock_period;
                match[r] <= #(delay * 1.0e12) decision;
            end

            if (r == trace_line && trace_enable && trace_file != 0)
                write_trace(r, line_v[r], start);

            move(r, v, now, clock_period);
            line_v[r] = v;
        end
    end

endmodule

`default_nettype wire
