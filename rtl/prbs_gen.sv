// prbs_gen: PRBS7 / PRBS15 / PRBS31 word generator, 32 bits a clk cycle.
//
// Polynomials (ITU-T O.150 style, no inversion):
//   sel 0: PRBS7   x^7  + x^6  + 1   b[n] = b[n-7]  ^ b[n-6]
//   sel 1: PRBS15  x^15 + x^14 + 1   b[n] = b[n-15] ^ b[n-14]
//   sel 2: PRBS31  x^31 + x^28 + 1   b[n] = b[n-31] ^ b[n-28]
//   sel 3: same as sel 2 (PRBS31).
// Fibonacci LFSR: the state is the last 31 bits of the sequence, hist[k] = b[n-1-k]
// (hist[0] the newest). Each clk cycle with en high it is advanced 32 steps (unrolled),
// and bit n of the sequence goes on word bit (n mod 32): word bit 0 is the first on the line.
// The sequence starts at b[0], the first bit computed from the seed: reset and every
// change of sel load the seed, all ones (hist = 31'h7fff_ffff), so no polynomial can
// start from or fall into the all-zero state.
//
// Timing: word and valid are registered; valid follows en by one cycle (word is the
// 32 bits computed on the edge where en was high). With en low the state and word hold.
// Reset: rst_n asserts asynchronously; its release is expected synchronous to clk.
module prbs_gen
    import prbs_pkg::*;
(
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic [1:0]  sel,
    output logic [31:0] word,
    output logic        valid
);
    localparam logic [30:0] SEED = '1;

    logic [30:0] hist_q, hist_d;
    logic [31:0] word_d;
    logic [1:0]  sel_q;


    // 32 steps of one polynomial, unrolled: {new history, word}. With a fixed polynomial
    // every output bit is an XOR of a few history bits (a shallow XOR tree).
    function automatic logic [62:0] step32(input logic [30:0] h0, input logic [1:0] s);
        logic [30:0] h;
        logic [31:0] w;
        logic        b;
        h = h0;
        for (int i = 0; i < 32; i++) begin
            b    = prbs_next(h, s);
            w[i] = b;
            h    = {h[29:0], b};
        end
        step32 = {h, w};
    endfunction

    // Each polynomial advanced separately, then one select; a change of sel restarts
    // the new sequence from the seed (its first 32 steps from the seed are constants).
    logic [62:0] adv;
    always_comb begin
        if (sel != sel_q) begin
            case (sel)
                2'd0:    adv = step32(SEED, 2'd0);
                2'd1:    adv = step32(SEED, 2'd1);
                default: adv = step32(SEED, 2'd2);
            endcase
        end else begin
            case (sel)
                2'd0:    adv = step32(hist_q, 2'd0);
                2'd1:    adv = step32(hist_q, 2'd1);
                default: adv = step32(hist_q, 2'd2);
            endcase
        end
        {hist_d, word_d} = adv;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            hist_q <= SEED;
            sel_q  <= 2'd0;
            word   <= '0;
            valid  <= 1'b0;
        end else begin
            valid <= en;
            if (en) begin
                hist_q <= hist_d;
                sel_q  <= sel;
                word   <= word_d;
            end
        end
    end
endmodule
