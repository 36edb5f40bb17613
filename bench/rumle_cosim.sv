// Controller in ngspice through d_cosim, with every port at 32 bits or fewer.
`timescale 1ns / 1ps

// ngspice 45's ivlng maps a port wider than 32 bits wrongly, so the vectors are split in words.
module rumle_cosim (
    input  logic [9:0]  control,       // clk rstn test_en cap_sel[2:0] rep[1:0] q qb
    input  logic [31:0] errors_high,   // err9 err8 err7 err6
    input  logic [7:0]  errors_low,    // err5
    output logic [19:0] dac_p,         // ap bp
    output logic [19:0] dac_n,         // an bn
    output logic [18:0] result         // sample clkc dout[13:0] drdy ovr tph
);

    // d_cosim sets an input that starts at 0 without an event, so a falling reset edge is made
    // here in the first picoseconds, as a rail that powers up with RSTN low would give.
    logic [1:0] start = 2'd0;
    logic       rstn;

    initial begin
        #0.001 start = 2'd1;
        #0.001 start = 2'd2;
    end

    assign rstn = start == 2'd0 ? 1'b1 : start == 2'd1 ? 1'b0 : control[8];

    rumle_ctrl ctrl (
        .clk     (control[9]),
        .rstn    (rstn),
        .test_en (control[7]),
        .cap_sel (control[6:4]),
        .rep     (control[3:2]),
        .q       (control[1]),
        .qb      (control[0]),
        .err9    (errors_high[31:24]),
        .err8    (errors_high[23:16]),
        .err7    (errors_high[15:8]),
        .err6    (errors_high[7:0]),
        .err5    (errors_low),
        .sample  (result[18]),
        .clkc    (result[17]),
        .ap      (dac_p[19:10]),
        .bp      (dac_p[9:0]),
        .an      (dac_n[19:10]),
        .bn      (dac_n[9:0]),
        .dout    (result[16:3]),
        .drdy    (result[2]),
        .ovr     (result[1]),
        .tph     (result[0])
    );

endmodule
