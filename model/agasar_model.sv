// agasar real-number model

`timescale 1s / 1fs

// Seeded Gaussian source
module gaussian_source;

    localparam real TWO_PI = 6.283185307179586;

    longint unsigned state;

    // Hash the readable seed and the stream name into the state (FNV-1a)
    task automatic start(input string name);
        byte character;
        state = 64'hCBF29CE484222325;
        for (int index = 0; index < name.len(); index++) begin
            character = name[index];
            state = (state ^ longint'(character)) * 64'h100000001B3;
        end
    endtask

    // Uniform on (0, 1) from splitmix64
    function automatic real uniform();
        longint unsigned mixed;
        state = state + 64'h9E3779B97F4A7C15;
        mixed = state;
        mixed = (mixed ^ (mixed >> 30)) * 64'hBF58476D1CE4E5B9;
        mixed = (mixed ^ (mixed >> 27)) * 64'h94D049BB133111EB;
        mixed = mixed ^ (mixed >> 31);
        return (real'(mixed >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    // Box-Muller, one draw a call
    function automatic real normal();
        real radius;
        radius = $sqrt(-2.0 * $ln(uniform()));
        return radius * $cos(TWO_PI * uniform());
    endfunction

endmodule


module agasar_model;

    localparam real PI = 3.141592653589793;
    localparam real BOLTZMANN = 1.380649e-23;
    localparam real COMMON_MODE_V = 0.6;
    localparam real ONE_MILLIVOLT = 1e-3;
    localparam real NEVER_S = 1.0;

    // Plates 2(k-1) and 2(k-1)+1 are halves a and b of step k, plate 18 is the step-10 unit
    localparam int PLATES = 19;
    localparam int PAIR_A = 10;
    localparam int PAIR_B = 11;
    localparam int STEPS = 10;
    localparam int DECISIONS = 11;
    localparam int REDUNDANT = 4;
    localparam int P = 0;
    localparam int N = 1;

    // Code weight of decisions 1 to 11
    function automatic int weight(input int decision);
        return decision < STEPS ? 2 * unit_step(decision) : 1;
    endfunction

    // Differential step after decisions 1 to 10, in LSB
    function automatic int unit_step(input int decision);
        case (decision)
            0: return 192;
            1: return 128;
            2: return 80;
            3: return 48;
            default: return 32 >> (decision - 4);
        endcase
    endfunction

    // ---------------------------------------------------------------- parameters

    string key_name [$];
    real   key_value [$];
    bit    key_found [$];

    real cap [2][PLATES];
    real cap_term [2];
    real cap_parasitic [2];
    real sampler_gain, sampler_offset_v, track_tau_s, driver_tau_s;
    real comp_offset_v, comp_noise_v, comp_t1mv_s, comp_tau_s, capture_budget_s;
    real vref_v, vref_source_ohm, vref_decap_f, clock_period_s, temp_c;

    function automatic string plate_key(input int side, input int plate);
        string prefix;
        prefix = side == P ? "cap_p_" : "cap_n_";
        if (plate == PLATES - 1)
            return $sformatf("%s%0d_f", prefix, STEPS);
        return $sformatf("%s%0d%s_f", prefix, plate / 2 + 1, plate % 2 ? "b" : "a");
    endfunction

    task automatic list_keys();
        string names [$];
        for (int side = P; side <= N; side++)
            for (int plate = 0; plate < PLATES; plate++)
                names.push_back(plate_key(side, plate));
        names.push_back("cap_p_term_f");
        names.push_back("cap_n_term_f");
        names.push_back("cp_p_f");
        names.push_back("cp_n_f");
        names.push_back("sampler_gain");
        names.push_back("sampler_offset_v");
        names.push_back("track_tau_s");
        names.push_back("driver_tau_s");
        names.push_back("comp_offset_v");
        names.push_back("comp_noise_v");
        names.push_back("comp_t1mv_s");
        names.push_back("comp_tau_s");
        names.push_back("capture_budget_s");
        names.push_back("vref_v");
        names.push_back("vref_source_ohm");
        names.push_back("vref_decap_f");
        names.push_back("clock_period_s");
        names.push_back("temp_c");
        foreach (names[index]) begin
            key_name.push_back(names[index]);
            key_value.push_back(0.0);
            key_found.push_back(1'b0);
        end
    endtask

    function automatic int key_index(input string name);
        foreach (key_name[index])
            if (key_name[index] == name)
                return index;
        return -1;
    endfunction

    function automatic real key(input string name);
        return key_value[key_index(name)];
    endfunction

    function automatic bit blank(input byte character);
        return character == " " || character == "\t" || character == "\n" || character == "\r";
    endfunction

    function automatic string trimmed(input string text);
        int first, last;
        first = 0;
        last = text.len() - 1;
        while (first <= last && blank(text[first]))
            first++;
        while (last >= first && blank(text[last]))
            last--;
        if (first > last)
            return "";
        return text.substr(first, last);
    endfunction

    // Read `name = value` lines; anything else stops the run
    task automatic read_parameters(input string path);
        int file, line_number, equals, index, count;
        string line, name, text, rest;
        real value;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "parameter file %s cannot be opened", path);
        line_number = 0;
        while ($fgets(line, file) > 0) begin
            line_number++;
            for (int position = 0; position < line.len(); position++)
                if (line[position] == "#") begin
                    if (position == 0)
                        line = "";
                    else
                        line = line.substr(0, position - 1);
                    break;
                end
            line = trimmed(line);
            if (line.len() == 0)
                continue;
            equals = -1;
            for (int position = 0; position < line.len(); position++)
                if (line[position] == "=" && equals < 0)
                    equals = position;
            if (equals <= 0 || equals == line.len() - 1)
                $fatal(1, "%s:%0d: not a `name = value` line: %s", path, line_number, line);
            name = trimmed(line.substr(0, equals - 1));
            text = trimmed(line.substr(equals + 1, line.len() - 1));
            index = key_index(name);
            if (index < 0)
                $fatal(1, "%s:%0d: unknown parameter %s", path, line_number, name);
            if (key_found[index])
                $fatal(1, "%s:%0d: parameter %s given twice", path, line_number, name);
            count = $sscanf(text, "%f%s", value, rest);
            if (count != 1)
                $fatal(1, "%s:%0d: value of %s is not a number: %s", path, line_number, name, text);
            key_value[index] = value;
            key_found[index] = 1'b1;
        end
        $fclose(file);
        foreach (key_name[index])
            if (!key_found[index])
                $fatal(1, "%s: parameter %s is missing", path, key_name[index]);
    endtask

    task automatic take_parameters();
        for (int side = P; side <= N; side++)
            for (int plate = 0; plate < PLATES; plate++)
                cap[side][plate] = key(plate_key(side, plate));
        cap_term[P] = key("cap_p_term_f");
        cap_term[N] = key("cap_n_term_f");
        cap_parasitic[P] = key("cp_p_f");
        cap_parasitic[N] = key("cp_n_f");
        sampler_gain = key("sampler_gain");
        sampler_offset_v = key("sampler_offset_v");
        track_tau_s = key("track_tau_s");
        driver_tau_s = key("driver_tau_s");
        comp_offset_v = key("comp_offset_v");
        comp_noise_v = key("comp_noise_v");
        comp_t1mv_s = key("comp_t1mv_s");
        comp_tau_s = key("comp_tau_s");
        capture_budget_s = key("capture_budget_s");
        vref_v = key("vref_v");
        vref_source_ohm = key("vref_source_ohm");
        vref_decap_f = key("vref_decap_f");
        clock_period_s = key("clock_period_s");
        temp_c = key("temp_c");

        // Reject values the equations cannot take
        for (int side = P; side <= N; side++) begin
            for (int plate = 0; plate < PLATES; plate++)
                if (!(cap[side][plate] > 0.0))
                    $fatal(1, "%s must be positive", plate_key(side, plate));
            if (cap_term[side] < 0.0 || cap_parasitic[side] < 0.0)
                $fatal(1, "termination and C_p must not be negative");
        end
        if (!(clock_period_s > 0.0) || !(vref_v > 0.0) || !(comp_t1mv_s > 0.0))
            $fatal(1, "clock_period_s, vref_v and comp_t1mv_s must be positive");
        if (track_tau_s < 0.0 || driver_tau_s < 0.0 || comp_tau_s < 0.0 || comp_noise_v < 0.0)
            $fatal(1, "time constants and comparator noise must not be negative");
        if (capture_budget_s < 0.0 || capture_budget_s >= clock_period_s / 2.0)
            $fatal(1, "capture_budget_s must lie within half a clock period");
        if (vref_source_ohm < 0.0 || (vref_source_ohm > 0.0 && !(vref_decap_f > 0.0)))
            $fatal(1, "a reference source resistance needs a positive vref_decap_f");
        if (temp_c < -273.15)
            $fatal(1, "temp_c below absolute zero");
    endtask

    // ---------------------------------------------------------------- run settings

    string params_path, input_kind, levels_path, out_path, seed_name;
    bit    sine_input;
    real   amplitude_v, frequency_hz, settle_fraction;
    int    samples, noise_on, out_file;
    real   levels [$];

    task automatic read_levels(input string path);
        int file, line_number;
        string line, rest;
        real value;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "level file %s cannot be opened", path);
        line_number = 0;
        while ($fgets(line, file) > 0) begin
            line_number++;
            line = trimmed(line);
            if (line.len() == 0 || line[0] == "#")
                continue;
            if ($sscanf(line, "%f%s", value, rest) != 1)
                $fatal(1, "%s:%0d: not one input voltage: %s", path, line_number, line);
            levels.push_back(value);
        end
        $fclose(file);
        if (levels.size() == 0)
            $fatal(1, "level file %s holds no level", path);
    endtask

    // A seed reads NAME-NUMBER, for example sndr-1
    function automatic bit readable_seed(input string name);
        int dash;
        dash = -1;
        for (int index = 0; index < name.len(); index++)
            if (name[index] == "-")
                dash = index;
        if (dash <= 0 || dash == name.len() - 1)
            return 1'b0;
        for (int index = dash + 1; index < name.len(); index++)
            if (name[index] < "0" || name[index] > "9")
                return 1'b0;
        return 1'b1;
    endfunction

    task automatic read_settings();
        if (!$value$plusargs("params=%s", params_path))
            $fatal(1, "no +params=PATH");
        if (!$value$plusargs("out=%s", out_path))
            $fatal(1, "no +out=PATH");
        if (!$value$plusargs("noise=%d", noise_on))
            noise_on = 1;
        if (noise_on != 0 && noise_on != 1)
            $fatal(1, "+noise takes 0 or 1");
        if (!$value$plusargs("seed=%s", seed_name)) begin
            if (noise_on)
                $fatal(1, "noise is on and no +seed=NAME-NUMBER is given");
            seed_name = "quiet-0";
        end
        if (!readable_seed(seed_name))
            $fatal(1, "seed %s does not read NAME-NUMBER", seed_name);
        if (!$value$plusargs("settle_fraction=%f", settle_fraction))
            settle_fraction = 1.0;
        if (!(settle_fraction > 0.0) || settle_fraction > 1.0)
            $fatal(1, "+settle_fraction must lie in (0, 1]");
        if (!$value$plusargs("input=%s", input_kind))
            $fatal(1, "no +input=sine or +input=file");
        sine_input = input_kind == "sine";
        if (sine_input) begin
            if (!$value$plusargs("amplitude_v=%f", amplitude_v) || !$value$plusargs("frequency_hz=%f", frequency_hz))
                $fatal(1, "+input=sine needs +amplitude_v and +frequency_hz");
            if (!$value$plusargs("samples=%d", samples) || samples < 1)
                $fatal(1, "+input=sine needs +samples=N with N at least 1");
        end else if (input_kind == "file") begin
            if (!$value$plusargs("levels=%s", levels_path))
                $fatal(1, "+input=file needs +levels=PATH");
            read_levels(levels_path);
            samples = levels.size();
        end else
            $fatal(1, "unknown input %s", input_kind);
    endtask

    // ---------------------------------------------------------------- logic

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        comp_p = 1'b0;
    logic        comp_n = 1'b1;
    logic [31:0] trim_p, trim_n;
    logic        sample, track, conv, valid;
    logic [18:0] dac_p, dac_n;
    logic [9:0]  dout;

    sar_logic logic_core (
        .clk    (clk),
        .rst_n  (rst_n),
        .comp_p (comp_p),
        .comp_n (comp_n),
        .trim   (6'd32),
        .trim_p (trim_p),
        .trim_n (trim_n),
        .sample (sample),
        .track  (track),
        .conv   (conv),
        .dac_p  (dac_p),
        .dac_n  (dac_n),
        .dout   (dout),
        .valid  (valid)
    );

    gaussian_source sampler_noise_p ();
    gaussian_source sampler_noise_n ();
    gaussian_source comparator_noise ();

    bit started = 1'b0;

    // Conversions sampled, codes written and what each conversion met
    int         sampled, recorded, late_total, wrong_total, since_valid;
    int         decision_index, late_now, wrong_now;
    bit         capture_pending;
    real        record_input [$];
    int         record_code [$];
    int         record_ideal [$];
    int         record_late [$];
    int         record_wrong [$];
    logic [1:DECISIONS] record_decisions [$];
    bit         record_done [$];
    logic [1:DECISIONS] decisions_now;

    // Ideal conversion: capacitance at VREF while tracking, all of a side's capacitance
    // and the sampled charge against the ideal VREF
    real        ideal_rest [2];
    real        ideal_total [2];
    real        ideal_charge [2];

    // ---------------------------------------------------------------- input source

    real level_now;

    function automatic real source_difference(input real time_s);
        if (sine_input)
            return amplitude_v * $sin(2.0 * PI * frequency_hz * time_s);
        return level_now;
    endfunction

    function automatic real source(input int side, input real time_s);
        return COMMON_MODE_V + (side == P ? 0.5 : -0.5) * source_difference(time_s);
    endfunction

    // ---------------------------------------------------------------- reference network

    // VREF is an ideal source behind vref_source_ohm into vref_decap_f. Each switching
    // event takes its charge from the decoupling at once, because the drivers settle
    // about a hundred times faster than the RC recovers.
    real reference_level, reference_time, reference_charge, reference_start;

    function automatic real reference_voltage(input real time_s);
        real constant;
        constant = vref_source_ohm * vref_decap_f;
        if (constant <= 0.0)
            return vref_v;
        return vref_v + (reference_level - vref_v) * $exp(-(time_s - reference_time) / constant);
    endfunction

    task automatic reference_draw(input real charge, input real time_s);
        reference_level = reference_voltage(time_s);
        if (vref_source_ohm > 0.0)
            reference_level = reference_level - charge / vref_decap_f;
        reference_time = time_s;
        reference_charge = reference_charge + charge;
    endtask

    // ---------------------------------------------------------------- array and drivers

    // A driven plate settles from its value at the switching instant towards VSS or the
    // present VREF: v_i(t) = L_i VREF(t) + e_i exp(-(t - t_i)/driver_tau_s).
    // A floating plate (the step-6 pair while TRACK is high) keeps its charge q_i against
    // the top plate and drops out of the top-plate node.
    real plate_error [2][PLATES];
    real plate_time [2][PLATES];
    real plate_charge [2][PLATES];

    // Sums over the driven plates of each side, kept as the plates switch:
    // C_node = C_p + C_term + sum C_i, C_ref = sum C_i L_i, tail = sum C_i e_i exp(-(t - t_i)/tau)
    real node_cap [2];
    real reference_cap [2];
    real tail [2];
    real tail_time [2];
    real top_charge [2];
    bit  top_tracking;

    function automatic bit pair_plate(input int plate);
        return plate == PAIR_A || plate == PAIR_B;
    endfunction

    function automatic real decay(input real elapsed_s);
        return driver_tau_s > 0.0 ? $exp(-elapsed_s / driver_tau_s) : 0.0;
    endfunction

    // Floating top plate from its charge: V_top = (Q + C_ref VREF(t) + tail(t)) / C_node
    // scale below 1 shortens the time the plates have had since the last switching.
    function automatic real top_voltage(input int side, input real time_s, input real scale, input bit settled);
        real total;
        total = top_charge[side] + reference_cap[side] * reference_voltage(time_s);
        if (!settled)
            total = total + tail[side] * decay((time_s - tail_time[side]) * scale);
        return total / node_cap[side];
    endfunction

    // Switch the plates to the logic's controls and draw their charge from VREF
    // The charge is counted between settled states, so a step taken before the previous
    // one settled is not counted twice. Only the plates whose control or drive changed
    // are visited.
    real         present [2][PLATES];
    real         step [2][PLATES];
    logic [18:0] level_bits [2];
    logic [18:0] driven_bits [2];
    int          visited [2][PLATES];
    int          visits [2];

    task automatic switch_array(input real time_s);
        real         top_now, moved, charge, reference_before, reference_after;
        logic [18:0] controls, driven, remaining;
        int          plate;
        if ($isunknown(dac_p) || $isunknown(dac_n) || $isunknown(track))
            $fatal(1, "DAC controls or TRACK unknown at %g s", time_s);
        reference_before = reference_voltage(time_s);
        charge = 0.0;
        for (int side = P; side <= N; side++) begin
            controls = side == P ? dac_p : dac_n;
            driven = '1;
            driven[PAIR_A] = !track;
            driven[PAIR_B] = !track;
            remaining = (driven ^ driven_bits[side]) | ((controls ^ level_bits[side]) & driven);
            visits[side] = 0;
            if (remaining == '0)
                continue;
            top_now = top_tracking ? 0.0 : top_voltage(side, time_s, 1.0, 1'b0);
            tail[side] = tail[side] * decay(time_s - tail_time[side]);
            tail_time[side] = time_s;
            moved = 0.0;
            while (remaining != '0) begin
                plate = $clog2(remaining & ~(remaining - 19'd1));
                remaining[plate] = 1'b0;
                visited[side][visits[side]] = plate;
                visits[side]++;
                if (driven_bits[side][plate]) begin
                    present[side][plate] = level_bits[side][plate] * reference_before
                        + plate_error[side][plate] * decay(time_s - plate_time[side][plate]);
                    tail[side] = tail[side] - cap[side][plate] * (present[side][plate] - level_bits[side][plate] * reference_before);
                    node_cap[side] = node_cap[side] - cap[side][plate];
                    reference_cap[side] = reference_cap[side] - cap[side][plate] * level_bits[side][plate];
                end else begin
                    present[side][plate] = top_now + plate_charge[side][plate] / cap[side][plate];
                    top_charge[side] = top_charge[side] - plate_charge[side][plate];
                end

                // Detach: the plate keeps q_i = C_i (V_i - V_top)
                if (!driven[plate]) begin
                    plate_charge[side][plate] = cap[side][plate] * (present[side][plate] - top_now);
                    top_charge[side] = top_charge[side] + plate_charge[side][plate];
                    step[side][plate] = 0.0;
                end else begin
                    step[side][plate] = controls[plate] * reference_before
                        - (driven_bits[side][plate] ? level_bits[side][plate] * reference_before : present[side][plate]);
                    node_cap[side] = node_cap[side] + cap[side][plate];
                    reference_cap[side] = reference_cap[side] + cap[side][plate] * controls[plate];
                    moved = moved + cap[side][plate] * step[side][plate];
                end
                level_bits[side][plate] = controls[plate];
                driven_bits[side][plate] = driven[plate];
            end

            // Charge into the plates at VREF: sum C_i (dV_i - dV_top)
            moved = top_tracking ? 0.0 : moved / node_cap[side];
            charge = charge - reference_cap[side] * moved;
            for (int visit = 0; visit < visits[side]; visit++) begin
                plate = visited[side][visit];
                if (driven[plate] && controls[plate])
                    charge = charge + cap[side][plate] * step[side][plate];
            end
        end
        reference_draw(charge, time_s);

        // Each switched plate starts its own settling from where it stood
        reference_after = reference_voltage(time_s);
        for (int side = P; side <= N; side++)
            for (int visit = 0; visit < visits[side]; visit++) begin
                plate = visited[side][visit];
                if (driven_bits[side][plate]) begin
                    plate_error[side][plate] = present[side][plate] - level_bits[side][plate] * reference_after;
                    plate_time[side][plate] = time_s;
                    tail[side] = tail[side] + cap[side][plate] * plate_error[side][plate];
                end
            end
    endtask

    task automatic start_array(input real time_s);
        top_tracking = 1'b0;
        for (int side = P; side <= N; side++) begin
            level_bits[side] = side == P ? dac_p : dac_n;
            driven_bits[side] = '1;
            driven_bits[side][PAIR_A] = !track;
            driven_bits[side][PAIR_B] = !track;
            top_charge[side] = 0.0;
            node_cap[side] = cap_term[side] + cap_parasitic[side];
            reference_cap[side] = 0.0;
            tail[side] = 0.0;
            tail_time[side] = time_s;
            for (int plate = 0; plate < PLATES; plate++) begin
                plate_error[side][plate] = 0.0;
                plate_time[side][plate] = time_s;
                plate_charge[side][plate] = 0.0;
                if (driven_bits[side][plate]) begin
                    node_cap[side] = node_cap[side] + cap[side][plate];
                    reference_cap[side] = reference_cap[side] + cap[side][plate] * level_bits[side][plate];
                end
            end
        end
    endtask

    // Wait out the logic's delta cycles, so that a control is switched once per edge
    always @(dac_p, dac_n, track)
        if (started) begin : controls_changed
            real time_s;
            time_s = $realtime;
            #(1e-15);
            switch_array(time_s);
        end

    // ---------------------------------------------------------------- sampler

    real track_start_s;
    real track_start_v [2];
    real held [2];

    // First-order lag of the top plate behind its source from the start of tracking:
    // v(t) = u_ss(t) + (v(t0) - u_ss(t0)) exp(-(t - t0)/tau), with u_ss the lag's steady
    // response, the level itself for a file input and for a sine the sine through
    // 1/sqrt(1 + (w tau)^2) and delayed by atan(w tau).
    function automatic real steady_track(input int side, input real time_s);
        real omega;
        if (!sine_input)
            return source(side, time_s);
        omega = 2.0 * PI * frequency_hz;
        return COMMON_MODE_V + (side == P ? 0.5 : -0.5) * amplitude_v / $sqrt(1.0 + (omega * track_tau_s) ** 2)
               * $sin(omega * time_s - $atan(omega * track_tau_s));
    endfunction

    function automatic real tracked(input int side, input real from_s, input real to_s, input real from_v);
        if (track_tau_s <= 0.0)
            return source(side, to_s);
        return steady_track(side, to_s) + (from_v - steady_track(side, from_s)) * $exp(-(to_s - from_s) / track_tau_s);
    endfunction

    // kT/C of the capacitance on one top plate while tracking (the shorted pair adds none)
    real thermal_sigma [2];

    task automatic start_sampler();
        real capacitance;
        for (int side = P; side <= N; side++) begin
            capacitance = cap_term[side] + cap_parasitic[side];
            for (int plate = 0; plate < PLATES; plate++)
                if (!pair_plate(plate))
                    capacitance = capacitance + cap[side][plate];
            thermal_sigma[side] = $sqrt(BOLTZMANN * (temp_c + 273.15) / capacitance);
        end
    endtask

    // SAMPLE rises: the switch drives the top plate and the pair is shorted to it
    always @(posedge sample)
        if (started) begin : track_begin
            real time_s, charge;
            time_s = $realtime;
            if (!sine_input)
                level_now = levels[sampled < levels.size() ? sampled : levels.size() - 1];
            charge = 0.0;
            for (int side = P; side <= N; side++) begin
                track_start_v[side] = top_voltage(side, time_s, 1.0, 1'b0);
                charge = charge - reference_cap[side] * (source(side, time_s) - track_start_v[side]);
                for (int plate = 0; plate < PLATES; plate++)
                    if (!driven_bits[side][plate])
                        plate_charge[side][plate] = 0.0;
            end
            reference_draw(charge, time_s);
            track_start_s = time_s;
            top_tracking = 1'b1;
        end

    // SAMPLE falls: the sampling instant
    always @(negedge sample)
        if (started && top_tracking) begin : track_end
            real time_s, charge, lagged [2], difference, middle;
            time_s = $realtime;
            charge = 0.0;
            for (int side = P; side <= N; side++) begin
                lagged[side] = tracked(side, track_start_s, time_s, track_start_v[side]);
                charge = charge - reference_cap[side] * (lagged[side] - source(side, track_start_s));
            end
            difference = sampler_gain * (lagged[P] - lagged[N]) + sampler_offset_v;
            middle = (lagged[P] + lagged[N]) / 2.0;
            held[P] = middle + difference / 2.0;
            held[N] = middle - difference / 2.0;
            if (noise_on) begin
                held[P] = held[P] + thermal_sigma[P] * sampler_noise_p.normal();
                held[N] = held[N] + thermal_sigma[N] * sampler_noise_n.normal();
            end
            reference_draw(charge, time_s);

            // Top-plate charge: Q = C_node V_held - C_ref VREF - tail, pair floating with no charge
            top_tracking = 1'b0;
            for (int side = P; side <= N; side++) begin
                tail[side] = tail[side] * decay(time_s - tail_time[side]);
                tail_time[side] = time_s;
                top_charge[side] = node_cap[side] * held[side] - reference_cap[side] * reference_voltage(time_s) - tail[side];
                ideal_charge[side] = node_cap[side] * held[side] - reference_cap[side] * vref_v;
            end
            begin_conversion(source_difference(time_s));
        end

    // ---------------------------------------------------------------- comparator

    // Decision delay against overdrive: t(v) = t_1mV + tau ln(1 mV / |v|). A decision
    // that is not visible at the capture edge, budget_s before CLKC falls, leaves the
    // SR latch on the previous decision, which it holds through reset. One that
    // finishes before CLKC falls still reaches the latch after the capture.
    function automatic real regeneration_time(input real overdrive);
        real delay;
        if (overdrive == 0.0)
            return NEVER_S;
        delay = comp_t1mv_s + comp_tau_s * $ln(ONE_MILLIVOLT / (overdrive < 0.0 ? -overdrive : overdrive));
        return delay < 0.0 ? 0.0 : delay;
    endfunction

    // CLKC rises: decide on the top plates as they stand
    // comp_offset_v is the trip point referred to the top plates, and comp_noise_v the
    // rms noise that the comparator's .noise run estimates, drawn afresh for every decision.
    always @(posedge clk)
        if (started && conv === 1'b1) begin : decide
            real time_s, scale, residue, overdrive, delay, half;
            bit  higher;
            time_s = $realtime;
            half = clock_period_s / 2.0;
            decision_index++;
            scale = decision_index <= REDUNDANT ? settle_fraction : 1.0;
            residue = top_voltage(P, time_s, scale, 1'b0) - top_voltage(N, time_s, scale, 1'b0);
            overdrive = residue - comp_offset_v;
            if (noise_on)
                overdrive = overdrive + comp_noise_v * comparator_noise.normal();
            higher = overdrive > 0.0;
            delay = regeneration_time(overdrive);
            if (delay < half) begin
                comp_p <= #(delay + capture_budget_s) higher;
                comp_n <= #(delay + capture_budget_s) !higher;
            end
            if (delay + capture_budget_s >= half)
                late_now++;
            if (decision_index <= REDUNDANT
                && higher != (top_voltage(P, time_s, 1.0, 1'b1) - top_voltage(N, time_s, 1.0, 1'b1) - comp_offset_v > 0.0))
                wrong_now++;
            capture_pending = 1'b1;
        end

    // ---------------------------------------------------------------- ideal conversion

    // The same array and sampled charge with settled plates, the ideal VREF and an ideal comparator
    // Every step rests with half a at VREF and half b at VSS. The higher side takes its
    // half a to VSS and the lower side its half b to VREF; the step-10 unit goes to VSS
    // on the higher side only.
    task automatic start_ideal();
        for (int side = P; side <= N; side++) begin
            ideal_rest[side] = cap[side][PLATES - 1];
            ideal_total[side] = cap_term[side] + cap_parasitic[side];
            for (int plate = 0; plate < PLATES; plate++) begin
                ideal_total[side] = ideal_total[side] + cap[side][plate];
                if (plate % 2 == 0 && plate < PLATES - 1)
                    ideal_rest[side] = ideal_rest[side] + cap[side][plate];
            end
        end
    endtask

    function automatic int ideal_code();
        real at_reference [2];
        int  code, low, high;
        bit  higher;
        at_reference[P] = ideal_rest[P];
        at_reference[N] = ideal_rest[N];
        code = 0;
        for (int decision = 0; decision < DECISIONS; decision++) begin
            higher = (ideal_charge[P] + at_reference[P] * vref_v) / ideal_total[P]
                     > (ideal_charge[N] + at_reference[N] * vref_v) / ideal_total[N];
            if (higher)
                code = code + weight(decision);
            high = higher ? P : N;
            low = higher ? N : P;
            if (decision < STEPS - 1) begin
                at_reference[high] = at_reference[high] - cap[high][2 * decision];
                at_reference[low] = at_reference[low] + cap[low][2 * decision + 1];
            end else if (decision == STEPS - 1) begin
                at_reference[high] = at_reference[high] - cap[high][PLATES - 1];
            end
        end
        return code;
    endfunction

    // ---------------------------------------------------------------- conversions and record

    task automatic begin_conversion(input real input_v);
        if (decision_index != 0 && decision_index != DECISIONS)
            $fatal(1, "conversion %0d ended after %0d decisions", sampled - 1, decision_index);
        record_input.push_back(input_v);
        record_ideal.push_back(ideal_code());
        record_late.push_back(0);
        record_wrong.push_back(0);
        record_decisions.push_back('0);
        record_done.push_back(1'b0);
        decision_index = 0;
        late_now = 0;
        wrong_now = 0;
        decisions_now = 'x;
        sampled++;
    endtask

    // Falling edge: the logic captures the latch as it stands
    always @(negedge clk)
        if (started && capture_pending) begin
            capture_pending = 1'b0;
            if (decision_index > DECISIONS)
                $fatal(1, "conversion %0d: more than %0d decisions", sampled - 1, DECISIONS);
            decisions_now[decision_index] = comp_p;
            if (decision_index == DECISIONS) begin
                record_decisions[sampled - 1] = decisions_now;
                record_done[sampled - 1] = 1'b1;
                record_late[sampled - 1] = late_now;
                record_wrong[sampled - 1] = wrong_now;
                late_total = late_total + late_now;
                wrong_total = wrong_total + wrong_now;
            end
        end

    // VALID: write the code of the oldest finished conversion
    always @(negedge clk)
        if (started && valid === 1'b1) begin
            if (recorded >= sampled || !record_done[recorded])
                $fatal(1, "VALID with no finished conversion to report");
            if ($isunknown(dout))
                $fatal(1, "DOUT unknown at VALID");
            record_code.push_back(dout);
            $fdisplay(out_file, "%0d %.9e %b %0d %0d %0d", dout, record_input[recorded], record_decisions[recorded],
                      record_ideal[recorded], record_late[recorded], record_wrong[recorded]);
            recorded++;
            since_valid = 0;
            if (recorded == samples)
                finish_run();
        end

    always @(posedge clk)
        if (started) begin
            since_valid++;
            if (since_valid > 64)
                $fatal(1, "no VALID for 64 cycles after %0d codes", recorded);
        end

    task automatic finish_run();
        real elapsed;
        $fclose(out_file);
        elapsed = $realtime - reference_start;
        $display("conversions = %0d", recorded);
        $display("late_decisions = %0d", late_total);
        $display("wrong_redundant_decisions = %0d", wrong_total);
        $display("reference_current_ua = %.4f", reference_charge / elapsed * 1e6);
        $finish;
    endtask

    // ---------------------------------------------------------------- clock and reset

    initial begin
        list_keys();
        read_settings();
        read_parameters(params_path);
        take_parameters();
        start_ideal();
        start_sampler();
        sampler_noise_p.start({seed_name, "/sampler_p"});
        sampler_noise_n.start({seed_name, "/sampler_n"});
        comparator_noise.start({seed_name, "/comparator"});
        out_file = $fopen(out_path, "w");
        if (out_file == 0)
            $fatal(1, "record %s cannot be written", out_path);
        $fdisplay(out_file, "# code input_v decisions ideal_code late_decisions wrong_redundant_decisions");
        $display("model: %0d conversions, input %s, seed %s, noise %0d, settle fraction %g",
                 samples, input_kind, seed_name, noise_on, settle_fraction);

        // Release reset away from a clock edge once the logic's outputs are defined
        fork
            forever #(clock_period_s / 2.0) clk = ~clk;
            begin
                #(2.3 * clock_period_s);
                rst_n = 1'b1;
                reference_level = vref_v;
                reference_time = $realtime;
                reference_start = $realtime;
                reference_charge = 0.0;
                start_array($realtime);
                started = 1'b1;
            end
        join
    end

endmodule
