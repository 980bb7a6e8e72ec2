// tb_words: prbs_gen -> gearbox in Icarus; prints the word16 stream in line order.
// Bench only (not product). Plusargs: +N=<words to print> +SEL=<0..3>.
// Prints one line "w16 XXXX" per valid word16, then "done"; $fatal if the stream
// does not start or stops within a bounded number of cycles.
`timescale 1ns / 1ps
module tb_words;
    logic        clk100 = 1'b0, clk200 = 1'b0, rst_n = 1'b0, en = 1'b0;
    logic [1:0]  sel;
    logic [31:0] word;
    logic        valid;
    logic [15:0] w16;
    logic        w16_valid;
    int          n, sel_arg, printed, cycles;

    // Aligned clocks from one process: each clk200 rise toggles clk100, so both
    // rising edges fall in one time step, as from one clock tree.
    always begin
        #2.5 clk200 = 1'b1; clk100 = ~clk100;
        #2.5 clk200 = 1'b0;
    end

    prbs_gen u_gen (.clk(clk100), .rst_n, .en, .sel, .word, .valid);
    gearbox  u_gb  (.clk100, .clk200, .rst_n, .in_word(word), .in_valid(valid),
                    .out_word(w16), .out_valid(w16_valid));

    initial begin
        if (!$value$plusargs("N=%d", n)) n = 16;
        if (!$value$plusargs("SEL=%d", sel_arg)) sel_arg = 0;
        sel = sel_arg[1:0];
        printed = 0;
        cycles = 0;
        #12 rst_n = 1'b1;                       // released between edges
        @(negedge clk100) en = 1'b1;
    end

    // Sample at the falling edge, half a clk200 period after the output changed.
    always @(negedge clk200) begin
        cycles = cycles + 1;
        if (rst_n && w16_valid && printed < n) begin
            $display("w16 %04x", w16);
            printed = printed + 1;
            if (printed == n) begin
                $display("done");
                $finish;
            end
        end
        if (cycles > 2 * n + 64) $fatal(1, "tb_words: stream stalled after %0d of %0d words", printed, n);
    end
endmodule
