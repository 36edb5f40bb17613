// Reset testbench: unknown output bits of the controller, RTL or gate-level, from reset on.
`timescale 1ns / 1ps

module rumle_reset_bench;

    localparam real HALF_PERIOD = 78.125;  // ns
    localparam real SETTLE = 5.0;          // ns, RSTN reaches the outputs through two unit-delay flops
    localparam int  HOLD = 4;              // cycles in reset
    localparam int  CYCLES = 2 * 64 + 12;  // cycles run after each release, two conversions at REP 3
    localparam int  RESULTS = 2;           // least results after each release

    logic        clk = 1'b0, rstn = 1'bx, test_en = 1'b0;
    logic [2:0]  cap_sel = 3'd0;
    logic [1:0]  rep = 2'd0;
    logic        q = 1'b0;
    logic        sample, clkc, drdy, ovr, tph;
    logic [9:0]  ap, bp, an, bn;
    logic [13:0] dout;

    rumle_ctrl ctrl (
        .clk(clk), .rstn(rstn), .test_en(test_en), .cap_sel(cap_sel), .rep(rep),
        .err9(8'sd93), .err8(-8'sd77), .err7(8'sd45), .err6(-8'sd6), .err5(8'sd127),
        .q(q), .qb(!q), .sample(sample), .clkc(clkc),
        .ap(ap), .bp(bp), .an(an), .bn(bn),
        .dout(dout), .drdy(drdy), .ovr(ovr), .tph(tph)
    );

    // DECISIONS
    // A pseudo-random comparator, so that the DAC and the count take many values.
    logic [15:0] lfsr = 16'hACE1;

    always @(negedge clkc) begin
        lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
        q = lfsr[0];
    end

    // UNKNOWN BITS
    int samples = 0, unknowns = 0, results = 0;

    task automatic sample_outputs(string where);
        logic [71:0] outputs;
        int found = 0;
        outputs = {sample, clkc, ap, bp, an, bn, dout, drdy, ovr, tph};
        for (int index = 0; index < 72; index++)
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1)
                found++;
        samples++;
        if (found > 0 && unknowns < 200)
            $display("unknown: %0d bits at %.3f ns (%s): SAMPLE %b CLKC %b AP %b BP %b AN %b BN %b DOUT %b DRDY %b OVR %b TPH %b",
                     found, $realtime, where, sample, clkc, ap, bp, an, bn, dout, drdy, ovr, tph);
        unknowns += found;
    endtask

    // Outputs are sampled just before every clock edge, where they have settled from the last one.
    bit running = 1'b0;

    initial begin
        forever begin
            #(HALF_PERIOD - 0.001);
            if (running)
                sample_outputs(clk ? "before a falling edge" : "before a rising edge");
            #0.001;
            clk = !clk;
        end
    end

    always @(posedge clk)
        if (drdy === 1'b1)
            results++;

    // RSTN falls from its power-up state and is released at a falling edge. REP takes its new setting
    // in power-down.
    task automatic run_mode(bit test, int select, int setting, real assert_at);
        #(assert_at);
        rstn = 1'b0;
        test_en = test;
        cap_sel = 3'(select);
        rep = 2'(setting);
        #(SETTLE);
        sample_outputs("after RSTN fell");
        running = 1'b1;
        repeat (HOLD) @(negedge clk);
        rstn = 1'b1;
        results = 0;
        repeat (CYCLES) @(posedge clk);
        #(SETTLE);
        if (results < RESULTS)
            $fatal(1, "%0d results after the release in mode %0d %0d at REP %0d, expected %0d or more", results, test,
                   select, setting, RESULTS);
    endtask

    initial begin
        run_mode(1'b0, 0, 0, 1.0);
        run_mode(1'b1, 1, 1, 40.0);
        run_mode(1'b1, 7, 2, HALF_PERIOD + 40.0);
        run_mode(1'b0, 0, 3, 17.0);
        run_mode(1'b1, 3, 3, HALF_PERIOD + 17.0);
        run_mode(1'b0, 0, 1, 40.0);
        run_mode(1'b0, 0, 2, HALF_PERIOD + 3.0);
        $display("reset_test samples=%0d unknowns=%0d", samples, unknowns);
        $finish;
    end

endmodule
