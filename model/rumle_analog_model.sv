// Real-number model of the analog half: sampling switches, both capacitor DACs and the comparator.
`timescale 1ns / 1ps

module rumle_analog_model (
    input  real        vinp,
    input  real        vinn,
    input  logic       sample,
    input  logic       clkc,
    input  logic [9:0] ap,
    input  logic [9:0] bp,
    input  logic [9:0] an,
    input  logic [9:0] bn,
    output logic       q,
    output logic       qb
);

    localparam real BOLTZMANN = 1.380649e-23;
    localparam int  HALVES = 20;           // A halves 0 to 9 and B halves 10 to 19, the dummy last in each
    localparam int  MOST = 64;             // comparisons kept for one conversion

    // PARAMETERS
    // Set by the bench from the parameters file before draw() is called.
    real noise_v, offset_sigma_v, offset_v, mismatch, c_unit_f, c_top_f, c_feed_f;
    real vref, temp_k, a2, a3, memory_v;
    real extra_units_p [10];               // planted units on each cap, split over its halves
    real extra_units_n [10];

    // DIE
    real cap_p [HALVES];
    real cap_n [HALVES];
    real total_p, total_n;                 // array plus the fixed top capacitance
    real offset;                           // comparator offset drawn for this die, offset_v included

    // RANDOM STREAMS
    // The die and the noise draw from separate streams, so that a run with other noise keeps its die.
    localparam int DIE = 0, NOISE = 1;
    longint unsigned state [2];

    function automatic longint unsigned splitmix(longint unsigned x);
        longint unsigned z;
        z = x + 64'h9E3779B97F4A7C15;
        z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
        z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
        return z ^ (z >> 31);
    endfunction

    // xorshift64*
    function real uniform(int stream);
        longint unsigned x;
        x = state[stream];
        x = x ^ (x >> 12);
        x = x ^ (x << 25);
        x = x ^ (x >> 27);
        state[stream] = x;
        return (real'((x * 64'h2545F4914F6CDD1D) >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    function real normal(int stream);
        real radius, angle;
        radius = $sqrt(-2.0 * $ln(uniform(stream)));
        angle  = 6.283185307179586 * uniform(stream);
        return radius * $cos(angle);
    endfunction

    function automatic int units(int index);
        return index == 9 ? 1 : 1 << index;
    endfunction

    // Every unit of both sides is drawn in a fixed order, then the offset. The noise stream of a
    // die can be chosen, so that several runs of one die draw different noise.
    task automatic draw(int seed, int stream);
        state[DIE]   = splitmix(64'(seed) * 2);
        state[NOISE] = splitmix(splitmix(64'(seed) * 2 + 1) + 64'(stream));
        for (int half = 0; half < HALVES; half++) begin
            cap_p[half] = 0.0;
            for (int unit = 0; unit < units(half % 10); unit++)
                cap_p[half] += c_unit_f * (1.0 + mismatch * normal(DIE));
        end
        for (int half = 0; half < HALVES; half++) begin
            cap_n[half] = 0.0;
            for (int unit = 0; unit < units(half % 10); unit++)
                cap_n[half] += c_unit_f * (1.0 + mismatch * normal(DIE));
        end
        offset = offset_v + offset_sigma_v * normal(DIE);

        for (int index = 0; index < 10; index++) begin
            cap_p[index]      += 0.5 * extra_units_p[index] * c_unit_f;
            cap_p[index + 10] += 0.5 * extra_units_p[index] * c_unit_f;
            cap_n[index]      += 0.5 * extra_units_n[index] * c_unit_f;
            cap_n[index + 10] += 0.5 * extra_units_n[index] * c_unit_f;
        end

        total_p = c_top_f;
        total_n = c_top_f;
        for (int half = 0; half < HALVES; half++) begin
            total_p += cap_p[half];
            total_n += cap_n[half];
        end
    endtask

    // RECORD OF A CONVERSION
    int  comparisons;                      // since the last opening
    real compared [MOST];                  // V(TOPP) - V(TOPN) without noise, offset or memory
    bit  decided [MOST];

    // SAMPLING
    // The top plates track their inputs while SAMPLE is high, so only the values at the opening count.
    real         held_p, held_n, opened_p, opened_n;
    logic [19:0] bottom_open_p, bottom_open_n;  // {B, A} halves at the opening, 1 = VREF

    always @(negedge sample) begin
        real v, common, sampled;
        v       = vinp - vinn;
        common  = 0.5 * (vinp + vinn);
        sampled = v + a2 * v * v + a3 * v * v * v;
        held_p  = common + 0.5 * sampled;
        held_n  = common - 0.5 * sampled;
        if (noise_v > 0.0) begin
            held_p += $sqrt(BOLTZMANN * temp_k / total_p) * normal(NOISE);
            held_n += $sqrt(BOLTZMANN * temp_k / total_n) * normal(NOISE);
        end
        opened_p      = vinp;
        opened_n      = vinn;
        bottom_open_p = {bp, ap};
        bottom_open_n = {bn, an};
        comparisons   = 0;
    end

    // TOP PLATES
    // Charge conservation on each side from the opening on, with the input's coupling through the open switch.
    function automatic real top_p();
        logic [19:0] now = {bp, ap};
        real charge = 0.0;
        for (int half = 0; half < HALVES; half++)
            if (now[half] != bottom_open_p[half])
                charge += now[half] ? cap_p[half] : -cap_p[half];
        return held_p + (vref * charge + c_feed_f * (vinp - opened_p)) / total_p;
    endfunction

    function automatic real top_n();
        logic [19:0] now = {bn, an};
        real charge = 0.0;
        for (int half = 0; half < HALVES; half++)
            if (now[half] != bottom_open_n[half])
                charge += now[half] ? cap_n[half] : -cap_n[half];
        return held_n + (vref * charge + c_feed_f * (vinn - opened_n)) / total_n;
    endfunction

    // COMPARATOR AND SR LATCH
    // The SR latch holds the decision of each falling CLKC edge until the next one.
    initial begin
        q  = 1'b0;
        qb = 1'b1;
        comparisons = 0;
    end

    always @(negedge clkc) begin
        real difference, trip;
        bit  decision;
        difference = top_p() - top_n();
        trip = difference + offset + (q ? memory_v : -memory_v);
        if (noise_v > 0.0)
            trip += noise_v * normal(NOISE);
        decision = trip > 0.0;
        if (comparisons < MOST) begin
            compared[comparisons] = difference;
            decided[comparisons]  = decision;
        end
        comparisons++;
        q  = decision;
        qb = !decision;
    end

endmodule
