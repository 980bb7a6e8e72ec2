// prbs_chk: self-synchronising PRBS7 / PRBS15 / PRBS31 checker, 32 bits a clk cycle.
//
// Same polynomials and bit order as prbs_gen (sel 0/1/2 = PRBS7/15/31, 3 = PRBS31;
// word bit 0 is the earliest bit). The history holds the last 31 RECEIVED bits,
// hist[k] = r[n-1-k], and each bit is predicted from them (PRBS7: p[n] = r[n-7] ^ r[n-6]),
// so the checker needs no seed and no alignment: it locks to any phase of the sequence.
// A bit is compared once the history holds at least as many received bits as the
// polynomial's order (7, 15, 31); before that it only seeds the history.
// A flipped bit gives 3 errors (itself and the two predictions it feeds); an
// inverted stream gives an error on every compared bit.
//
// Per valid word: all 32 bits enter the history. With count_en high, the word's
// compared bits are added to checked and its mismatches to errors; with count_en
// low the word only feeds the history. Both counters saturate at 2^32-1.
// locked = the history is full for the selected order AND the last valid word had
// no mismatch among its compared bits (whether counted or not); it changes only on
// valid words.
//
// Latency: locked is registered on the clk edge that takes the word (edge 1). The
// counts pass three pipeline stages (mismatch mask, 8-bit popcounts, word count) before
// the 32-bit accumulators, so errors/checked include a word from edge 4 on.
// A change of sel keeps the history (the received bits do not depend on sel).
// Reset: rst_n asserts asynchronously (clears history, counters, locked);
// its release is expected synchronous to clk.
module prbs_chk
    import prbs_pkg::*;
