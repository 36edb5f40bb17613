// Ungated controller, kept as the logic testbench's lockstep reference.

module rumle_ctrl_reference (
    input  logic        clk,
    input  logic        rstn,          // from the power cell, asynchronous assert
    input  logic        test_en,
    input  logic [2:0]  cap_sel,
    input  logic [1:0]  rep,           // repeats: 0 = 16, 1 = none, 2 = 8, 3 = 48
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
    output logic        tph            // side of a test result, 1 = N
);

    localparam int FIRST  = 6;         // first decision cycle
    localparam int SWAP   = 7;         // test mode: the plates swap at the edge that starts this cycle
    localparam int SEARCH = 11;        // test mode: first of the five search decisions
    localparam int REPEAT = 16;        // first repeat cycle

    // RESET SYNCHRONISER
    logic [1:0] rst_sync;
    logic       run;

    always_ff @(posedge clk or negedge rstn)
        if (!rstn) rst_sync <= 2'b00;
        else       rst_sync <= {rst_sync[0], 1'b1};

    assign run = rst_sync[1];

    // REPEATS
    // REP and TEST_EN change only in power-down, so both are read directly.
    logic [5:0] repeats, last;         // last: final cycle of a conversion, 15 + repeats

    always_comb
        case (rep)
            2'd0:    repeats = 6'd16;
            2'd1:    repeats = 6'd0;
            2'd2:    repeats = 6'd8;
            default: repeats = 6'd48;
        endcase

    assign last = 6'd15 + repeats;

    // SEQUENCE
    logic [5:0] cycle;
    logic       converting;            // switch open, cycles 6 to 31
    logic       comparing;             // comparator clocked, from cycle 6, or 11 in test mode

    always_ff @(posedge clk or negedge run)
        if (!run) begin
            cycle      <= '0;
            converting <= 1'b0;
            comparing  <= 1'b0;
        end else begin
            cycle      <= cycle == last ? 6'd0 : cycle + 6'd1;
            converting <= (cycle >= FIRST - 1) && (cycle != last);
            comparing  <= (cycle >= (test_en ? SEARCH : FIRST) - 1) && (cycle != last);
        end

    assign sample = !converting;

    // The comparator evaluates while clkc is low, so it follows the clock only in the comparison cycles.
    assign clkc = clk | !comparing;

    // The decision of a low phase is registered at the rising edge that ends its cycle.
    logic decide, repeat_step;

    assign decide      = comparing && (cycle < REPEAT);
    assign repeat_step = comparing && (cycle >= REPEAT) && (cycle != last);

    // TEST PATTERN
    // Side under test: the selected cap samples VREF on both halves and the lower caps and the dummy
    // sample 0, then the two groups swap. CAP_SEL 5 to 7 select no cap, so both sides stay in reset.
    logic       side;                  // side under test, 0 = P
    logic       next_side, load_side;
    logic [9:0] selected, lower;

    assign selected  = (test_en && cap_sel <= 3'd4) ? 10'b1 << (4'd8 - 4'(cap_sel)) : '0;
    assign lower     = selected != '0 ? (selected - 10'd1) | 10'b10_0000_0000 : '0;
    assign next_side = test_en && !side;
    assign load_side = cycle == last ? next_side : side;

    // SAR REGISTER AND DAC
    logic [9:0] code;
    logic [5:0] ones;
    logic [3:0] bit_index;

    assign bit_index = 4'(REPEAT - 1 - cycle);   // 9 at cycle 6, 0 at cycle 15

    always_ff @(posedge clk or negedge run)
        if (!run) begin
            code <= '0;
            ones <= '0;
            side <= 1'b0;
            ap   <= '1;
            bp   <= '0;
            an   <= '1;
            bn   <= '0;
        end else if (cycle == last || cycle == 6'd0) begin
            // Sampling state for the conversion that samples next. It is loaded again at the end of
            // cycle 0 because the first conversion after reset starts from the reset state.
            side <= load_side;
            ap   <= load_side ? '1 : ~lower;
            bp   <= load_side ? '0 : selected;
            an   <= load_side ? ~lower : '1;
            bn   <= load_side ? selected : '0;
        end else if (test_en && cycle == SWAP - 1) begin
            if (side) begin
                an <= ~selected;
                bn <= lower;
            end else begin
                ap <= ~selected;
                bp <= lower;
            end
        end else if (decide && test_en) begin
            // search on single halves of C4 to C0 of the other side, 8 LSB down to 0.5 LSB
            code[bit_index] <= q;
            if (side) begin
                if (q) ap[bit_index] <= 1'b0;
                else   bp[bit_index] <= 1'b1;
            end else begin
                if (q) bn[bit_index] <= 1'b1;
                else   an[bit_index] <= 1'b0;
            end
            ones <= '0;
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
            ones <= ones + 6'(q);
        end

    // RESIDUE ESTIMATE
    // The last repeat is taken at the output edge. With no repeats the tenth decision is taken
    // there instead, so the code that the sum reads carries the live decision in bit 0.
    logic [5:0]         count;
    logic [9:0]         result_code;
    logic signed [5:0]  estimate;

    assign count       = repeats == 6'd0 ? 6'd0 : ones + 6'(q);
    assign result_code = repeats == 6'd0 ? {code[9:1], q} : code;

    always_comb begin
        case ({rep, count})
`include "rumle_table.svh"
            default: estimate = '0;
        endcase
    end

    // OUTPUT SUM
    logic signed [16:0] total, base, error_sum, test_total;
    logic               clipped, saturated, test_saturated;

    assign base      = 17'sd8 + $signed({3'b000, result_code, 4'b0000}) - {{11{estimate[5]}}, estimate};
    assign error_sum = (result_code[9] ? {{9{err9[7]}}, err9} : 17'sd0)
                     + (result_code[8] ? {{9{err8[7]}}, err8} : 17'sd0)
                     + (result_code[7] ? {{9{err7[7]}}, err7} : 17'sd0)
                     + (result_code[6] ? {{9{err6[7]}}, err6} : 17'sd0)
                     + (result_code[5] ? {{9{err5[7]}}, err5} : 17'sd0);
    assign total     = base + error_sum;

    assign clipped   = (total < 0) || (total > 17'sd16383);
    assign saturated = (result_code == 10'd0 && count == 6'd0) || (result_code == 10'd1023 && count == repeats);

    // Test mode: the top-plate difference after the swap, 16 L - T(n) with L from -15.5 to 15.5 LSB,
    // as a signed word. The search saturates at either end when every repeat agrees with it.
    assign test_total     = $signed({8'b0, result_code[4:0], 4'b0000}) - 17'sd248 - {{11{estimate[5]}}, estimate};
    assign test_saturated = (result_code[4:0] == 5'd0 && count == 6'd0) || (result_code[4:0] == 5'd31 && count == repeats);

    always_ff @(posedge clk or negedge run)
        if (!run) begin
            dout <= '0;
            drdy <= 1'b0;
            ovr  <= 1'b0;
            tph  <= 1'b0;
        end else if (cycle == last) begin
            if (test_en) begin
                dout <= test_total[13:0];
                ovr  <= test_saturated;
            end else begin
                dout <= total < 0 ? 14'd0 : clipped ? 14'd16383 : total[13:0];
                ovr  <= clipped || saturated;
            end
            drdy <= 1'b1;
            tph  <= test_en && side;
        end else begin
            drdy <= 1'b0;
        end

endmodule
