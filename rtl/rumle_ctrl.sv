// RUMLE SAR sequencer, residue estimator and output sum.

module rumle_ctrl (
    input  logic        clk,
    input  logic        rstn,          // from the power cell, asynchronous assert
    input  logic        test_en,
    input  logic [2:0]  cap_sel,
    input  logic signed [7:0] err9,    // 1/16 LSB
    input  logic signed [7:0] err8,
    input  logic signed [7:0] err7,
    input  logic signed [7:0] err6,
    input  logic signed [7:0] err5,
    input  logic        q,             // SR latch, 1 = P side higher
    input  logic        qb,
    output logic        sample,
    output logic        clkc,
    output logic [9:0]  ap,            // P side A halves, 1 = VREF
    output logic [9:0]  bp,            // P side B halves
    output logic [9:0]  an,
    output logic [9:0]  bn,
    output logic [13:0] dout,
    output logic        drdy,
    output logic        ovr,
    output logic        tph
);

    localparam int CYCLES = 32;
    localparam int FIRST  = 6;         // first decision cycle
    localparam int REPEAT = 16;        // first repeat cycle

    // RESET SYNCHRONISER
    logic [1:0] rst_sync;
    logic       run;

    always_ff @(posedge clk or negedge rstn)
        if (!rstn) rst_sync <= 2'b00;
        else       rst_sync <= {rst_sync[0], 1'b1};

    assign run = rst_sync[1];

    // SEQUENCE
    logic [4:0] cycle;
    logic       converting;            // decisions and repeats, cycles 6 to 31

    always_ff @(posedge clk or negedge run)
        if (!run) begin
            cycle      <= '0;
            converting <= 1'b0;
        end else begin
            cycle      <= cycle + 5'd1;
            converting <= (cycle >= FIRST - 1) && (cycle != CYCLES - 1);
        end

    assign sample = !converting;

    // The comparator evaluates while clkc is low, so it follows the clock only in the conversion cycles.
    assign clkc = clk | !converting;

    // The decision of a low phase is registered at the rising edge that ends its cycle.
    logic decide, repeat_step;

    assign decide      = converting && (cycle < REPEAT);
    assign repeat_step = converting && (cycle >= REPEAT) && (cycle != CYCLES - 1);

    // SAR REGISTER AND DAC
    logic [9:0] code;
    logic [4:0] ones;
    logic [3:0] bit_index;

    assign bit_index = 4'(REPEAT - 1 - cycle);   // 9 at cycle 6, 0 at cycle 15

    always_ff @(posedge clk or negedge run)
        if (!run) begin
            code <= '0;
            ones <= '0;
            ap   <= '1;
            bp   <= '0;
            an   <= '1;
            bn   <= '0;
        end else if (cycle == CYCLES - 1) begin
            ap <= '1;
            bp <= '0;
            an <= '1;
            bn <= '0;
        end else if (decide) begin
            code[bit_index] <= q;
            if (bit_index != 0) begin
                // C(bit_index - 1): the higher side's A half down, the other side's B half up
                if (q) begin
                    ap[bit_index - 1] <= 1'b0;
                    bn[bit_index - 1] <= 1'b1;
                end else begin
                    an[bit_index - 1] <= 1'b0;
                    bp[bit_index - 1] <= 1'b1;
                end
            end else begin
                // half-LSB step: one dummy unit on the higher side only
                if (q) ap[9] <= 1'b0;
                else   an[9] <= 1'b0;
            end
            ones <= '0;
        end else if (repeat_step) begin
            ones <= ones + 5'(q);
        end

    // RESIDUE ESTIMATE
    logic [4:0]         count;
    logic signed [5:0]  estimate;

    assign count = ones + 5'(q);       // the sixteenth repeat is taken at the output edge

    always_comb begin
        case (count)
`include "rumle_table.svh"
            default: estimate = '0;
        endcase
    end

    // OUTPUT SUM
    logic signed [16:0] total, base, error_sum;
    logic               clipped, saturated;

    assign base      = 17'sd8 + $signed({3'b000, code, 4'b0000}) - {{11{estimate[5]}}, estimate};
    assign error_sum = (code[9] ? {{9{err9[7]}}, err9} : 17'sd0)
                     + (code[8] ? {{9{err8[7]}}, err8} : 17'sd0)
                     + (code[7] ? {{9{err7[7]}}, err7} : 17'sd0)
                     + (code[6] ? {{9{err6[7]}}, err6} : 17'sd0)
                     + (code[5] ? {{9{err5[7]}}, err5} : 17'sd0);
    assign total     = base + error_sum;

    assign clipped   = (total < 0) || (total > 17'sd16383);
    assign saturated = (code == 10'd0 && count == 5'd0) || (code == 10'd1023 && count == 5'd16);

    always_ff @(posedge clk or negedge run)
        if (!run) begin
            dout <= '0;
            drdy <= 1'b0;
            ovr  <= 1'b0;
        end else if (cycle == CYCLES - 1) begin
            dout <= total < 0 ? 14'd0 : clipped ? 14'd16383 : total[13:0];
            drdy <= 1'b1;
            ovr  <= clipped || saturated;
        end else begin
            drdy <= 1'b0;
        end

    // Test mode is not built yet: the phase flag stays low.
    assign tph = 1'b0;

endmodule
