// RUMLE model: the controller RTL on the real-number analog half, run from a stimulus file.
`timescale 1ns / 1ps

module rumle_model;

    localparam real HALF_PERIOD = 78.125;  // ns, CLK at 6.4 MHz
    localparam real LSB = 2.4 / 1024.0;    // V, differential at the input
    localparam real TWO_PI = 6.283185307179586;

    // MACRO
    logic        clk = 1'b0, rstn = 1'b0, test_en = 1'b0;
    logic [2:0]  cap_sel = 3'd0;
    logic [1:0]  rep = 2'd0;
    logic signed [7:0] err9 = 8'sd0, err8 = 8'sd0, err7 = 8'sd0, err6 = 8'sd0, err5 = 8'sd0;
    logic        q, qb, sample, clkc, drdy, ovr, tph;
    logic [9:0]  ap, bp, an, bn;
    logic [13:0] dout;
    real         vinp, vinn;

    rumle_ctrl ctrl (
        .clk(clk), .rstn(rstn), .test_en(test_en), .cap_sel(cap_sel), .rep(rep),
        .err9(err9), .err8(err8), .err7(err7), .err6(err6), .err5(err5),
        .q(q), .qb(qb), .sample(sample), .clkc(clkc),
        .ap(ap), .bp(bp), .an(an), .bn(bn),
        .dout(dout), .drdy(drdy), .ovr(ovr), .tph(tph)
    );

    rumle_analog_model analog (
        .vinp(vinp), .vinn(vinn), .sample(sample), .clkc(clkc),
        .ap(ap), .bp(bp), .an(an), .bn(bn), .q(q), .qb(qb)
    );

    // REPEATS
    // REP is set in power-down like TEST_EN. A wait may take two conversions.
    int repeats = 16;

    function automatic logic [1:0] setting(int count);
        case (count)
            16: return 2'd0;
            0:  return 2'd1;
            8:  return 2'd2;
            default: return 2'd3;
        endcase
    endfunction

    function automatic int longest();
        return 2 * (16 + repeats);
    endfunction

    // INPUT SOURCE
    // A sine waits at its start value until the next opening, which then becomes its time zero.
    // The top plates track ideally, so this is the same as a sine that starts there.
    real common = 0.9;                     // V
    bit  is_sine = 1'b0, start_pending = 1'b0;
    real level = 0.0, amplitude = 0.0, frequency = 0.0, phase = 0.0, start = 0.0;

    function automatic real differential(real time_ns);
        if (!is_sine)
            return level;
        if (start_pending)
            return amplitude * $sin(phase);
        return amplitude * $sin(TWO_PI * frequency * (time_ns - start) * 1e-9 + phase);
    endfunction

    // The inputs are set before each clock edge, in the same step, so every edge sees them settled.
    initial begin
        vinp = common;
        vinn = common;
        forever begin
            #(HALF_PERIOD);
            vinp = common + 0.5 * differential($realtime);
            vinn = common - 0.5 * differential($realtime);
            clk = !clk;
        end
    end

    int  openings = 0;
    real opened_input;

    always @(negedge sample) begin
        if (start_pending) begin
            start = $realtime;
            start_pending = 1'b0;
        end
        opened_input = vinp - vinn;
        openings++;
    end

    // PARAMETERS
    string required [12] = '{"noise_v", "offset_sigma_v", "offset_v", "mismatch", "c_unit_f", "c_top_f",
                             "c_feed_f", "vref", "temp_k", "a2", "a3", "memory_v"};
    string given [$];

    function automatic bit is_given(string name);
        foreach (given[index])
            if (given[index] == name)
                return 1'b1;
        return 1'b0;
    endfunction

    function automatic bit finite(real value);
        return value == value && value < 1e300 && value > -1e300;
    endfunction

    function automatic bit assign_parameter(string name, real value);
        int index;
        if (name == "noise_v")             analog.noise_v = value;
        else if (name == "offset_sigma_v") analog.offset_sigma_v = value;
        else if (name == "offset_v")       analog.offset_v = value;
        else if (name == "mismatch")       analog.mismatch = value;
        else if (name == "c_unit_f")       analog.c_unit_f = value;
        else if (name == "c_top_f")        analog.c_top_f = value;
        else if (name == "c_feed_f")       analog.c_feed_f = value;
        else if (name == "vref")           analog.vref = value;
        else if (name == "temp_k")         analog.temp_k = value;
        else if (name == "a2")             analog.a2 = value;
        else if (name == "a3")             analog.a3 = value;
        else if (name == "memory_v")       analog.memory_v = value;
        else if (name == "vcm")            common = value;
        else if (name.len() == 14 && name.substr(0, 11) == "extra_units_" && name[13] >= "0" && name[13] <= "9") begin
            // planted units, extra_units_p8 = 4 puts four more units on C8 of the P side
            index = name[13] - "0";
            if (name[12] == "p")      analog.extra_units_p[index] = value;
            else if (name[12] == "n") analog.extra_units_n[index] = value;
            else return 1'b0;
        end else
            return 1'b0;
        return 1'b1;
    endfunction

    task automatic read_parameters(string path);
        int    file, fields, number = 0;
        string line, name, equals, rest;
        real   value;
        for (int index = 0; index < 10; index++) begin
            analog.extra_units_p[index] = 0.0;
            analog.extra_units_n[index] = 0.0;
        end
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open parameters file %s", path);
        while ($fgets(line, file)) begin
            number++;
            if ($sscanf(line, "%s", name) != 1)
                continue;
            fields = $sscanf(line, "%s %s %f %s", name, equals, value, rest);
            if (fields != 3 || equals != "=" || !finite(value))
                $fatal(1, "%s:%0d: expected 'name = number', got '%s'", path, number, line);
            if (is_given(name))
                $fatal(1, "%s:%0d: %s is given twice", path, number, name);
            if (!assign_parameter(name, value))
                $fatal(1, "%s:%0d: unknown parameter %s", path, number, name);
            given.push_back(name);
        end
        $fclose(file);
        foreach (required[index])
            if (!is_given(required[index]))
                $fatal(1, "%s: %s is missing", path, required[index]);
        if (analog.c_unit_f <= 0.0 || analog.c_top_f < 0.0 || analog.c_feed_f < 0.0 || analog.vref <= 0.0
            || analog.temp_k <= 0.0 || analog.noise_v < 0.0 || analog.offset_sigma_v < 0.0 || analog.mismatch < 0.0)
            $fatal(1, "%s: a capacitance, vref, temp_k, a noise, a sigma or the mismatch is out of range", path);
    endtask

    // STIMULUS
    string commands [$];

    task automatic read_stimulus(string path);
        int    file, fields, number = 0, first, second, third, fourth, fifth;
        string line, word, rest;
        real   x, y, z;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open stimulus file %s", path);
        while ($fgets(line, file)) begin
            number++;
            if ($sscanf(line, "%s", word) != 1)
                continue;
            if (word == "mode") begin
                fields = $sscanf(line, "%s %d %d %s", word, first, second, rest);
                if (fields != 3 || first < 0 || first > 1 || second < 0 || second > 7)
                    $fatal(1, "%s:%0d: expected 'mode TEST_EN CAP_SEL', got '%s'", path, number, line);
            end else if (word == "errors") begin
                fields = $sscanf(line, "%s %d %d %d %d %d %s", word, first, second, third, fourth, fifth, rest);
                if (fields != 6 || first < -128 || first > 127 || second < -128 || second > 127 || third < -128
                    || third > 127 || fourth < -128 || fourth > 127 || fifth < -128 || fifth > 127)
                    $fatal(1, "%s:%0d: expected 'errors E9 E8 E7 E6 E5' of 8 signed bits, got '%s'", path, number, line);
            end else if (word == "dc") begin
                fields = $sscanf(line, "%s %f %d %s", word, x, first, rest);
                if (fields != 3 || !finite(x) || first < 1)
                    $fatal(1, "%s:%0d: expected 'dc INPUT_LSB COUNT', got '%s'", path, number, line);
            end else if (word == "sine") begin
                fields = $sscanf(line, "%s %f %f %f %d %s", word, x, y, z, first, rest);
                if (fields != 5 || !finite(x) || !finite(y) || !finite(z) || x < 0.0 || y <= 0.0 || first < 1)
                    $fatal(1, "%s:%0d: expected 'sine AMPLITUDE_LSB FREQUENCY_HZ PHASE_RAD COUNT', got '%s'",
                           path, number, line);
            end else if (word == "repeats") begin
                fields = $sscanf(line, "%s %d %s", word, first, rest);
                if (fields != 2 || (first != 0 && first != 8 && first != 16 && first != 48))
                    $fatal(1, "%s:%0d: expected 'repeats 0, 8, 16 or 48', got '%s'", path, number, line);
            end else
                $fatal(1, "%s:%0d: unknown command '%s'", path, number, word);
            commands.push_back(line);
        end
        $fclose(file);
        if (commands.size() == 0)
            $fatal(1, "%s holds no command", path);
    endtask

    // POWER-DOWN AND MODE
    // PD asserts RSTN at once. At release the power cell holds RSTN two more cycles, and the
    // controller's own synchroniser then starts the first conversion from cycle 0.
    int  seen_openings = 0;
    bit  powered = 1'b0;

    task automatic power_cycle(bit test, logic [2:0] select);
        @(negedge clk);
        rstn = 1'b0;
        repeat (2) @(negedge clk);
        test_en = test;
        cap_sel = select;
        rep = setting(repeats);
        repeat (4) @(negedge clk);
        rstn = 1'b1;
        seen_openings = openings;
        powered = 1'b1;
    endtask

    // CONVERSIONS
    int log_file;

    task automatic convert_one();
        int waited = 0, count, decisions, code, ones, first;
        while (openings == seen_openings) begin
            @(negedge clk);
            if (++waited > longest())
                $fatal(1, "no switch opening within %0d cycles", longest());
        end
        seen_openings = openings;
        do begin
            @(negedge clk);
            if (++waited > longest())
                $fatal(1, "no result within %0d cycles of the opening", longest());
        end while (!drdy);
        if (openings != seen_openings)
            $fatal(1, "a second opening came before the result");

        count = analog.comparisons;
        decisions = test_en ? 5 : 10;
        if (count > analog.MOST || count < decisions + repeats || (!test_en && count != decisions + repeats))
            $fatal(1, "%0d comparisons in one conversion", count);
        code = 0;
        for (int index = count - repeats - decisions; index < count - repeats; index++)
            code = 2 * code + analog.decided[index];
        ones = 0;
        for (int index = count - repeats; index < count; index++)
            ones += analog.decided[index];

        // Without repeats the last decision's comparison stands in for the first and last repeat.
        first = repeats > 0 ? count - repeats : count - 1;
        $fdisplay(log_file, "%0d %0d %0d %0d %0d %.6f %0d %0d %.9e %.9e", test_en, cap_sel, tph, dout, ovr,
                  opened_input / LSB, code, ones, analog.compared[first], analog.compared[count - 1]);
    endtask

    task automatic execute(string line);
        string word;
        int    first, second, third, fourth, fifth;
        real   x, y, z;
        void'($sscanf(line, "%s", word));
        if (word == "mode") begin
            void'($sscanf(line, "%s %d %d", word, first, second));
            power_cycle(first[0], second[2:0]);
        end else if (word == "repeats") begin
            void'($sscanf(line, "%s %d", word, first));
            repeats = first;
            power_cycle(test_en, cap_sel);
        end else if (word == "errors") begin
            void'($sscanf(line, "%s %d %d %d %d %d", word, first, second, third, fourth, fifth));
            err9 = first[7:0];
            err8 = second[7:0];
            err7 = third[7:0];
            err6 = fourth[7:0];
            err5 = fifth[7:0];
        end else if (word == "dc") begin
            void'($sscanf(line, "%s %f %d", word, x, first));
            if (!powered)
                power_cycle(1'b0, 3'd0);
            is_sine = 1'b0;
            level = x * LSB;
            repeat (first) convert_one();
        end else if (word == "sine") begin
            void'($sscanf(line, "%s %f %f %f %d", word, x, y, z, first));
            if (!powered)
                power_cycle(1'b0, 3'd0);
            is_sine = 1'b1;
            amplitude = x * LSB;
            frequency = y;
            phase = z;
            start_pending = 1'b1;
            repeat (first) convert_one();
        end
    endtask

    // RUN
    initial begin
        string parameters, stimulus, log_path, die_path;
        int    seed, stream, die_file;
        if (!$value$plusargs("parameters=%s", parameters) || !$value$plusargs("stimulus=%s", stimulus)
            || !$value$plusargs("log=%s", log_path) || !$value$plusargs("seed=%d", seed))
            $fatal(1, "usage: vvp -n rumle_model.vvp +parameters=FILE +stimulus=FILE +log=FILE +seed=N [+noise_stream=N] [+die=FILE]");
        if (!$value$plusargs("noise_stream=%d", stream))
            stream = 0;
        read_parameters(parameters);
        read_stimulus(stimulus);
        analog.draw(seed, stream);

        // The drawn die, for the true error words.
        if ($value$plusargs("die=%s", die_path)) begin
            die_file = $fopen(die_path, "w");
            if (die_file == 0)
                $fatal(1, "cannot write %s", die_path);
            $fdisplay(die_file, "offset_v %.9e", analog.offset);
            $fdisplay(die_file, "c_top_f %.9e", analog.c_top_f);
            for (int half = 0; half < analog.HALVES; half++)
                $fdisplay(die_file, "p %s %0d %.9e", half < 10 ? "a" : "b", half % 10, analog.cap_p[half]);
            for (int half = 0; half < analog.HALVES; half++)
                $fdisplay(die_file, "n %s %0d %.9e", half < 10 ? "a" : "b", half % 10, analog.cap_n[half]);
            $fclose(die_file);
        end

        log_file = $fopen(log_path, "w");
        if (log_file == 0)
            $fatal(1, "cannot write %s", log_path);
        foreach (commands[index])
            execute(commands[index]);
        $fclose(log_file);
        $finish;
    end

endmodule
