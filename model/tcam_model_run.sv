// Runs the match-line model with the RTL encoder on a given table or on random tables.
`default_nettype none
`timescale 1ps / 1fs

module tcam_model_run;

    localparam int MAX_KEYS = 256;

    logic         clk = 1'b0;
    logic         rst_n = 1'b0;
    logic [15:0]  key = '0;
    logic [255:0] table_x = '0;
    logic [255:0] table_y = '0;
    logic [15:0]  match;
    logic         hit;
    logic [3:0]   addr;

    tcam_model model (.clk, .key, .table_x, .table_y, .match);
    tcam_prienc encoder (.clk, .rst_n, .match, .hit, .addr);

    string params_path, mode, out_path, table_path, trace_path;
    int    out_file;
    int    seed = 1;
    int    trace_search = -1;
    int    searches = 10000;
    real   offset_scale = 1.0;
    real   sigma_offset = 0.0, sigma_trip = 0.0, sigma_source = 0.0;  // V, V, relative
    real   offset_mean = 0.0;  // V, added to every line's offset and never scaled

    // TERNARY REFERENCE

    function automatic logic entry_matches(input int r, input logic [15:0] search_key);
        logic [15:0] x, y;
        x = table_x[16*r +: 16];
        y = table_y[16*r +: 16];
        return ((x & ~search_key) | (y & search_key)) == '0;
    endfunction

    task automatic reference(input logic [15:0] search_key, output logic ref_hit,
                             output int ref_addr, output logic [15:0] ref_lines);
        ref_hit = 1'b0;
        ref_addr = 0;
        for (int r = 15; r >= 0; r--) begin
            ref_lines[r] = entry_matches(r, search_key);
            if (ref_lines[r]) begin
                ref_hit = 1'b1;
                ref_addr = r;
            end
        end
    endtask

    // One symbol of 1, 0, x or n into both planes
    task automatic store(input int r, input int column, input byte symbol);
        logic x, y;
        case (symbol)
            "1": begin x = 1'b1; y = 1'b0; end
            "0": begin x = 1'b0; y = 1'b1; end
            "x": begin x = 1'b0; y = 1'b0; end
            "n": begin x = 1'b1; y = 1'b1; end
            default: $fatal(1, "tcam_model_run: bad symbol %c", symbol);
        endcase
        table_x[16*r + column] = x;
        table_y[16*r + column] = y;
    endtask

    // CLOCK

    task automatic cycle();
        #(model.clock_period * (1.0 - model.clock_duty) * 1.0e12) clk = 1'b1;
        #(model.clock_period * model.clock_duty * 1.0e12) clk = 1'b0;
    endtask

    // GIVEN TABLE
    // Lines "entry PATTERN" and "key KEY", bit 15 first. The key of each search
    // is applied on its rising edge and read one edge later.

    task automatic run_given();
        int fd, entries, count;
        string text, word, pattern;
        logic [15:0] keys [MAX_KEYS];
        int key_count;
        logic [15:0] value;
        logic ref_hit;
        int ref_addr;
        logic [15:0] ref_lines;

        fd = $fopen(table_path, "r");
        if (fd == 0)
            $fatal(1, "tcam_model_run: cannot read %s", table_path);
        entries = 0;
        key_count = 0;
        while (!$feof(fd)) begin
            text = "";
            if ($fgets(text, fd) == 0)
                break;
            if (text.len() <= 1)
                continue;
            count = $sscanf(text, "%s %s", word, pattern);
            if (count != 2 || pattern.len() != 16)
                $fatal(1, "tcam_model_run: %s: cannot read \"%s\"", table_path, text);
            if (word == "entry") begin
                if (entries == 16)
                    $fatal(1, "tcam_model_run: more than 16 entries");
                for (int c = 0; c < 16; c++)
                    store(entries, 15 - c, pattern[c]);
                entries++;
            end else if (word == "key") begin
                if (key_count == MAX_KEYS)
                    $fatal(1, "tcam_model_run: more than %0d keys", MAX_KEYS);
                for (int c = 0; c < 16; c++) begin
                    if (pattern[c] != "0" && pattern[c] != "1")
                        $fatal(1, "tcam_model_run: bad key %s", pattern);
                    value[15 - c] = pattern[c] == "1";
                end
                keys[key_count++] = value;
            end else
                $fatal(1, "tcam_model_run: %s: unknown line \"%s\"", table_path, text);
        end
        $fclose(fd);
        if (entries != 16 || key_count == 0)
            $fatal(1, "tcam_model_run: need 16 entries and at least one key");

        // Encoder reset, then one search a cycle
        cycle();
        rst_n = 1'b1;
        for (int k = 0; k <= key_count; k++) begin
            if (k < key_count)
                key = keys[k];
            model.trace_enable = (k == trace_search);
            cycle();
            #1;
            if (k < key_count)
                for (int r = 0; r < 16; r++)
                    if (model.fall_delay[r] >= 0.0)
                        $fdisplay(out_file, "fall %0d %0d %0d %.6e", k, r, model.mismatches[r],
                                  model.fall_delay[r]);
            if (k > 0) begin
                reference(keys[k - 1], ref_hit, ref_addr, ref_lines);
                $fdisplay(out_file, "search %0d %0d %0d %0d %0d", k - 1, hit, addr, ref_hit, ref_addr);
            end
        end
    endtask

    initial begin
        if (!$value$plusargs("params=%s", params_path))
            $fatal(1, "tcam_model_run: +params=FILE is required");
        if (!$value$plusargs("mode=%s", mode))
            $fatal(1, "tcam_model_run: +mode=given or +mode=random is required");
        if (!$value$plusargs("out=%s", out_path))
            $fatal(1, "tcam_model_run: +out=FILE is required");
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("searches=%d", searches));
        void'($value$plusargs("offset_scale=%g", offset_scale));
        void'($value$plusargs("sigma_offset=%g", sigma_offset));
        void'($value$plusargs("offset_mean=%g", offset_mean));
        void'($value$plusargs("sigma_trip=%g", sigma_trip));
        void'($value$plusargs("sigma_source=%g", sigma_source));

        model.load(params_path);
        out_file = $fopen(out_path, "w");
        if (out_file == 0)
            $fatal(1, "tcam_model_run: cannot write %s", out_path);

        if ($value$plusargs("trace=%s", trace_path)) begin
            if (!$value$plusargs("trace_line=%d", model.trace_line)
                || !$value$plusargs("trace_search=%d", trace_search))
                $fatal(1, "tcam_model_run: +trace needs +trace_line and +trace_search");
            model.trace_file = $fopen(trace_path, "w");
            if (model.trace_file == 0)
                $fatal(1, "tcam_model_run: cannot write %s", trace_path);
        end

        if (mode == "given") begin
            if (!$value$plusargs("table=%s", table_path))
                $fatal(1, "tcam_model_run: +table=FILE is required with +mode=given");
            run_given();
        end else if (mode == "random")
            run_random();
        else
            $fatal(1, "tcam_model_run: unknown mode %s", mode);

        $fclose(out_file);
        if (model.trace_file != 0)
            $fclose(model.trace_file);
        $finish;
    end

    // RANDOM TABLES
    // Each search draws a new table, a key and a new set of mismatch values,
    // so every search is an independent sample of the macro.

    int stream;

    function automatic real normal();
        return $dist_normal(stream, 0, 1000000) / 1.0e6;
    endfunction

    // A bit is a wildcard where two random words are both high, a quarter of
    // the time, and otherwise takes the bit of a third word
    task automatic random_table();
        logic [15:0] wild, bits;
        for (int r = 0; r < 16; r++) begin
            wild = $random(stream) & $random(stream);
            bits = $random(stream);
            table_x[16*r +: 16] = bits & ~wild;
            table_y[16*r +: 16] = ~bits & ~wild;
        end
    endtask

    // A key that matches one entry, then with one of its stored bits flipped
    // half the time, so that one-bit misses are common
    function automatic logic [15:0] random_key();
        logic [15:0] value, x, y, definite;
        int r, column, tries;
        r = $unsigned($random(stream)) % 16;
        x = table_x[16*r +: 16];
        y = table_y[16*r +: 16];
        value = $unsigned($random(stream));
        value = (value & ~(x | y)) | x;
        definite = x | y;
        if (($unsigned($random(stream)) % 2) && definite != '0) begin
            tries = 0;
            do begin
                column = $unsigned($random(stream)) % 16;
                tries++;
            end while (!definite[column] && tries < 64);
            if (definite[column])
                value[column] = ~value[column];
        end
        return value;
    endfunction

    task automatic draw_mismatch();
        for (int r = 0; r < 16; r++) begin
            model.offset[r] = offset_mean + offset_scale * sigma_offset * normal();
            model.trip[r] = model.trip_fall_v + offset_scale * sigma_trip * normal();
            model.source_scale[r] = 1.0 + offset_scale * sigma_source * normal();
        end
        model.replica_trip = model.trip_v + offset_scale * sigma_trip * normal();
        model.replica_scale = 1.0 + offset_scale * sigma_source * normal();
    endtask

    task automatic run_random();
        int missed_hits, false_hits, missed_lines, false_lines, hits;
        logic [15:0] previous_lines, lines;
        logic previous_hit, ref_hit;
        int previous_addr, ref_addr;
        stream = seed;
        missed_hits = 0;
        false_hits = 0;
        missed_lines = 0;
        false_lines = 0;
        hits = 0;

        cycle();
        rst_n = 1'b1;
        for (int k = 0; k <= searches; k++) begin
            if (k < searches) begin
                random_table();
                key = random_key();
                draw_mismatch();
                reference(key, ref_hit, ref_addr, lines);
            end
            cycle();
            #1;

            // MATCH and the encoder still hold the previous search here
            if (k > 0) begin
                for (int r = 0; r < 16; r++) begin
                    if (previous_lines[r] && !match[r]) missed_lines++;
                    if (!previous_lines[r] && match[r]) false_lines++;
                end
                if (previous_hit) hits++;
                if (hit && (!previous_hit || addr < previous_addr))
                    false_hits++;
                else if (previous_hit && (!hit || addr > previous_addr))
                    missed_hits++;
            end
            previous_hit = ref_hit;
            previous_addr = ref_addr;
            previous_lines = lines;
        end

        $fdisplay(out_file, "searches %0d", searches);
        $fdisplay(out_file, "hits %0d", hits);
        $fdisplay(out_file, "missed_hits %0d", missed_hits);
        $fdisplay(out_file, "false_hits %0d", false_hits);
        $fdisplay(out_file, "missed_lines %0d", missed_lines);
        $fdisplay(out_file, "false_lines %0d", false_lines);
    endtask

endmodule

`default_nettype wire
