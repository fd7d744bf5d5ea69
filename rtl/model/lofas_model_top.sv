module lofas_model_top;

    localparam real PERIOD = 50.0;

    string names[$] = '{
        "full_scale_v", "phase_ns", "sampler_c3", "noise_uv_rms",
        "cs_ff", "cf1_ff", "cr_ff", "cp_ff", "c2_ff", "cf2_ff", "ck_ff", "cx1_ff", "c2_bottom_ff",
        "x1_hold_gain", "cf1_hold_gain",
        "unit_p0_ff", "unit_p1_ff", "unit_p2_ff", "unit_p3_ff", "unit_p4_ff", "unit_p5_ff", "unit_p6_ff",
        "unit_n0_ff", "unit_n1_ff", "unit_n2_ff", "unit_n3_ff", "unit_n4_ff", "unit_n5_ff", "unit_n6_ff",
        "ota1_gain", "ota1_beta", "ota1_xover_p1_mhz", "ota1_xover_p2_mhz",
        "ota2_gain", "ota2_beta", "ota2_xover_p1_mhz", "ota2_xover_p2_mhz",
        "offset1_mv", "offset2_mv", "offset3_mv", "offset4_mv", "offset5_mv", "offset6_mv", "offset7_mv"
    };
    real values[string];

    logic        ck1 = 1'b0;
    logic        ck2 = 1'b0;
    logic        rst_n = 1'b0;
    logic        plain = 1'b0;
    logic [63:0] seed = 64'd20261221;
    logic [2:0]  code;
    real         u = 0.0;

    real         unit_p[7];
    real         unit_n[7];
    real         offset_mv[7];

    string       params_path;
    string       codes_path;
    string       trace_path;
    string       dwa;
    int          cycles;
    int          codes_file;
    int          trace_file = 0;
    int          cycle = 0;
    real         level = 0.0;
    real         amplitude = 0.0;
    real         frequency = 0.0;
    logic        sine = 1'b0;

    // every name once, each line "name value"
    task automatic read_params(input string path);
        int    handle;
        int    number;
        string line;
        string name;
        string word;
        string extra;
        string tail;
        real   value;
        handle = $fopen(path, "r");
        if (handle == 0) $fatal(1, "model: no parameter file %s", path);
        number = 0;
        while ($fgets(line, handle) != 0) begin
            number++;
            name = "";
            word = "";
            extra = "";
            tail = "";
            void'($sscanf(line, "%s %s %s", name, word, extra));
            if (name == "") continue;
            if (word == "" || extra != "") $fatal(1, "model: %s line %0d is not 'name value': %s", path, number, line);

            // $sscanf here gives -1 once the input ends, so a number
            // read whole leaves tail empty and a failed one returns 0
            if ($sscanf(word, "%f%s", value, tail) == 0 || tail != "" || value != value
                || value > 1.0e300 || value < -1.0e300) begin
                $fatal(1, "model: %s line %0d is not a number: %s", path, number, line);
            end
            if (values.exists(name)) $fatal(1, "model: %s names %s twice", path, name);
            values[name] = value;
        end
        $fclose(handle);
        foreach (names[j]) begin
            if (!values.exists(names[j])) $fatal(1, "model: %s has no %s", path, names[j]);
        end
        if (values.size() != names.size()) $fatal(1, "model: %s names a parameter the model does not take", path);
    endtask

    initial begin
        if (!$value$plusargs("params=%s", params_path)) $fatal(1, "model: no +params");
        if (!$value$plusargs("codes=%s", codes_path)) $fatal(1, "model: no +codes");
        if (!$value$plusargs("cycles=%d", cycles) || cycles < 1) $fatal(1, "model: no +cycles");
        if ($value$plusargs("dc=%f", level)) begin
            sine = 1'b0;
        end else if ($value$plusargs("amplitude=%f", amplitude) && $value$plusargs("frequency=%f", frequency)) begin
            sine = 1'b1;
        end else begin
            $fatal(1, "model: give +dc or +amplitude and +frequency");
        end
        if ($value$plusargs("dwa=%s", dwa)) begin
            if (dwa == "plain") plain = 1'b1;
            else if (dwa != "pseudo") $fatal(1, "model: +dwa is plain or pseudo, not %s", dwa);
        end
        void'($value$plusargs("seed=%d", seed));

        read_params(params_path);
        for (int j = 0; j < 7; j++) begin
            unit_p[j] = values[$sformatf("unit_p%0d_ff", j)];
            unit_n[j] = values[$sformatf("unit_n%0d_ff", j)];
            offset_mv[j] = values[$sformatf("offset%0d_mv", j + 1)];
        end

        codes_file = $fopen(codes_path, "w");
        if (codes_file == 0) $fatal(1, "model: can't write %s", codes_path);

        // optional: every cycle's input, x1, y at the decision and code, in
        // volts, as the transistor replay records them
        if ($value$plusargs("trace=%s", trace_path)) begin
            trace_file = $fopen(trace_path, "w");
            if (trace_file == 0) $fatal(1, "model: can't write %s", trace_path);
        end
    end

    // bench phases: ck1 rises 2 ns into the cycle, 22.8 ns high, ck2 25 ns later
    initial begin
        forever begin
            #2.0 ck1 = 1'b1;
            #22.8 ck1 = 1'b0;
            #2.2 ck2 = 1'b1;
            #22.8 ck2 = 1'b0;
            #0.2;
        end
    end

    // reset released in the second cycle's p2, as in the transistor bench
    initial #90 rst_n = 1'b1;

    // input for the sample that p1 of this cycle takes; decision k is written
    // when ck1 rises in cycle k
    always @(posedge ck1) begin
        if (cycle > 0) begin
            $fdisplay(codes_file, "%0d", code);
            if (trace_file != 0) begin
                $fdisplay(trace_file, "record %0d %.12e %.12e %.12e %0d", cycle, u * values["full_scale_v"],
                    loop.int1.x1 * values["full_scale_v"],
                    (loop.int2.y - loop.int2.residual) * values["full_scale_v"], code);
            end
            if (cycle == cycles) begin
                $fclose(codes_file);
                if (trace_file != 0) $fclose(trace_file);
                $finish;
            end
        end
        u = sine ? level + amplitude * $sin(6.283185307179586 * frequency * cycle * PERIOD * 1.0e-9) : level;
        cycle++;
    end

    lofas_model loop (
        .ck1(ck1), .ck2(ck2), .rst_n(rst_n), .plain(plain), .u(u), .seed(seed),
        .sampler_c3(values["sampler_c3"]),
        .noise_fs(values["noise_uv_rms"] * 1.0e-6 / values["full_scale_v"]),
        .cs(values["cs_ff"]), .cf1(values["cf1_ff"]), .cr(values["cr_ff"]), .cp(values["cp_ff"]),
        .unit_p(unit_p), .unit_n(unit_n),
        .c2(values["c2_ff"]), .cf2(values["cf2_ff"]), .ck(values["ck_ff"]), .cx1(values["cx1_ff"]),
        .c2_bottom(values["c2_bottom_ff"]),
        .x1_hold(values["x1_hold_gain"]), .cf1_hold(values["cf1_hold_gain"]),
        .ota1_gain(values["ota1_gain"]), .ota1_beta(values["ota1_beta"]),
        .ota1_xover_p1(values["ota1_xover_p1_mhz"] * 1.0e6), .ota1_xover_p2(values["ota1_xover_p2_mhz"] * 1.0e6),
        .ota2_gain(values["ota2_gain"]), .ota2_beta(values["ota2_beta"]),
        .ota2_xover_p1(values["ota2_xover_p1_mhz"] * 1.0e6), .ota2_xover_p2(values["ota2_xover_p2_mhz"] * 1.0e6),
        .phase_time(values["phase_ns"] * 1.0e-9),
        .offset_mv(offset_mv), .full_scale_v(values["full_scale_v"]),
        .code(code)
    );

endmodule
