// RUMLE SAR sequencer, residue estimator and output sum, with a clock gate on each register group.

module rumle_ctrl (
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
    logic [5:0] repeats, penultimate;  // penultimate: the cycle before the last, 14 + repeats

    always_comb
        case (rep)
            2'd0:    repeats = 6'd16;
            2'd1:    repeats = 6'd0;
            2'd2:    repeats = 6'd8;
            default: repeats = 6'd48;
        endcase

    assign penultimate = 6'd14 + repeats;

    // CYCLE COUNTER
    // The counter and the reset synchroniser are the only flops on the free-running clock.
    logic [5:0] cycle;
    logic       finishing;             // last cycle of a conversion, 15 + repeats

    always_ff @(posedge clk or negedge run)
        if (!run) cycle <= '0;
        else      cycle <= finishing ? 6'd0 : cycle + 6'd1;

    // STATUS FLAGS
    logic       converting;            // switch open, cycles 6 to the last
    logic       comparing;             // comparator clocked, from cycle 6, or 11 in test mode
    logic [3:0] next_status;
    logic       status_clock;

    // Every comparison with the counter is an equality, so that no adder follows it.
    assign next_status = {(converting || cycle == FIRST - 1) && !finishing,
                          (comparing || cycle == (test_en ? SEARCH : FIRST) - 1) && !finishing,
                          cycle == penultimate,
                          finishing};

    rumle_clock_gate status_gate (.clk(clk), .enable(next_status != {converting, comparing, finishing, drdy}),
                                  .gated(status_clock));

    always_ff @(posedge status_clock or negedge run)
        if (!run) {converting, comparing, finishing, drdy} <= '0;
        else      {converting, comparing, finishing, drdy} <= next_status;

    assign sample = !converting;

    // COMPARATOR CLOCK
    // The comparator evaluates while CLKC is low, so CLKC follows the clock only in the comparison
    // cycles. Its gate runs on the inverted clock, whose latch takes COMPARING while CLK is high, and
    // RUN lifts CLKC at once when PD is asserted in a low phase.
    logic clock_inverted, comparator_clock;

    assign clock_inverted = !clk;

    rumle_clock_gate comparator_gate (.clk(clock_inverted), .enable(comparing), .gated(comparator_clock));

    assign clkc = !(comparator_clock && run);

    // The decision of a low phase is registered at the rising edge that ends its cycle.
    logic decide, repeat_step;

    assign decide      = comparing && cycle[5:4] == 2'd0;
    assign repeat_step = comparing && cycle[5:4] != 2'd0 && !finishing;

    // TEST PATTERN
    // Side under test: the selected cap samples VREF on both halves and the lower caps and the dummy
    // sample 0, then the two groups swap. CAP_SEL 5 to 7 select no cap, so both sides stay in reset.
    logic       side;                  // side under test, 0 = P
    logic       next_side, load_side;
    logic [9:0] selected, lower;

    assign selected  = (test_en && cap_sel <= 3'd4) ? 10'b1 << (4'd8 - 4'(cap_sel)) : '0;
    assign lower     = selected != '0 ? (selected - 10'd1) | 10'b10_0000_0000 : '0;
    assign next_side = test_en && !side;
    assign load_side = finishing ? next_side : side;

    // DAC
    // The sampling state for the conversion that samples next is loaded at the output edge. In test
    // mode it is loaded again at the end of cycle 0, because the first conversion after reset starts
    // from the reset state, which is the sampling state of normal mode.
    logic       load, swap, higher_clock, lower_clock;
    logic [9:0] slot;                  // one-hot, the cycle that decides bit i, 15 - i

    assign load = finishing || (test_en && cycle == 6'd0);
    assign swap = test_en && cycle == SWAP - 1;

    always_comb
        for (int index = 0; index < 10; index++)
            slot[index] = cycle == 6'(REPEAT - 1 - index);

    // A decision that finds the P side higher moves only AP and BN, the other only AN and BP. Each
    // pair is clocked only when its own steps are due, so Q is left out of the conditions below.
    rumle_clock_gate #(.STRONG(1'b1)) higher_gate (.clk(clk), .enable(load || swap || (decide && q)),
                                                   .gated(higher_clock));
    rumle_clock_gate #(.STRONG(1'b1)) lower_gate (.clk(clk), .enable(load || swap || (decide && !q)),
                                                  .gated(lower_clock));

    always_ff @(posedge higher_clock or negedge run)
        if (!run) begin
            side <= 1'b0;
            ap   <= '1;
            bn   <= '0;
        end else if (load) begin
            side <= load_side;
            ap   <= load_side ? '1 : ~lower;
            bn   <= load_side ? selected : '0;
        end else if (swap) begin
            if (side) bn <= lower;
            else      ap <= ~selected;
        end else if (decide && test_en) begin
            // search on single halves of C4 to C0 of the other side, 8 LSB down to 0.5 LSB
            for (int index = 0; index < 5; index++)
                if (slot[index]) begin
                    if (side) ap[index] <= 1'b0;
                    else      bn[index] <= 1'b1;
                end
        end else if (decide) begin
            // bit i steps C(i - 1): the P side's A half down, the N side's B half up
            for (int index = 1; index < 10; index++)
                if (slot[index]) begin
                    ap[index - 1] <= 1'b0;
                    bn[index - 1] <= 1'b1;
                end
            if (slot[0]) ap[9] <= 1'b0;          // half-LSB step: one dummy unit
        end

    always_ff @(posedge lower_clock or negedge run)
        if (!run) begin
            bp <= '0;
            an <= '1;
        end else if (load) begin
            bp <= load_side ? '0 : selected;
            an <= load_side ? ~lower : '1;
        end else if (swap) begin
            if (side) an <= ~selected;
            else      bp <= lower;
        end else if (decide && test_en) begin
            for (int index = 0; index < 5; index++)
                if (slot[index]) begin
                    if (side) bp[index] <= 1'b1;
                    else      an[index] <= 1'b0;
                end
        end else if (decide) begin
            for (int index = 1; index < 10; index++)
                if (slot[index]) begin
                    an[index - 1] <= 1'b0;
                    bp[index - 1] <= 1'b1;
                end
            if (slot[0]) an[9] <= 1'b0;
        end

    // REPEAT COUNT
    // Ones found in the repeats before the last, cleared at the output edge. The gate passes only the
    // repeats that find the P side higher.
    logic [5:0] ones;
    logic       count_clock;

    rumle_clock_gate count_gate (.clk(clk), .enable((repeat_step && q) || (finishing && ones != '0)),
                                 .gated(count_clock));

    always_ff @(posedge count_clock or negedge run)
        if (!run)                    ones <= '0;
        else if (finishing)          ones <= '0;
        else if (repeat_step)        ones <= ones + 6'd1;

    // RESIDUE ESTIMATE
    // Each decision leaves its step on the DAC lines, so the code is read back from them. In normal
    // mode bit i is the N side's B half of C(i - 1) and bit 0 the P side's dummy, in test mode the
    // searched halves of the other side. The last repeat, or the tenth decision with no repeats, is
    // taken live at the output edge. Outside the last cycle the operands are held at zero, so the
    // adders switch twice a conversion.
    logic [9:0]         decided, result_code;
    logic               live;
    logic [5:0]         count;
    logic signed [5:0]  estimate;

    assign live        = finishing && q;
    assign decided     = test_en ? {5'd0, side ? ~ap[4:0] : bn[4:0]} : {bn[8:0], !ap[9]};
    assign result_code = !finishing ? '0 : repeats == 6'd0 ? {decided[9:1], live} : decided;
    assign count       = (finishing ? ones : 6'd0) + 6'(live && repeats != 6'd0);

    always_comb begin
        case ({rep, count})
`include "rumle_table.svh"
            default: estimate = '0;
        endcase
    end

    // OUTPUT SUM
    // The sums are only as wide as their ranges. 16 D + 8 - T(n) plus the error words lies between
    // -645 and 17024.
    logic signed [10:0] error_sum;
    logic signed [11:0] adjust;
    logic signed [15:0] total;
    logic signed [9:0]  test_total;
    logic               clipped, saturated, test_saturated;

    assign error_sum = (result_code[9] ? {{3{err9[7]}}, err9} : 11'd0)
                     + (result_code[8] ? {{3{err8[7]}}, err8} : 11'd0)
                     + (result_code[7] ? {{3{err7[7]}}, err7} : 11'd0)
                     + (result_code[6] ? {{3{err6[7]}}, err6} : 11'd0)
                     + (result_code[5] ? {{3{err5[7]}}, err5} : 11'd0);
    assign adjust    = 12'd8 - {{6{estimate[5]}}, estimate} + {error_sum[10], error_sum};
    assign total     = {2'b00, result_code, 4'b0000} + {{4{adjust[11]}}, adjust};

    assign clipped   = total[15] || total[14];
    assign saturated = (result_code == 10'd0 && count == 6'd0) || (result_code == 10'd1023 && count == repeats);

    // Test mode: the top-plate difference after the swap, 16 L - T(n) with L from -15.5 to 15.5 LSB,
    // as a signed word. The search saturates at either end when every repeat agrees with it.
    assign test_total     = {1'b0, result_code[4:0], 4'b0000} - 10'd248 - {{4{estimate[5]}}, estimate};
    assign test_saturated = (result_code[4:0] == 5'd0 && count == 6'd0) || (result_code[4:0] == 5'd31 && count == repeats);

    // OUTPUT REGISTER
    logic output_clock;

    rumle_clock_gate #(.STRONG(1'b1)) output_gate (.clk(clk), .enable(finishing), .gated(output_clock));

    always_ff @(posedge output_clock or negedge run)
        if (!run) begin
            dout <= '0;
            ovr  <= 1'b0;
            tph  <= 1'b0;
        end else if (finishing) begin
            if (test_en) begin
                dout <= {{4{test_total[9]}}, test_total};
                ovr  <= test_saturated;
            end else begin
                dout <= total[15] ? 14'd0 : total[14] ? 14'd16383 : total[13:0];
                ovr  <= clipped || saturated;
            end
            tph <= test_en && side;
        end

endmodule

// CLOCK GATE
// The kit's integrated clock gate in synthesis, and in simulation a latch that is open while CLK is
// low with an AND gate.
module rumle_clock_gate #(
    parameter bit STRONG = 1'b0        // the cell of twice the drive, for about 20 flops
) (
    input  logic clk,
    input  logic enable,
    output logic gated
);

`ifdef SYNTHESIS
    if (STRONG) begin : double_drive
        sky130_fd_sc_hd__dlclkp_2 gate (.CLK(clk), .GATE(enable), .GCLK(gated));
    end else begin : single_drive
        sky130_fd_sc_hd__dlclkp_1 gate (.CLK(clk), .GATE(enable), .GCLK(gated));
    end
`else
    logic open;

    always_latch
        if (!clk) open <= enable;

    assign gated = clk && open;
`endif

endmodule
