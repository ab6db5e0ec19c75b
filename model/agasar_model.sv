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
    real cap_coupling;
    real bottom_rise [STEPS];
    real bottom_fall [STEPS];
    real sampler_gain, sampler_offset_v, track_tau_s, driver_tau_s, control_delay_s;
    real comp_offset_v, comp_skew_v, comp_noise_v, comp_t1mv_s, comp_tau_s, capture_budget_s;
    real array_mean_f;
    real vref_v, vref_source_ohm, vref_decap_f, vref_leak_a, clock_period_s, temp_c;

    function automatic string plate_key(input int side, input int plate);
        string prefix;
        prefix = side == P ? "cap_p_" : "cap_n_";
        if (plate == PLATES - 1)
            return $sformatf("%s%0d_f", prefix, STEPS);
        return $sformatf("%s%0d%s_f", prefix, plate / 2 + 1, plate % 2 == 1 ? "b" : "a");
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
        names.push_back("cp_pn_f");
        for (int number = 1; number <= STEPS; number++) begin
            names.push_back($sformatf("bottom_rise_%0d_f", number));
            names.push_back($sformatf("bottom_fall_%0d_f", number));
        end
        names.push_back("sampler_gain");
        names.push_back("sampler_offset_v");
        names.push_back("track_tau_s");
        names.push_back("driver_tau_s");
        names.push_back("control_delay_s");
        names.push_back("comp_offset_v");
        names.push_back("comp_skew_v");
        names.push_back("comp_noise_v");
        names.push_back("comp_t1mv_s");
        names.push_back("comp_tau_s");
        names.push_back("capture_budget_s");
        names.push_back("vref_v");
        names.push_back("vref_source_ohm");
        names.push_back("vref_decap_f");
        names.push_back("vref_leak_a");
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

    function automatic bit digit(input byte character);
        return character >= "0" && character <= "9";
    endfunction

    // A decimal number that fills the text, such as 27, -0.5, .25 or 4.1e-15
    // The form is checked here rather than by the count that $sscanf returns, because
    // Icarus and Verilator count a conversion that reaches the end of the text differently.
    function automatic bit decimal(input string text);
        int position, mantissa, exponent;
        position = 0;
        mantissa = 0;
        exponent = 0;
        if (position < text.len() && (text[position] == "+" || text[position] == "-"))
            position++;
        while (position < text.len() && digit(text[position])) begin
            position++;
            mantissa++;
        end
        if (position < text.len() && text[position] == ".") begin
            position++;
            while (position < text.len() && digit(text[position])) begin
                position++;
                mantissa++;
            end
        end
        if (mantissa == 0)
            return 1'b0;
        if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
            position++;
            if (position < text.len() && (text[position] == "+" || text[position] == "-"))
                position++;
            while (position < text.len() && digit(text[position])) begin
                position++;
                exponent++;
            end
            if (exponent == 0)
                return 1'b0;
        end
        return position == text.len();
    endfunction

    // Read `name = value` lines; anything else stops the run
    task automatic read_parameters(input string path);
        int file, line_number, equals, index;
        string line, name, text;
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
            if (!decimal(text))
                $fatal(1, "%s:%0d: value of %s is not a number: %s", path, line_number, name, text);
            key_value[index] = text.atoreal();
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
        array_mean_f = 0.0;
        for (int side = P; side <= N; side++)
            for (int plate = 0; plate < PLATES; plate++)
                array_mean_f = array_mean_f + cap[side][plate] / 2.0;
        cap_term[P] = key("cap_p_term_f");
        cap_term[N] = key("cap_n_term_f");
        cap_parasitic[P] = key("cp_p_f");
        cap_parasitic[N] = key("cp_n_f");
        cap_coupling = key("cp_pn_f");
        for (int number = 1; number <= STEPS; number++) begin
            bottom_rise[number - 1] = key($sformatf("bottom_rise_%0d_f", number));
            bottom_fall[number - 1] = key($sformatf("bottom_fall_%0d_f", number));
        end
        sampler_gain = key("sampler_gain");
        sampler_offset_v = key("sampler_offset_v");
        track_tau_s = key("track_tau_s");
        driver_tau_s = key("driver_tau_s");
        control_delay_s = key("control_delay_s");
        comp_offset_v = key("comp_offset_v");
        comp_skew_v = key("comp_skew_v");
        comp_noise_v = key("comp_noise_v");
        comp_t1mv_s = key("comp_t1mv_s");
        comp_tau_s = key("comp_tau_s");
        capture_budget_s = key("capture_budget_s");
        vref_v = key("vref_v");
        vref_source_ohm = key("vref_source_ohm");
        vref_decap_f = key("vref_decap_f");
        vref_leak_a = key("vref_leak_a");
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
        if (cap_coupling < 0.0 || cap_coupling >= cap_parasitic[P] || cap_coupling >= cap_parasitic[N])
            $fatal(1, "cp_pn_f must not be negative and must lie within each side's C_p");
        for (int number = 0; number < STEPS; number++)
            if (bottom_rise[number] < 0.0 || bottom_rise[number] + bottom_fall[number] < 0.0)
                $fatal(1, "a bottom plate's rise and its rise and fall together must not give VREF charge");
        if (!(clock_period_s > 0.0) || !(vref_v > 0.0) || !(comp_t1mv_s > 0.0))
            $fatal(1, "clock_period_s, vref_v and comp_t1mv_s must be positive");
        if (track_tau_s < 0.0 || driver_tau_s < 0.0 || comp_tau_s < 0.0 || comp_noise_v < 0.0)
            $fatal(1, "time constants and comparator noise must not be negative");
        if (capture_budget_s < 0.0 || capture_budget_s >= clock_period_s / 2.0)
            $fatal(1, "capture_budget_s must lie within half a clock period");
        if (control_delay_s < 0.0 || control_delay_s >= clock_period_s / 2.0 - 1e-12)
            $fatal(1, "control_delay_s must lie within half a clock period");
        if (vref_source_ohm < 0.0 || (vref_source_ohm > 0.0 && !(vref_decap_f > 0.0)))
            $fatal(1, "a reference source resistance needs a positive vref_decap_f");
        if (vref_leak_a < 0.0 || vref_source_ohm * vref_leak_a >= vref_v)
            $fatal(1, "vref_leak_a must not be negative and must leave VREF above zero");
        if (temp_c < -273.15)
            $fatal(1, "temp_c below absolute zero");
    endtask

    // ---------------------------------------------------------------- run settings

    string params_path, input_kind, levels_path, offsets_path, out_path, seed_name;
    bit    sine_input;
    real   amplitude_v, frequency_hz, omega, settle_fraction;
    int    samples, noise_on, out_file, hold_decision;
    real   levels [$];
    real   trip_offsets [$];
    real   column [$];

    // Read one number a line into column, for example the input level of each conversion
    task automatic read_column(input string path, input string what);
        int file, line_number;
        string line;
        column.delete();
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "%s file %s cannot be opened", what, path);
        line_number = 0;
        while ($fgets(line, file) > 0) begin
            line_number++;
            line = trimmed(line);
            if (line.len() == 0 || line[0] == "#")
                continue;
            if (!decimal(line))
                $fatal(1, "%s:%0d: not one %s: %s", path, line_number, what, line);
            column.push_back(line.atoreal());
        end
        $fclose(file);
        if (column.size() == 0)
            $fatal(1, "%s file %s holds no value", what, path);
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
            if (noise_on == 1)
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

            // Keep the angular frequency in one variable, because Verilator would otherwise
            // regroup 2 pi f t as 2 pi (f t) and round the phase differently from Icarus.
            omega = 2.0 * PI * frequency_hz;
        end else if (input_kind == "file") begin
            if (!$value$plusargs("levels=%s", levels_path))
                $fatal(1, "+input=file needs +levels=PATH");
            read_column(levels_path, "input voltage");
            foreach (column[index])
                levels.push_back(column[index]);
            samples = levels.size();
        end else
            $fatal(1, "unknown input %s", input_kind);

        // Trip point of each conversion on top of comp_offset_v, as a trim search sets it
        if ($value$plusargs("offsets=%s", offsets_path)) begin
            read_column(offsets_path, "comparator offset");
            foreach (column[index])
                trip_offsets.push_back(column[index]);
            if (trip_offsets.size() != samples)
                $fatal(1, "%0d comparator offsets for %0d conversions", trip_offsets.size(), samples);
        end

        // Decoupling taken off the VREF pin from this decision to the capture of the last
        if (!$value$plusargs("vref_hold_decision=%d", hold_decision))
            hold_decision = 0;
        if (hold_decision < 0 || hold_decision > DECISIONS)
            $fatal(1, "+vref_hold_decision takes 0 (never) or a decision from 1 to %0d", DECISIONS);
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

    real level_now, trip_now;

    function automatic real source_difference(input real time_s);
        if (sine_input)
            return amplitude_v * $sin(omega * time_s);
        return level_now;
    endfunction

    function automatic real source(input int side, input real time_s);
        return COMMON_MODE_V + (side == P ? 0.5 : -0.5) * source_difference(time_s);
    endfunction

    // ---------------------------------------------------------------- reference network

    // VREF is an ideal source behind vref_source_ohm into vref_decap_f, which leaks
    // vref_leak_a, so it rests at vref_v - R I_leak. Each switching event takes its charge
    // from the decoupling at once, because the drivers settle about a hundred times faster
    // than the RC recovers.
    // While the decoupling is held off the pin, it only gives charge and leaks, and does not recover.
    real reference_level, reference_time, reference_charge, reference_start;
    bit  reference_held;

    function automatic real reference_rest();
        return vref_v - vref_source_ohm * vref_leak_a;
    endfunction

    function automatic real reference_voltage(input real time_s);
        real constant;
        constant = vref_source_ohm * vref_decap_f;
        if (constant <= 0.0)
            return vref_v;
        if (reference_held)
            return reference_level - vref_leak_a * (time_s - reference_time) / vref_decap_f;
        return reference_rest() + (reference_level - reference_rest()) * $exp(-(time_s - reference_time) / constant);
    endfunction

    task automatic reference_hold(input bit hold, input real time_s);
        reference_level = reference_voltage(time_s);
        reference_time = time_s;
        reference_held = hold;
    endtask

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

    // Floating top plates from their charges: A = Q + C_ref VREF(t) + tail(t) on each side,
    // with C_node V_P - C_pn V_N = A_P and C_node V_N - C_pn V_P = A_N.
    // C_node holds C_pn once, as the array run measures it with the other plate held, and
    // the plates moving apart in the converter see it twice.
    // scale below 1 shortens the time the plates have had since the last switching.
    function automatic real side_sum(input int side, input real reference, input real time_s, input real scale,
                                     input bit settled);
        real total;
        total = top_charge[side] + reference_cap[side] * reference;
        if (!settled)
            total = total + tail[side] * decay((time_s - tail_time[side]) * scale);
        return total;
    endfunction

    function automatic real coupled(input real own, input real other, input real own_cap, input real other_cap);
        return (other_cap * own + cap_coupling * other) / (own_cap * other_cap - cap_coupling * cap_coupling);
    endfunction

    // V_P - V_N of the two sides' sums A_P and A_N
    function automatic real difference(input real sum_p, input real sum_n);
        return ((node_cap[N] - cap_coupling) * sum_p - (node_cap[P] - cap_coupling) * sum_n)
               / (node_cap[P] * node_cap[N] - cap_coupling * cap_coupling);
    endfunction

    function automatic real top_voltage(input int side, input real time_s, input real scale, input bit settled);
        real reference;
        reference = reference_voltage(time_s);
        return coupled(side_sum(side, reference, time_s, scale, settled), side_sum(1 - side, reference, time_s, scale, settled),
                       node_cap[side], node_cap[1 - side]);
    endfunction

    // V_P - V_N, with VREF taken once, as the decisions need it
    function automatic real top_difference(input real time_s, input real scale, input bit settled);
        real reference;
        reference = reference_voltage(time_s);
        return difference(side_sum(P, reference, time_s, scale, settled), side_sum(N, reference, time_s, scale, settled));
    endfunction

    // Step number of a plate, 1 to 10
    function automatic int plate_step(input int plate);
        return plate == PLATES - 1 ? STEPS : plate / 2 + 1;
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
        real         top_now [2], moved [2], charge, reference_before, reference_after, shift;
        logic [18:0] controls, driven, remaining;
        int          plate;
        if ($isunknown(dac_p) || $isunknown(dac_n) || $isunknown(track))
            $fatal(1, "DAC controls or TRACK unknown at %g s", time_s);
        reference_before = reference_voltage(time_s);
        charge = 0.0;
        for (int side = P; side <= N; side++) begin
            top_now[side] = top_tracking ? 0.0 : top_voltage(side, time_s, 1.0, 1'b0);
            moved[side] = 0.0;
        end
        for (int side = P; side <= N; side++) begin
            controls = side == P ? dac_p : dac_n;
            driven = '1;
            driven[PAIR_A] = !track;
            driven[PAIR_B] = !track;
            remaining = (driven ^ driven_bits[side]) | ((controls ^ level_bits[side]) & driven);
            visits[side] = 0;
            if (remaining == '0)
                continue;
            tail[side] = tail[side] * decay(time_s - tail_time[side]);
            tail_time[side] = time_s;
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
                    present[side][plate] = top_now[side] + plate_charge[side][plate] / cap[side][plate];
                    top_charge[side] = top_charge[side] - plate_charge[side][plate];
                end

                // Detach: the plate keeps q_i = C_i (V_i - V_top)
                if (!driven[plate]) begin
                    plate_charge[side][plate] = cap[side][plate] * (present[side][plate] - top_now[side]);
                    top_charge[side] = top_charge[side] + plate_charge[side][plate];
                    step[side][plate] = 0.0;
                end else begin
                    step[side][plate] = controls[plate] * reference_before
                        - (driven_bits[side][plate] ? level_bits[side][plate] * reference_before : present[side][plate]);
                    node_cap[side] = node_cap[side] + cap[side][plate];
                    reference_cap[side] = reference_cap[side] + cap[side][plate] * controls[plate];
                    moved[side] = moved[side] + cap[side][plate] * step[side][plate];
                end
                level_bits[side][plate] = controls[plate];
                driven_bits[side][plate] = driven[plate];
            end

            // Charge into the plates at VREF, sum C_i dV_i, and into each driven plate's own
            // load (wiring, drain junctions, crossover), which a rising plate draws through its
            // PMOS, while a falling one draws or gives back a little through the PMOS's overlap
            for (int visit = 0; visit < visits[side]; visit++) begin
                plate = visited[side][visit];
                if (driven[plate] && controls[plate])
                    charge = charge + cap[side][plate] * step[side][plate];
                if (driven[plate])
                    charge = charge + (step[side][plate] > 0.0 ? bottom_rise[plate_step(plate) - 1] * step[side][plate]
                                                              : -bottom_fall[plate_step(plate) - 1] * step[side][plate]);
            end
        end

        // Less the top plates' own move under the plates at VREF, sum C_i dV_top
        if (!top_tracking)
            for (int side = P; side <= N; side++) begin
                shift = coupled(moved[side], moved[1 - side], node_cap[side], node_cap[1 - side]);
                charge = charge - reference_cap[side] * shift;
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

    // Switch the plates control_delay_s after the clock edge
    // The wait also lets the logic's delta cycles settle, so that a control is switched
    // once per edge. Controls change at most once per half cycle, and the delay is held
    // below that, so no change is missed while waiting.
    always @(dac_p, dac_n, track)
        if (started) begin : controls_changed
            real time_s;
            time_s = $realtime + control_delay_s;
            #(control_delay_s > 0.0 ? control_delay_s : 1e-15);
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
        if (!sine_input)
            return source(side, time_s);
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
            if (trip_offsets.size() > 0)
                trip_now = trip_offsets[sampled < trip_offsets.size() ? sampled : trip_offsets.size() - 1];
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
            if (noise_on == 1) begin
                held[P] = held[P] + thermal_sigma[P] * sampler_noise_p.normal();
                held[N] = held[N] + thermal_sigma[N] * sampler_noise_n.normal();
            end
            reference_draw(charge, time_s);

            // Top-plate charge: Q = C_node V_held - C_ref VREF - tail, pair floating with no charge
            top_tracking = 1'b0;
            for (int side = P; side <= N; side++) begin
                tail[side] = tail[side] * decay(time_s - tail_time[side]);
                tail_time[side] = time_s;
                top_charge[side] = node_cap[side] * held[side] - cap_coupling * held[1 - side]
                                   - reference_cap[side] * reference_voltage(time_s) - tail[side];
                ideal_charge[side] = node_cap[side] * held[side] - cap_coupling * held[1 - side] - reference_cap[side] * vref_v;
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

    // Top-plate difference of one LSB, a unit on one side
    function automatic real top_lsb_v();
        return vref_v * (cap[P][PLATES - 1] / ideal_total[P] + cap[N][PLATES - 1] / ideal_total[N]) / 2.0;
    endfunction

    // Plate settling left at decisions 5 to 11, and VREF at each decision
    real plate_error_max_lsb, plate_error_square_sum;
    int  plate_error_count, plate_error_decision;
    real reference_at [1:DECISIONS];
    real climb_sum, climb_largest, level_sum;
    int  climb_count;

    // The error is the settling tail of each top plate, solved through their coupling as the residue is
    task automatic count_plate_error(input real time_s);
        real error;
        error = difference(tail[P] * decay(time_s - tail_time[P]), tail[N] * decay(time_s - tail_time[N])) / top_lsb_v();
        error = error < 0.0 ? -error : error;
        if (error > plate_error_max_lsb) begin
            plate_error_max_lsb = error;
            plate_error_decision = decision_index;
        end
        plate_error_square_sum = plate_error_square_sum + error * error;
        plate_error_count++;
    endtask

    task automatic count_reference_climb();
        real climb;
        climb = reference_at[DECISIONS] - reference_at[REDUNDANT + 1];
        climb_sum = climb_sum + climb;
        if ((climb < 0.0 ? -climb : climb) > (climb_largest < 0.0 ? -climb_largest : climb_largest))
            climb_largest = climb;
        for (int decision = REDUNDANT + 1; decision <= DECISIONS; decision++)
            level_sum = level_sum + reference_at[decision];
        climb_count++;
    endtask

    // Trip point on the top plates. comp_offset_v holds with the bottom plates split evenly between VREF
    // and VSS. The comparator's kick at CLKC's rise moves a floating top plate further the more of its
    // array sits at VREF (linear in that share on comp_skew.sp), so the trip point rises by comp_skew_v
    // with side P's whole array at VREF and side N's at VSS, and falls by as much the other way round.
    function automatic real trip_point();
        return comp_offset_v + trip_now + comp_skew_v * (reference_cap[P] - reference_cap[N]) / array_mean_f;
    endfunction

    // CLKC rises: decide on the top plates as they stand
    // comp_noise_v is the rms noise that the comparator's .noise run estimates, drawn afresh for every decision.
    always @(posedge clk)
        if (started && conv === 1'b1) begin : decide
            real time_s, scale, residue, overdrive, delay, half;
            bit  higher;
            time_s = $realtime;
            half = clock_period_s / 2.0;
            decision_index++;
            if (decision_index == hold_decision)
                reference_hold(1'b1, time_s);
            if (decision_index <= DECISIONS)
                reference_at[decision_index] = reference_voltage(time_s);
            if (decision_index > REDUNDANT)
                count_plate_error(time_s);
            scale = decision_index <= REDUNDANT ? settle_fraction : 1.0;
            residue = top_difference(time_s, scale, 1'b0);
            overdrive = residue - trip_point();
            if (noise_on == 1)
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
                && higher != (top_difference(time_s, 1.0, 1'b1) - trip_point() > 0.0))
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
        real at_reference [2], sum [2];
        int  code, low, high;
        bit  higher;
        at_reference[P] = ideal_rest[P];
        at_reference[N] = ideal_rest[N];
        code = 0;
        for (int decision = 0; decision < DECISIONS; decision++) begin
            for (int side = P; side <= N; side++)
                sum[side] = ideal_charge[side] + at_reference[side] * vref_v;
            higher = coupled(sum[P], sum[N], ideal_total[P], ideal_total[N])
                     > coupled(sum[N], sum[P], ideal_total[N], ideal_total[P]);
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
                if (reference_held)
                    reference_hold(1'b0, $realtime);
                count_reference_climb();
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
            record_code.push_back(int'(dout));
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
        $display("reference_current_ua = %.4f", (reference_charge / elapsed + vref_leak_a) * 1e6);
        $display("plate_error_max_lsb = %.6f", plate_error_max_lsb);
        $display("plate_error_rms_lsb = %.6f", plate_error_count > 0 ? $sqrt(plate_error_square_sum / plate_error_count) : 0.0);
        $display("plate_error_worst_decision = %0d", plate_error_decision);
        $display("vref_climb_mean_mv = %.6f", climb_count > 0 ? climb_sum / climb_count * 1e3 : 0.0);
        $display("vref_climb_largest_mv = %.6f", climb_largest * 1e3);
        $display("vref_drop_mean_mv = %.6f",
                 climb_count > 0 ? (vref_v - level_sum / (climb_count * (DECISIONS - REDUNDANT))) * 1e3 : 0.0);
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
        $display("model: %0d conversions, input %s, seed %s, noise %0d, settle fraction %g, VREF held from decision %0d",
                 samples, input_kind, seed_name, noise_on, settle_fraction, hold_decision);

        // Release reset away from a clock edge once the logic's outputs are defined
        fork
            forever #(clock_period_s / 2.0) clk = ~clk;
            begin
                #(2.3 * clock_period_s);
                rst_n = 1'b1;
                reference_level = reference_rest();
                reference_time = $realtime;
                reference_start = $realtime;
                reference_charge = 0.0;
                start_array($realtime);
                started = 1'b1;
            end
        join
    end

endmodule