(
    input  logic        clk,
    input  logic        rst_n,
    input  logic [1:0]  sel,
    input  logic [31:0] word,
    input  logic        valid,
    input  logic        count_en,
    output logic [31:0] errors,      // flop outputs ({h, l} of the accumulators below)
    output logic [31:0] checked,
    output logic        locked
);
    logic [30:0] hist_q, hist_d;
    logic        full_q;             // a valid word has been received: history holds >= 32 bits
    logic [5:0]  order;

    always_comb begin
        case (sel)
            2'd0:    order = 6'd7;
            2'd1:    order = 6'd15;
            default: order = 6'd31;
        endcase
    end


    // 32 bits, unrolled: predict each bit from the 31 received before it, compare.
    // Every order is below 32, so after one valid word the history is full (full_q)
    // and all 32 bits are compared; in the first word, bit i is compared if i >= order.
    logic [31:0] err_vec, cmp_vec;
    always_comb begin
        logic [61:0] r;
        // r = received bits in time order: hist_q[30] (oldest) ... hist_q[0], word[0] ... word[31].
        // Bit word[i] is predicted from the bits 7/6 (15/14, 31/28) before it.
        for (int k = 0; k < 31; k++) r[k] = hist_q[30 - k];
        for (int i = 0; i < 31; i++) r[31 + i] = word[i];
        for (int i = 0; i < 32; i++) begin
            logic [30:0] h;              // h[k] = the bit k+1 before word[i]
            for (int k = 0; k < 31; k++) h[k] = r[30 + i - k];
            cmp_vec[i] = full_q || (6'(i) >= order);
            err_vec[i] = cmp_vec[i] && (word[i] != prbs_next(h, sel));
        end
        for (int k = 0; k < 31; k++) hist_d[k] = word[31 - k];
    end

    // Count pipeline, so that no stage holds more than a 7-bit carry chain:
    //   stage 1 (the word's edge): err1_q = mismatch mask, cmp1_q = compared bits
    //   stage 2: four 8-bit popcounts of err1_q
    //   stage 3: their sum, the word's mismatch count (0..32)
    //   stage 4: the 32-bit accumulators.
    logic [31:0] err1_q;
    logic [5:0]  cmp1_q, cmp2_q, cmp3_q, err3_q;
    logic [3:0][3:0] pop2_q;                  // four 8-bit popcounts
    logic        cnt1_q, cnt2_q, cnt3_q;      // the stage holds a valid word with count_en high

    function automatic logic [3:0] popcount8(input logic [7:0] v);
        logic [2:0] a, b;
        a = {2'd0, v[0]} + {2'd0, v[1]} + {2'd0, v[2]} + {2'd0, v[3]};
        b = {2'd0, v[4]} + {2'd0, v[5]} + {2'd0, v[6]} + {2'd0, v[7]};
        popcount8 = {1'b0, a} + {1'b0, b};
    endfunction

    // A 32-bit saturating accumulator of increments <= 32, kept as a 7-bit low part l
    // and a 25-bit high part h, with no 32-bit carry chain: a step is a 7-bit add whose
    // carry loads h from h1, a register holding h + 1, and checks hmax, a register
    // holding &h. Both are rebuilt from h in two registered steps (5-bit group ANDs,
    // then the per-bit toggles), so they are stale for two cycles after a carry; a
    // carry never comes that soon (after one, l <= 127 + 32 - 128 = 31, and three more
    // increments reach at most 127). On a carry with h all ones it saturates (l all
    // ones, sat set) and holds: the value reads 2^32 - 1. Packed as {sat, h, l}.
    function automatic logic [32:0] acc_step(input logic [32:0] st, input logic [24:0] h1,
                                             input logic hmax, input logic [5:0] inc);
        logic        sat;
        logic [24:0] h;
        logic [6:0]  l;
        logic [7:0]  sum;
        {sat, h, l} = st;
        sum = {1'b0, l} + {2'b0, inc};
        if (!sat) begin
            if (sum[7] && hmax) begin
                sat = 1'b1;
                l   = '1;
            end else begin
                l = sum[6:0];
                if (sum[7]) h = h1;
            end
        end
        acc_step = {sat, h, l};
    endfunction

    // The five 5-bit group ANDs of h.
    function automatic logic [4:0] groups(input logic [24:0] h);
        for (int g = 0; g < 5; g++) groups[g] = &h[5 * g +: 5];
    endfunction

    // h + 1 from h and its group ANDs: bit k flips when the bits below it in its group
    // and every lower group are all ones.
    function automatic logic [24:0] inc25(input logic [24:0] h, input logic [4:0] grp);
        for (int k = 0; k < 25; k++) begin
            logic t;
            t = 1'b1;
            for (int j = 5 * (k / 5); j < k; j++) t = t & h[j];
            for (int g = 0; g < k / 5; g++) t = t & grp[g];
            inc25[k] = h[k] ^ t;
        end
    endfunction

    logic [32:0] err_acc, chk_acc;
    logic [24:0] err_h1, chk_h1;
    logic [4:0]  err_grp, chk_grp;
    logic        err_hmax, chk_hmax;
    assign errors  = err_acc[31:0];
    assign checked = chk_acc[31:0];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            hist_q  <= '0;
            full_q  <= 1'b0;
            locked  <= 1'b0;
            err1_q  <= '0;
            cmp1_q  <= '0;
            cnt1_q  <= 1'b0;
            pop2_q  <= '0;
            cmp2_q  <= '0;
            cnt2_q  <= 1'b0;
            err3_q  <= '0;
            cmp3_q  <= '0;
            cnt3_q  <= 1'b0;
            err_acc <= '0;
            chk_acc <= '0;
            err_h1  <= 25'd1;
            chk_h1  <= 25'd1;
            err_grp <= '0;
            chk_grp <= '0;
            err_hmax <= 1'b0;
            chk_hmax <= 1'b0;
        end else begin
            if (valid) begin
                hist_q <= hist_d;
                full_q <= 1'b1;
                locked <= (err_vec == '0);   // history full after this word (order < 32)
            end
            err1_q <= err_vec;
            cmp1_q <= full_q ? 6'd32 : 6'd32 - order;
            cnt1_q <= valid && count_en;
            for (int g = 0; g < 4; g++) pop2_q[g] <= popcount8(err1_q[8 * g +: 8]);
            cmp2_q <= cmp1_q;
            cnt2_q <= cnt1_q;
            err3_q <= ({2'd0, pop2_q[0]} + {2'd0, pop2_q[1]}) + ({2'd0, pop2_q[2]} + {2'd0, pop2_q[3]});
            cmp3_q <= cmp2_q;
            cnt3_q <= cnt2_q;
            err_grp  <= groups(err_acc[31:7]);
            chk_grp  <= groups(chk_acc[31:7]);
            err_h1   <= inc25(err_acc[31:7], err_grp);
            chk_h1   <= inc25(chk_acc[31:7], chk_grp);
            err_hmax <= &err_grp;
            chk_hmax <= &chk_grp;
            if (cnt3_q) begin
                err_acc <= acc_step(err_acc, err_h1, err_hmax, err3_q);
                chk_acc <= acc_step(chk_acc, chk_h1, chk_hmax, cmp3_q);
            end
        end
    end
endmodule
