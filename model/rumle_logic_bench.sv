// Self-checking controller testbench on the real-number analog model, against an ideal SAR and the ungated controller.
`timescale 1ns / 1ps

module rumle_logic_bench;

    localparam real HALF_PERIOD = 78.125;  // ns, CLK at 6.4 MHz
    localparam real LSB = 2.4 / 1024.0;    // V, differential at the input
    localparam real COMMON = 0.9;          // V
    localparam real MARGIN = 0.02;         // LSB, least distance of any comparison from its trip point
    localparam real SETTLE = 5.0;          // ns, RSTN reaches the outputs through two flops
    localparam real AHEAD = 1.0;           // ns, lockstep samples before each CLK edge
    localparam int  SETTINGS = 4;          // REP settings
    localparam int  MOST = 48;             // repeats at REP 3
    localparam int  SYNC = 2;              // edges of the reset synchroniser
    localparam int  OPENING = SYNC + 6;    // rising edges from a release to the first opening
    localparam int  LONGEST = 128;         // cycles that any wait may take
    localparam int  HOLD = 3;              // cycles held in power-down
    localparam int  FRAME = 64;            // cycles after a result in which power-down is asserted
    localparam int  LIMIT = 400000;        // rising edges in the whole run

    // PLAN
    // The same at every REP setting, except that the forced test results take every count.
    localparam int RANDOM = 300;           // model conversions at random inputs
    localparam int MIXED = 100;            // forced codes, counts and error words
    localparam int EDGE_CASES = 18;        // D = 0 and 1023, three counts, three error words
    localparam int BOUNDARIES = 5;         // sums at the clipping limits
    localparam int OVERRANGE = 6;
    localparam int PD_NORMAL = FRAME;      // power-down in every cycle of the frame
    localparam int SELECTS = 8;
    localparam int TEST_PER_SELECT = 6;    // four inside the search range, two saturated
    localparam int PD_TEST = 6;

    localparam int CHECKS_PER_CONVERSION = 10;
    localparam int CHECKS_PER_POWER_DOWN = 3 + 2 * HOLD;
    localparam int POWER_DOWNS = 1 + PD_NORMAL + SELECTS + 1 + PD_TEST;

    function automatic int count_of(int setting);
        return setting == 0 ? 16 : setting == 1 ? 0 : setting == 2 ? 8 : MOST;
    endfunction

    function automatic int test_forced(int setting);
        return count_of(setting) + 3;
    endfunction

    function automatic int conversions(int setting);
        return RANDOM + MIXED + EDGE_CASES + BOUNDARIES + OVERRANGE + PD_NORMAL + SELECTS * TEST_PER_SELECT
               + test_forced(setting) + PD_TEST;
    endfunction

    // every power-down is followed by a first conversion with its own check of the opening edge, and
    // the run ends with one lockstep check of its own
    function automatic int expected_checks();
        int total = 1;
        for (int setting = 0; setting < SETTINGS; setting++)
            total += POWER_DOWNS * (CHECKS_PER_POWER_DOWN + 1) + conversions(setting) * CHECKS_PER_CONVERSION;
        return total;
    endfunction

    // MACRO
    logic        clk = 1'b0, rstn = 1'bx, test_en = 1'b0;
    logic [2:0]  cap_sel = 3'd0;
    logic [1:0]  rep = 2'd0;
    logic signed [7:0] err9 = 8'sd0, err8 = 8'sd0, err7 = 8'sd0, err6 = 8'sd0, err5 = 8'sd0;
    logic        q, qb, model_q, model_qb, sample, clkc, drdy, ovr, tph;
    logic [9:0]  ap, bp, an, bn;
    logic [13:0] dout;
    real         vinp = COMMON, vinn = COMMON;

    // Forced decisions replace the comparator on Q and QB.
    logic        forcing = 1'b0, forced_q = 1'b0;
    logic [63:0] forced_bits = '0;         // bit i is the i-th decision after the opening

    assign q  = forcing ? forced_q : model_q;
    assign qb = forcing ? !forced_q : model_qb;

    rumle_ctrl ctrl (
        .clk(clk), .rstn(rstn), .test_en(test_en), .cap_sel(cap_sel), .rep(rep),
        .err9(err9), .err8(err8), .err7(err7), .err6(err6), .err5(err5),
        .q(q), .qb(qb), .sample(sample), .clkc(clkc),
        .ap(ap), .bp(bp), .an(an), .bn(bn),
        .dout(dout), .drdy(drdy), .ovr(ovr), .tph(tph)
    );

    rumle_analog_model analog (
        .vinp(vinp), .vinn(vinn), .sample(sample), .clkc(clkc),
        .ap(ap), .bp(bp), .an(an), .bn(bn), .q(model_q), .qb(model_qb)
    );

    always #(HALF_PERIOD) clk = !clk;

    // REFERENCE
    // The ungated controller sees the same pins, the decisions of the controller under test included.
    logic        reference_sample, reference_clkc, reference_drdy, reference_ovr, reference_tph;
    logic [9:0]  reference_ap, reference_bp, reference_an, reference_bn;
    logic [13:0] reference_dout;

    rumle_ctrl_reference reference (
        .clk(clk), .rstn(rstn), .test_en(test_en), .cap_sel(cap_sel), .rep(rep),
        .err9(err9), .err8(err8), .err7(err7), .err6(err6), .err5(err5),
        .q(q), .qb(qb), .sample(reference_sample), .clkc(reference_clkc),
        .ap(reference_ap), .bp(reference_bp), .an(reference_an), .bn(reference_bn),
        .dout(reference_dout), .drdy(reference_drdy), .ovr(reference_ovr), .tph(reference_tph)
    );

    // EDGES AND OPENINGS
    int          edges = 0;                // rising CLK edges
    int          openings = 0;
    int          opening_edge = 0;
    int          falls = 0;                // falling CLKC edges since the last opening
    logic [39:0] opened_dac;               // {AP, BP, AN, BN} at the opening
    logic [39:0] next_dac;                 // the same in the low phase of the next cycle

    always @(posedge clk) begin
        edges++;
        if (edges > LIMIT)
            $fatal(1, "no end within %0d cycles", LIMIT);
    end

    always @(negedge sample) begin
        openings++;
        opening_edge = edges;
        opened_dac = {ap, bp, an, bn};
        falls = 0;
    end

    always @(negedge clk)
        if (edges == opening_edge + 1)
            next_dac = {ap, bp, an, bn};

    always @(negedge clkc) begin
        forced_q = falls < 64 ? forced_bits[falls] : 1'b0;
        falls++;
    end

    // CHECKS
    int checks = 0, failures = 0;

    function automatic void check(bit ok, string what);
        checks++;
        if (!ok) begin
            failures++;
            if (failures <= 40)
                $display("FAIL at %.1f ns: %s", $realtime, what);
        end
    endfunction

    // LOCKSTEP
    // Every output is compared with the reference just before each CLK edge and after RSTN falls, once
    // both have settled. The first difference since the last lockstep check is printed, and that
    // check fails.
    bit    watching = 1'b0, diverged = 1'b0;
    int    setting = 0;                    // REP setting of the current part of the plan

    function automatic string difference();
        if (sample !== reference_sample) return $sformatf("SAMPLE %b, reference %b", sample, reference_sample);
        if (clkc !== reference_clkc)     return $sformatf("CLKC %b, reference %b", clkc, reference_clkc);
        if (ap !== reference_ap)         return $sformatf("AP %b, reference %b", ap, reference_ap);
        if (bp !== reference_bp)         return $sformatf("BP %b, reference %b", bp, reference_bp);
        if (an !== reference_an)         return $sformatf("AN %b, reference %b", an, reference_an);
        if (bn !== reference_bn)         return $sformatf("BN %b, reference %b", bn, reference_bn);
        if (dout !== reference_dout)     return $sformatf("DOUT %0d, reference %0d", dout, reference_dout);
        if (drdy !== reference_drdy)     return $sformatf("DRDY %b, reference %b", drdy, reference_drdy);
        if (ovr !== reference_ovr)       return $sformatf("OVR %b, reference %b", ovr, reference_ovr);
        if (tph !== reference_tph)       return $sformatf("TPH %b, reference %b", tph, reference_tph);
        return "";
    endfunction

    function automatic void compare(string when);
        string found;
        if (!watching || diverged)
            return;
        found = difference();
        if (found != "") begin
            diverged = 1'b1;
            $display("LOCKSTEP at %.1f ns, edge %0d, cycle %0d with REP %0d, %s: %s", $realtime, edges,
                     reference.cycle, rep, when, found);
        end
    endfunction

    always @(clk) begin
        #(HALF_PERIOD - AHEAD);
        compare(clk ? "before a falling edge" : "before a rising edge");
    end

    always @(negedge rstn) begin
        #(SETTLE);
        compare("after RSTN fell");
    end

    function automatic void check_lockstep(string where);
        check(!diverged, $sformatf("%s: an output left the reference", where));
        diverged = 1'b0;
    endfunction

    // RANDOM STREAM
    longint unsigned state = 64'h5EED_0000_0000_0001;

    function automatic longint unsigned next_random();
        state = state ^ (state >> 12);
        state = state ^ (state << 25);
        state = state ^ (state >> 27);
        return state * 64'h2545F4914F6CDD1D;
    endfunction

    function automatic real uniform(real low, real high);
        return low + (high - low) * real'(next_random() >> 11) / 9007199254740992.0;
    endfunction

    function automatic int pick(int low, int high);
        return low + int'((next_random() >> 33) % longint'(high - low + 1));
    endfunction

    // TABLES
    // T(n) in 1/16 LSB, generated by the wrapper from the estimator's own definition. Each line of the
    // file holds a REP setting, its count of repeats and the count plus one entries.
    int estimates [SETTINGS][MOST + 1];
    int repeats = 16;                      // repeats of the current setting

    task automatic read_tables(string path);
        int file, value, count;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open table file %s", path);
        for (int line = 0; line < SETTINGS; line++) begin
            if ($fscanf(file, "%d %d", value, count) != 2 || value != line || count != count_of(line))
                $fatal(1, "%s: line %0d does not start with REP %0d and %0d repeats", path, line + 1, line,
                       count_of(line));
            for (int index = 0; index <= count; index++) begin
                if ($fscanf(file, "%d", value) != 1)
                    $fatal(1, "%s holds %0d entries for REP %0d, not %0d", path, index, line, count + 1);
                estimates[line][index] = value;
            end
        end
        if ($fscanf(file, "%d", value) == 1)
            $fatal(1, "%s holds more than %0d tables", path, SETTINGS);
        $fclose(file);
    endtask

    // PLANTED CAPACITOR ERRORS
    // Units added to each capacitor of a side in test mode (split over its halves), so that every
    // selection leaves its own test charge. C3 to C0 and the dummy stay nominal.
    real extra_p [10], extra_n [10];

    task automatic plant(bit on);
        for (int index = 0; index < 10; index++) begin
            extra_p[index] = 0.0;
            extra_n[index] = 0.0;
        end
        if (on) begin
            extra_p[4] = 2.0;   extra_p[5] = -2.0; extra_p[6] = 3.0;  extra_p[7] = -4.0; extra_p[8] = 6.0;
            extra_n[4] = -2.0;  extra_n[5] = 4.0;  extra_n[6] = -2.0; extra_n[7] = 5.0;  extra_n[8] = -3.0;
        end
        for (int index = 0; index < 10; index++) begin
            analog.extra_units_p[index] = extra_p[index];
            analog.extra_units_n[index] = extra_n[index];
        end
        analog.draw(1, 0);
    endtask

    // IDEAL REFERENCE
    // The top-plate difference in LSB at each comparison of an ideal SAR with exact steps.
    int  ideal_count;                      // repeats that find the input higher
    real ideal_margin;                     // nearest comparison to its trip point, LSB

    function automatic void compared(real difference);
        if (difference < ideal_margin && difference > -ideal_margin)
            ideal_margin = difference < 0.0 ? -difference : difference;
    endfunction

    function automatic int ideal_code(real input_lsb);
        real level = 0.0, step;
        int  code = 0;
        ideal_margin = 1e9;
        for (int bit_index = 9; bit_index >= 0; bit_index--) begin
            compared(input_lsb - level);
            step = bit_index > 0 ? real'(1 << (bit_index - 1)) : 0.5;
            if (input_lsb > level) begin
                code += 1 << bit_index;
                level += step;
            end else
                level -= step;
        end
        compared(input_lsb - level);
        ideal_count = input_lsb > level ? repeats : 0;
        return code;
    endfunction

    // Test mode: the swap leaves the charge of the planted errors on the side under test, and the
    // search runs on single halves of C4 to C0 of the other side. One unit is half an LSB of a
    // nominal side, and a planted unit widens the side.
    function automatic real side_total(bit side);
        real total = 1024.0;
        for (int index = 0; index < 10; index++)
            total += side ? extra_n[index] : extra_p[index];
        return total;
    endfunction

    function automatic real test_charge(bit side, int select);
        int  selected;
        real units;
        if (select > 4)
            return 0.0;
        selected = 8 - select;
        units = side ? extra_n[9] - extra_n[selected] : extra_p[9] - extra_p[selected];
        for (int index = 0; index < selected; index++)
            units += side ? extra_n[index] : extra_p[index];
        return side ? -512.0 * units / side_total(1'b1) : 512.0 * units / side_total(1'b0);
    endfunction

    function automatic int ideal_search(real input_lsb, bit side, int select);
        real difference, step;
        int  code = 0;
        ideal_margin = 1e9;
        difference = input_lsb + test_charge(side, select);
        for (int bit_index = 4; bit_index >= 0; bit_index--) begin
            compared(difference);
            step = side ? (real'(1 << bit_index) + 0.5 * extra_p[bit_index]) * 512.0 / side_total(1'b0)
                        : (real'(1 << bit_index) + 0.5 * extra_n[bit_index]) * 512.0 / side_total(1'b1);
            if (difference > 0.0) begin
                code += 1 << bit_index;
                difference -= step;
            end else
                difference += step;
        end
        compared(difference);
        ideal_count = difference > 0.0 ? repeats : 0;
        return code;
    endfunction

    // EXPECTED RESULT
    logic [13:0] expected_dout;
    logic        expected_ovr, expected_tph;
    logic [39:0] expected_dac, expected_next_dac;
    int          expected_falls;
    string       label;

    function automatic logic [39:0] sampling_dac(bit test, bit side, int select);
        logic [9:0] selected, lower;
        if (!test || select > 4)
            return {10'h3FF, 10'h000, 10'h3FF, 10'h000};
        selected = 10'd1 << (8 - select);
        lower = (selected - 10'd1) | 10'h200;
        return side ? {10'h3FF, 10'h000, ~lower, selected} : {~lower, selected, 10'h3FF, 10'h000};
    endfunction

    // Cycle 7 holds the first step of a conversion, C8 after the first decision, and the swap of a test.
    function automatic logic [39:0] first_step(bit higher);
        return higher ? {10'h2FF, 10'h000, 10'h3FF, 10'h100} : {10'h3FF, 10'h100, 10'h2FF, 10'h000};
    endfunction

    function automatic logic [39:0] swapped_dac(bit side, int select);
        logic [9:0] selected, lower;
        if (select > 4)
            return sampling_dac(1'b0, 1'b0, 0);
        selected = 10'd1 << (8 - select);
        lower = (selected - 10'd1) | 10'h200;
        return side ? {10'h3FF, 10'h000, ~selected, lower} : {~selected, lower, 10'h3FF, 10'h000};
    endfunction

    // With no repeats the estimate is zero, so DOUT = 16 D + 8 plus the error words.
    function automatic void expect_normal(int code, int count);
        int total;
        total = 16 * code + 8 - estimates[setting][count];
        if (code & 512) total += err9;
        if (code & 256) total += err8;
        if (code & 128) total += err7;
        if (code & 64)  total += err6;
        if (code & 32)  total += err5;
        expected_dout  = total < 0 ? 14'd0 : total > 16383 ? 14'd16383 : 14'(total);
        expected_ovr   = total < 0 || total > 16383 || (code == 0 && count == 0) || (code == 1023 && count == repeats);
        expected_tph   = 1'b0;
        expected_dac   = sampling_dac(1'b0, 1'b0, 0);
        expected_next_dac = first_step(code >= 512);
        expected_falls = 10 + repeats;
        label = $sformatf("REP %0d normal D %0d n %0d errors %0d %0d %0d %0d %0d", setting, code, count, err9, err8,
                          err7, err6, err5);
    endfunction

    function automatic void expect_test(int search, int count, bit side, int select);
        expected_dout  = 14'(16 * search - 248 - estimates[setting][count]);
        expected_ovr   = (search == 0 && count == 0) || (search == 31 && count == repeats);
        expected_tph   = side;
        expected_dac   = sampling_dac(1'b1, side, select);
        expected_next_dac = swapped_dac(side, select);
        expected_falls = 5 + repeats;
        label = $sformatf("REP %0d test CAP_SEL %0d side %s s %0d n %0d", setting, select, side ? "N" : "P", search,
                          count);
    endfunction

    // STIMULUS
    task automatic set_input(real input_lsb);
        vinp = COMMON + 0.5 * input_lsb * LSB;
        vinn = COMMON - 0.5 * input_lsb * LSB;
    endtask

    task automatic set_errors(int e9, int e8, int e7, int e6, int e5);
        err9 = 8'(e9);
        err8 = 8'(e8);
        err7 = 8'(e7);
        err6 = 8'(e6);
        err5 = 8'(e5);
    endtask

    task automatic random_errors();
        set_errors(pick(-128, 127), pick(-128, 127), pick(-128, 127), pick(-128, 127), pick(-128, 127));
    endtask

    // Decisions of a search code, then the repeats with count ones at random places.
    task automatic force_decisions(int code, int decisions, int count);
        bit pattern [MOST];
        bit swap;
        int other;
        for (int index = 0; index < repeats; index++)
            pattern[index] = index < count;
        for (int index = repeats - 1; index > 0; index--) begin
            other = pick(0, index);
            swap = pattern[index];
            pattern[index] = pattern[other];
            pattern[other] = swap;
        end
        forced_bits = '0;
        for (int index = 0; index < decisions; index++)
            forced_bits[index] = (code >> (decisions - 1 - index)) & 1;
        for (int index = 0; index < repeats; index++)
            forced_bits[decisions + index] = pattern[index];
        forcing = 1'b1;
    endtask

    // An input whose every comparison clears the trip point by the margin.
    real chosen;

    task automatic choose_normal(real low, real high);
        int code;
        do begin
            chosen = uniform(low, high);
            code = ideal_code(chosen);
        end while (ideal_margin < MARGIN);
        set_input(chosen);
        forcing = 1'b0;
        expect_normal(code, ideal_count);
        label = {label, $sformatf(" input %.4f", chosen)};
    endtask

    task automatic choose_test(real low, real high, bit side, int select);
        int search;
        do begin
            chosen = uniform(low, high);
            search = ideal_search(chosen, side, select);
        end while (ideal_margin < MARGIN);
        set_input(chosen);
        forcing = 1'b0;
        expect_test(search, ideal_count, side, select);
        label = {label, $sformatf(" input %.4f", chosen)};
    endtask

    // CONVERSION
    // Waits in steps of one cycle, 5 ns after each rising edge.
    task automatic tick();
        @(posedge clk);
        #5;
    endtask

    int release_edge;

    // The next opening and its result, against the expected values. After a release, the opening
    // must come at the edge that starts cycle 6 of the first conversion.
    task automatic convert(bit after_release);
        int seen = openings, waited = 0, result_edge;
        bit early = 1'b0;
        while (openings == seen && waited < LONGEST) begin
            tick();
            early |= drdy !== 1'b0;
            waited++;
        end
        while (openings != seen && !drdy && waited < LONGEST) begin
            tick();
            waited++;
        end
        if (waited >= LONGEST || openings != seen + 1) begin
            for (int index = 0; index < CHECKS_PER_CONVERSION - 1 + after_release; index++)
                check(1'b0, {label, ": no opening and result within the wait"});
            check_lockstep(label);
            return;
        end
        result_edge = edges;

        check(!early, $sformatf("%s: DRDY before the opening", label));
        if (after_release)
            check(opening_edge - release_edge == OPENING,
                  $sformatf("%s: opening %0d edges after the release", label, opening_edge - release_edge));
        check(opened_dac === expected_dac, $sformatf("%s: DAC %h at the opening, expected %h", label, opened_dac, expected_dac));
        check(next_dac === expected_next_dac,
              $sformatf("%s: DAC %h in the cycle after the opening, expected %h", label, next_dac, expected_next_dac));
        check(falls == expected_falls, $sformatf("%s: %0d comparisons", label, falls));
        check(result_edge - opening_edge == 10 + repeats,
              $sformatf("%s: result %0d edges after the opening", label, result_edge - opening_edge));
        check(dout === expected_dout, $sformatf("%s: DOUT %0d, expected %0d", label, dout, expected_dout));
        check(ovr === expected_ovr, $sformatf("%s: OVR %b, expected %b", label, ovr, expected_ovr));
        check(tph === expected_tph, $sformatf("%s: TPH %b, expected %b", label, tph, expected_tph));
        tick();
        check(drdy === 1'b0, $sformatf("%s: DRDY high for more than one cycle", label));
        check_lockstep(label);
    endtask

    // POWER-DOWN
    // PD drives RSTN low at once. Every output must then be in its power-down state, and stays there
    // while the clock runs and REP takes another setting. The release comes at a falling CLK edge, as
    // the power cell's does.
    function automatic bit outputs_low();
        return dout === 14'd0 && drdy === 1'b0 && ovr === 1'b0 && tph === 1'b0;
    endfunction

    function automatic bit controls_idle();
        return sample === 1'b1 && clkc === 1'b1 && {ap, bp, an, bn} === sampling_dac(1'b0, 1'b0, 0);
    endfunction

    task automatic power_down(string where);
        rstn = 1'b0;
        #(SETTLE);
        watching = 1'b1;
        check(outputs_low(), $sformatf("power-down %s: DOUT %0d DRDY %b OVR %b TPH %b", where, dout, drdy, ovr, tph));
        check(controls_idle(), $sformatf("power-down %s: SAMPLE %b CLKC %b DAC %h", where, sample, clkc, {ap, bp, an, bn}));
        for (int cycle = 0; cycle < HOLD; cycle++) begin
            @(negedge clk);
            #5;
            if (cycle == 1)
                rep = ~rep;
            check(outputs_low() && controls_idle(), $sformatf("power-down %s: output left its state, low phase", where));
            tick();
            check(outputs_low() && controls_idle(), $sformatf("power-down %s: output left its state, high phase", where));
        end
        check_lockstep($sformatf("power-down %s", where));
    endtask

    task automatic release_reset(bit test, int select);
        test_en = test;
        cap_sel = 3'(select);
        rep = 2'(setting);
        @(negedge clk);
        rstn = 1'b1;
        release_edge = edges;
    endtask

    // Power-down in a cycle of the conversion under way, which convert leaves in cycle 1, or counted
    // from the next result, in the high phase of an even cycle and in the low phase of an odd one.
    task automatic power_down_in(int cycle, bit next, string where);
        int waited = 0, passed = 1;
        if (next) begin
            do begin
                tick();
                waited++;
            end while (!drdy && waited < LONGEST);
            passed = 0;
        end
        repeat (cycle - passed) @(posedge clk);
        #(cycle % 2 ? HALF_PERIOD + 20.0 : 20.0);
        power_down($sformatf("%s in cycle %0d", where, cycle));
    endtask

    // SEQUENCE
    bit tested_side;

    function automatic real overrange_input(int index);
        return (index % 2 ? -1.0 : 1.0) * (index < 2 ? 530.3 : index < 4 ? 612.7 : 1000.1);
    endfunction

    function automatic int edge_count(int index);
        return index == 0 ? 0 : index == 1 ? (repeats < 3 ? repeats : 3) : repeats;
    endfunction

    function automatic int edge_word(int index);
        return index == 0 ? -128 : index == 1 ? 0 : 127;
    endfunction

    // Error word ERR9 that puts a sum of D = 1023 and count ones at 16383 plus above.
    function automatic int top_word(int count, int above);
        return 16383 - (16 * 1023 + 8 - estimates[setting][count]) + above;
    endfunction

    task automatic normal_mode();
        int code, count;

        power_down($sformatf("into REP %0d", setting));
        release_reset(1'b0, 0);
        for (int index = 0; index < RANDOM; index++) begin
            random_errors();
            choose_normal(-511.9, 511.9);
            convert(index == 0);
        end

        for (int index = 0; index < MIXED; index++) begin
            random_errors();
            code = pick(0, 1023);
            count = pick(0, repeats);
            force_decisions(code, 10, count);
            expect_normal(code, count);
            convert(1'b0);
        end

        // the ends of the code with the error words at their limits
        for (int index = 0; index < EDGE_CASES; index++) begin
            code = index < EDGE_CASES / 2 ? 0 : 1023;
            count = edge_count(index / 3 % 3);
            set_errors(edge_word(index % 3), edge_word(index % 3), edge_word(index % 3), edge_word(index % 3),
                       edge_word(index % 3));
            force_decisions(code, 10, count);
            expect_normal(code, count);
            convert(1'b0);
        end

        // sums of 16383 and 16384 at the top with two counts, and the least sum at the bottom
        for (int index = 0; index < BOUNDARIES; index++) begin
            code = index < 4 ? 1023 : 0;
            count = index < 2 ? repeats / 2 : index < 4 ? 0 : (repeats < 1 ? 0 : 1);
            set_errors(index < 4 ? top_word(count, index % 2) : 0, 0, 0, 0, 0);
            force_decisions(code, 10, count);
            expect_normal(code, count);
            convert(1'b0);
        end

        set_errors(0, 0, 0, 0, 0);
        for (int index = 0; index < OVERRANGE; index++) begin
            set_input(overrange_input(index));
            forcing = 1'b0;
            expect_normal(ideal_code(overrange_input(index)), ideal_count);
            label = {label, $sformatf(" input %.1f", overrange_input(index))};
            convert(1'b0);
        end

        for (int cycle = 0; cycle < PD_NORMAL; cycle++) begin
            power_down_in(cycle, 1'b1, $sformatf("REP %0d normal mode", setting));
            random_errors();
            choose_normal(-511.9, 511.9);
            release_reset(1'b0, 0);
            convert(1'b1);
        end
    endtask

    task automatic test_mode();
        int search, count;
        plant(1'b1);
        set_errors(0, 0, 0, 0, 0);

        for (int select = 0; select < SELECTS; select++) begin
            power_down($sformatf("into test mode at REP %0d, CAP_SEL %0d", setting, select));
            release_reset(1'b1, select);
            tested_side = 1'b0;
            for (int index = 0; index < TEST_PER_SELECT; index++) begin
                if (index < 4)
                    choose_test(-10.0, 10.0, tested_side, select);
                else
                    choose_test(index == 4 ? 20.0 : -22.0, index == 4 ? 22.0 : -20.0, tested_side, select);
                convert(index == 0);
                tested_side = !tested_side;
            end
        end

        // every count, forced, on CAP_SEL 3
        power_down($sformatf("into forced test mode at REP %0d", setting));
        release_reset(1'b1, 3);
        tested_side = 1'b0;
        for (int index = 0; index < test_forced(setting); index++) begin
            count = index <= repeats ? index : index == repeats + 1 ? 0 : repeats;
            search = index <= repeats ? pick(0, 31) : index == repeats + 1 ? 0 : 31;
            force_decisions(search, 5, count);
            expect_test(search, count, tested_side, 3);
            convert(index == 0);
            tested_side = !tested_side;
        end

        // a power-down in either side's conversion restarts on the P side
        for (int index = 0; index < PD_TEST; index++) begin
            power_down_in(5 * index + 1, index % 2 == 0,
                          $sformatf("REP %0d test mode, %s side", setting, index % 2 ? "N" : "P"));
            choose_test(-10.0, 10.0, 1'b0, 1);
            release_reset(1'b1, 1);
            convert(1'b1);
        end
        plant(1'b0);
    endtask

    task automatic use_setting(int next);
        setting = next;
        repeats = count_of(next);
    endtask

    // RUN
    initial begin
        string table_path;
        if (!$value$plusargs("tables=%s", table_path))
            $fatal(1, "usage: vvp -n rumle_logic_bench.vvp +tables=FILE");
        read_tables(table_path);

        analog.noise_v = 0.0;
        analog.offset_sigma_v = 0.0;
        analog.offset_v = 0.0;
        analog.mismatch = 0.0;
        analog.c_unit_f = 9.25e-15;
        analog.c_top_f = 0.0;
        analog.c_feed_f = 0.0;
        analog.vref = 1.2;
        analog.temp_k = 300.0;
        analog.a2 = 0.0;
        analog.a3 = 0.0;
        analog.memory_v = 0.0;
        plant(1'b0);

        @(negedge clk);
        for (int next = 0; next < SETTINGS; next++) begin
            use_setting(next);
            normal_mode();
        end
        for (int next = 0; next < SETTINGS; next++) begin
            use_setting(next);
            test_mode();
        end

        // the stretch after the last conversion
        repeat (FRAME) @(posedge clk);
        #(SETTLE);
        check_lockstep("after the last conversion");

        if (checks != expected_checks())
            $fatal(1, "ran %0d checks, expected %0d", checks, expected_checks());
        $display("logic_bench checks=%0d failures=%0d", checks, failures);
        $finish;
    end

endmodule
