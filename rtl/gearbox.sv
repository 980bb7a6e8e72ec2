// gearbox: word32 at clk100 -> word16 at clk200, bit 0 first on the line.
//
// clk200 is exactly 2x clk100 with rising edges aligned (both from one clock tree).
// The first word16 of a word32 is in_word[15:0], the next is in_word[31:16].
//
// Crossing (phase toggle, capture on the mid edge): a clk100 flop toggles tog100
// every clk100 cycle. clk200 samples it into tog200 on every edge. On the clk200 edge
// that is NOT coincident with a clk100 edge (the "mid" edge, 5 ns after one) tog100
// has already flipped while tog200 still holds the value from the coincident edge, so
// mid = tog100 ^ tog200. Only on mid edges is in_word/in_valid captured. Every path
// clk100 -> clk200 (in_word, in_valid, tog100) is therefore launched on a clk100 edge
// and captured one clk200 period (5 ns) later, a full-cycle path at 200 MHz, with the
// ordinary same-edge hold check of a synchronous design at the coincident edge. The
// phase is found from the toggle itself, so no reset alignment between the domains
// is needed.
//
// Latency: in_word is launched by clk100 edge C0. out_word = in_word[15:0] from the
// next clk200 edge (C0 + 5 ns, mid edge) and in_word[31:16] from the one after
// (C0 + 10 ns, the next coincident edge): 1 and 2 clk200 cycles after C0. out_valid
// is in_valid of that word for both halves.
//
// Reset: rst_n asserts asynchronously; its release is expected synchronous to clk100
// (a clk100 edge is also a clk200 edge).
module gearbox (
    input  logic        clk100,
    input  logic        clk200,
    input  logic        rst_n,
    input  logic [31:0] in_word,
    input  logic        in_valid,
    output logic [15:0] out_word,
    output logic        out_valid
);
    // clk100 domain: phase toggle.
    logic tog100;
    always_ff @(posedge clk100 or negedge rst_n) begin
        if (!rst_n) tog100 <= 1'b0;
        else        tog100 <= ~tog100;
    end

    // clk200 domain.
    logic        tog200;
    logic        mid;
    logic [15:0] hi_q;     // in_word[31:16], held for the coincident edge
    logic        hv_q;     // in_valid, held with it

    assign mid = tog100 ^ tog200;

    always_ff @(posedge clk200 or negedge rst_n) begin
        if (!rst_n) begin
            tog200    <= 1'b0;
            hi_q      <= '0;
            hv_q      <= 1'b0;
            out_word  <= '0;
            out_valid <= 1'b0;
        end else begin
            tog200 <= tog100;
            if (mid) begin
                out_word  <= in_word[15:0];
                out_valid <= in_valid;
                hi_q      <= in_word[31:16];
                hv_q      <= in_valid;
            end else begin
                out_word  <= hi_q;
                out_valid <= hv_q;
            end
        end
    end
endmodule
