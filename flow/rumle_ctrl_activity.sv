// Activity of the routed controller over one normal conversion, for the power report.

`timescale 1ns / 1ps

module rumle_ctrl_activity;

    localparam real PERIOD = 156.25;

    // A mid-scale code, then repeats of a residue near the threshold (about half of them ones)
    localparam logic [9:0]  CODE    = 10'b1001101011;
    localparam logic [47:0] PATTERN = 48'b1011_0010_1101_1001_0110_1001_1010_0101_1100_1010_0011_0110;

    logic        clk = 1'b0;
    logic        rstn = 1'b0;
    logic        q = 1'b0;
    logic [1:0]  rep = 2'd0;
    logic        sample, clkc, drdy, ovr, tph;
    logic [9:0]  ap, bp, an, bn;
    logic [13:0] dout;
    string       vcd;
    int          repeats, cycles, decision = 0;
    realtime     start;

    rumle_ctrl dut (
        .clk(clk), .rstn(rstn), .test_en(1'b0), .cap_sel(3'd0), .rep(rep),
        .err9(8'sd12), .err8(-8'sd7), .err7(8'sd5), .err6(-8'sd3), .err5(8'sd2),
        .q(q), .qb(!q), .sample(sample), .clkc(clkc),
        .ap(ap), .bp(bp), .an(an), .bn(bn),
        .dout(dout), .drdy(drdy), .ovr(ovr), .tph(tph)
    );

    always #(PERIOD / 2) clk = !clk;

    // COMPARATOR
    // The SR latch takes a new decision 10 ns into each low phase of CLKC and holds it through reset.
    always @(negedge clkc) begin
        #10;
        q <= decision < 10 ? CODE[9 - decision] : PATTERN[47 - (decision - 10)];
        decision = decision == 9 + repeats ? 0 : decision + 1;
    end

    // CONVERSION
    // The first conversion after reset starts from the reset state, so the second one is recorded,
    // exactly 16 + R periods from the DRDY pulse that opens it to the one that ends it.
    initial begin
        if (!$value$plusargs("vcd=%s", vcd)) vcd = "activity.vcd";
        if (!$value$plusargs("rep=%d", rep)) rep = 2'd0;
        repeats = rep == 2'd0 ? 16 : rep == 2'd1 ? 0 : rep == 2'd2 ? 8 : 48;
        cycles  = 16 + repeats;
        #(3.3 * PERIOD) rstn = 1'b1;
        @(posedge drdy);
        $dumpfile(vcd);
        $dumpvars(0, dut);
        start = $realtime;
        #(PERIOD / 2);
        if (sample !== 1'b1) $fatal(1, "the conversion did not start in sampling");
        @(posedge drdy);
        if ($realtime - start < cycles * PERIOD - 0.01 || $realtime - start > cycles * PERIOD + 0.01)
            $fatal(1, "the recorded conversion took %0.2f ns", $realtime - start);
        $display("repeats = %0d dout = %0d ovr = %0d", repeats, dout, ovr);
        $dumpflush;
        $finish;
    end

endmodule
