// Controller testbench: forced decisions and counts at every REP setting, and a noise-free comparator on an ideal DAC in both modes.
`timescale 1ns / 1ps

module ctrl_tb;

    logic clk = 1'b0, rstn = 1'b0, q = 1'b0, test_en = 1'b0;
    logic [2:0] cap_sel = 3'd0;
    logic [1:0] rep = 2'd0;
    logic signed [7:0] err9, err8, err7, err6, err5;
    logic        sample, clkc, drdy, ovr, tph;
    logic [9:0]  ap, bp, an, bn;
    logic [13:0] dout;

    rumle_ctrl dut (
        .clk(clk), .rstn(rstn), .test_en(test_en), .cap_sel(cap_sel), .rep(rep),
        .err9(err9), .err8(err8), .err7(err7), .err6(err6), .err5(err5),
        .q(q), .qb(!q), .sample(sample), .clkc(clkc),
        .ap(ap), .bp(bp), .an(an), .bn(bn),
        .dout(dout), .drdy(drdy), .ovr(ovr), .tph(tph)
    );

    always #78.125 clk = !clk;

    // VECTORS
    integer file, status, kind, setting, forced_code, forced_ones, e9, e8, e7, e6, e5, select, error_units, results;
    real    vin, top_first;
    bit     forced, have_vector;
    string  path;

    // IDEAL DAC
    // Half weights in units, A and B halves of each side. A test vector puts error_units on each
    // half of C8 of the P side.
    real weight_ap [10], weight_bp [10], weight_an [10], weight_bn [10];
    real held_p, held_n;

    function automatic real units_p();
        real units = 0.0;
        for (int i = 0; i < 10; i++)
            units += real'(ap[i]) * weight_ap[i] + real'(bp[i]) * weight_bp[i];
        return units;
    endfunction

    function automatic real units_n();
        real units = 0.0;
        for (int i = 0; i < 10; i++)
            units += real'(an[i]) * weight_an[i] + real'(bn[i]) * weight_bn[i];
        return units;
    endfunction

    function automatic real total_p();
        real units = 0.0;
        for (int i = 0; i < 10; i++)
            units += weight_ap[i] + weight_bp[i];
        return units;
    endfunction

    function automatic real total_n();
        real units = 0.0;
        for (int i = 0; i < 10; i++)
            units += weight_an[i] + weight_bn[i];
        return units;
    endfunction

    // top-plate difference in LSB: one unit of a 1024-unit side is half an LSB
    function automatic real top_difference();
        return vin + 512.0 * ((units_p() - held_p) / total_p() - (units_n() - held_n) / total_n());
    endfunction

    function automatic void set_weights(input real error);
        for (int i = 0; i < 10; i++) begin
            weight_ap[i] = i == 9 ? 1.0 : real'(2 ** i);
            weight_bp[i] = weight_ap[i];
            weight_an[i] = weight_ap[i];
            weight_bn[i] = weight_ap[i];
        end
        weight_ap[8] += error;
        weight_bp[8] += error;
    endfunction

    always @(negedge sample) begin
        held_p = units_p();
        held_n = units_n();
    end

    // COMPARATOR MODEL
    // The decisions it gives are kept as the search code and the count of ones of the conversion.
    integer decided, ones;
    bit     decision;

    always @(negedge sample) begin
        decided = 0;
        ones = 0;
    end

    always @(negedge clk) begin
        if (dut.comparing) begin
            if (!forced)
                decision = top_difference() > 0.0;
            else if (dut.cycle < 16)
                decision = forced_code[15 - dut.cycle];
            else
                decision = (dut.cycle - 15) <= forced_ones;
            if (dut.cycle < 16)
                decided = 2 * decided + decision;
            else
                ones += decision;
            q <= decision;
            if (dut.cycle == 16) top_first = top_difference();
        end
    end

    task automatic next_vector();
        status = $fscanf(file, "%d", kind);
        if (status != 1) begin
            if (!$feof(file)) $fatal(1, "garbled vector");
            have_vector = 1'b0;
            return;
        end
        {e9, e8, e7, e6, e5} = '0;
        error_units = 0;
        select = 0;
        setting = 0;
        forced = 1'b0;
        if (kind == 0) begin
            if ($fscanf(file, "%f", vin) != 1) $fatal(1, "garbled vector");
        end else if (kind == 1) begin
            status = $fscanf(file, "%d %d %d %d %d %d %d %d", setting, forced_code, forced_ones, e9, e8, e7, e6, e5);
            if (status != 8 || setting < 0 || setting > 3) $fatal(1, "garbled vector");
            forced = 1'b1;
        end else if (kind == 2) begin
            if ($fscanf(file, "%d %f %d", select, vin, error_units) != 3) $fatal(1, "garbled vector");
        end else begin
            $fatal(1, "unknown vector kind %0d", kind);
        end
        set_weights(real'(error_units));
        {err9, err8, err7, err6, err5} = {8'(e9), 8'(e8), 8'(e7), 8'(e6), 8'(e5)};
    endtask

    // TEST_EN, CAP_SEL and REP change only while the controller is held in reset.
    task automatic set_mode();
        if (test_en != (kind == 2) || cap_sel != 3'(select) || rep != 2'(setting)) begin
            rstn = 1'b0;
            test_en = kind == 2;
            cap_sel = 3'(select);
            rep = 2'(setting);
            #400 rstn = 1'b1;
        end
    endtask

    initial begin
        if (!$value$plusargs("vectors=%s", path)) $fatal(1, "no +vectors=FILE");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open %0s", path);
        have_vector = 1'b1;
        results = 0;
        next_vector();
        test_en = kind == 2;
        cap_sel = 3'(select);
        rep = 2'(setting);
        #400 rstn = 1'b1;
    end

    // one vector a conversion, or a pair in test mode, changed while sampling
    always @(posedge clk) begin
        if (rstn && dut.run && dut.cycle == 5'd2 && !sample) $fatal(1, "sample low in cycle 2");
        if (drdy) begin
            if (kind == 2)
                $display("test %0d %0.4f %0d %0d %0d %0d %0d %0d %0.6f", select, vin, error_units, tph, dout, ovr,
                         decided, ones, top_first);
            else if (forced)
                $display("forced %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d", setting, forced_code, forced_ones, e9, e8, e7, e6,
                         e5, dout, ovr);
            else
                $display("analog %0.4f %0d %0d %0d", vin, dout, ovr, decided);
            results += 1;
            if (kind != 2 || results == 2) begin
                results = 0;
                next_vector();
                if (!have_vector) $finish;
                set_mode();
            end
        end
    end

    initial begin
        #10_000_000 $fatal(1, "time-out");
    end

endmodule
