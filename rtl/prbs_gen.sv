// -----------------------------------------------------------------------------------------------
// prbs_gen.sv: PRBS7, PRBS15 and PRBS31 words, 32 bits a cycle
// -----------------------------------------------------------------------------------------------
module prbs_gen (
    input  logic        clk,
    input  logic        rst_n,       // asynchronous assert, release synchronous to clk
    input  logic        en,          // low: state and word hold
    input  logic [1:0]  sel,         // 0/1/2 = PRBS7/15/31, 3 = PRBS31
    output logic [31:0] word,        // bit 0 first on the line
    output logic        valid        // en, one cycle later
);
    // Reset and every change of sel load all ones, so no polynomial starts from or falls into the
    // all-zero state.
    localparam logic [30:0] SEED = '1;

    logic [30:0] hist_q, hist_d;                 // hist[k] = b[n-1-k]
    logic [31:0] word_d;
    logic [1:0]  sel_q;

    // 32 steps of one polynomial, b[t] = b[t - p] ^ b[t - q] with p > q
    // u[m] = b[n + 31 - m]: the history in u[62:32], the 32 new bits below it. Every new bit lags
    // its taps by q or more, so q bits come right on each pass and ceil(32 / q) passes fill the
    // word (6, 3 and 2), where a bit a pass would take 32.
    function automatic logic [62:0] step32(input logic [30:0] h0, input logic [1:0] s);
        logic [62:0] u;
        u = {h0, 32'd0};
        case (s)
            2'd0:    for (int i = 0; i < 6; i++) u = {h0, 32'((u >> 7) ^ (u >> 6))};     // PRBS7
            2'd1:    for (int i = 0; i < 3; i++) u = {h0, 32'((u >> 15) ^ (u >> 14))};   // PRBS15
            default: for (int i = 0; i < 2; i++) u = {h0, 32'((u >> 31) ^ (u >> 28))};   // PRBS31
        endcase
        step32 = u;
    endfunction

    // advance, then select
    // With a fixed polynomial each output bit is a shallow XOR tree of history bits, and the 32
    // steps from the seed are constants.
    /* verilator lint_off UNUSEDSIGNAL */   // adv[62:32]: the old history, shifted out
    logic [62:0] adv;
    /* verilator lint_on UNUSEDSIGNAL */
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
    end

    // new history and the word, first bit at word[0]
    assign hist_d = adv[30:0];
    for (genvar i = 0; i < 32; i++) begin : g_word
        assign word_d[i] = adv[31 - i];
    end

    // registers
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
