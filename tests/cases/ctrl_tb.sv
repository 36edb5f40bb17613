// Controller testbench: forced decisions and counts, and a noise-free comparator on an ideal DAC.
`timescale 1ns / 1ps

module ctrl_tb;

    logic clk = 1'b0, rstn = 1'b0, q = 1'b0;
    logic signed [7:0] err9, err8, err7, err6, err5;
    logic        sample, clkc, drdy, ovr, tph;
    logic [9:0]  ap, bp, an, bn;
    logic [13:0] dout;

    rumle_ctrl dut (
        .clk(clk), .rstn(rstn), .test_en(1'b0), .cap_sel(3'd0),
        .err9(err9), .err8(err8), .err7(err7), .err6(err6), .err5(err5),
        .q(q), .qb(!q), .sample(sample), .clkc(clkc),
        .ap(ap), .bp(bp), .an(an), .bn(bn),
        .dout(dout), .drdy(drdy), .ovr(ovr), .tph(tph)
    );

    always #78.125 clk = !clk;

    // VECTORS
    integer file, status, kind, forced_code, forced_ones, e9, e8, e7, e6, e5;
    real    vin;
    bit     forced, have_vector;
    string  path;

    function automatic real side_step(input logic [9:0] a, input logic [9:0] b);
        real units = 0.0;
        for (int i = 0; i < 10; i++)
            units += (real'(b[i]) - real'(!a[i])) * (i == 9 ? 1.0 : real'(2 ** i));
        return units;
    endfunction

    // top-plate difference in LSB: one unit on one side is half an LSB
    function automatic real top_difference();
        return vin + (side_step(ap, bp) - side_step(an, bn)) / 2.0;
    endfunction

    // COMPARATOR MODEL
    always @(negedge clk) begin
        if (dut.converting) begin
            if (!forced)
                q <= top_difference() > 0.0;
            else if (dut.cycle < 16)
                q <= forced_code[15 - dut.cycle];
            else
                q <= (dut.cycle - 15) <= forced_ones;
        end
    end

    task automatic next_vector();
        status = $fscanf(file, "%d", kind);
        if (status != 1) begin
            if (!$feof(file)) $fatal(1, "garbled vector");
            have_vector = 1'b0;
            return;
        end
        if (kind == 0) begin
            if ($fscanf(file, "%f", vin) != 1) $fatal(1, "garbled vector");
            forced = 1'b0;
            {e9, e8, e7, e6, e5} = '0;
        end else begin
            status = $fscanf(file, "%d %d %d %d %d %d %d", forced_code, forced_ones, e9, e8, e7, e6, e5);
            if (status != 7) $fatal(1, "garbled vector");
            forced = 1'b1;
        end
        {err9, err8, err7, err6, err5} = {8'(e9), 8'(e8), 8'(e7), 8'(e6), 8'(e5)};
    endtask

    initial begin
        if (!$value$plusargs("vectors=%s", path)) $fatal(1, "no +vectors=FILE");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open %0s", path);
        have_vector = 1'b1;
        next_vector();
        #400 rstn = 1'b1;
    end

    // one vector a conversion, changed while sampling
    always @(posedge clk) begin
        if (rstn && dut.run && dut.cycle == 5'd2 && !sample) $fatal(1, "sample low in cycle 2");
        if (drdy) begin
            if (forced)
                $display("forced %0d %0d %0d %0d %0d %0d %0d %0d %0d", forced_code, forced_ones, e9, e8, e7, e6, e5, dout, ovr);
            else
                $display("analog %0.4f %0d %0d %0d", vin, dout, ovr, dut.code);
            next_vector();
            if (!have_vector) $finish;
        end
    end

    initial begin
        #10_000_000 $fatal(1, "time-out");
    end

endmodule
