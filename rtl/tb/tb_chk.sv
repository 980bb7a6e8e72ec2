// tb_chk: runs prbs_chk in Icarus on words read from a file. Bench only (not product).
// Plusargs: +FILE=<path> +N=<words> +SEL=<0..3>. The file holds, per word, two hex
// numbers separated by white space: the word32 and its count flag (0 or 1), read with
// $readmemh as a flat list (entry 2k the word, 2k+1 the flag).
// Prints "errors=E checked=C locked=L" once after the last word.
`timescale 1ns / 1ps
module tb_chk;
    localparam int MAXW = 1 << 16;   // 2 Mbit, far above a lane run
    logic        clk = 1'b0, rst_n = 1'b0;
    logic [1:0]  sel;
    logic [31:0] word = '0;
    logic        valid = 1'b0, count_en = 1'b0;
    logic [31:0] errors, checked;
    logic        locked;
    logic [31:0] mem [0:2*MAXW-1];
    string       file;
    int          n, sel_arg;

    always #5 clk = ~clk;

    prbs_chk u_chk (.clk, .rst_n, .sel, .word, .valid, .count_en, .errors, .checked, .locked);

    initial begin
        if (!$value$plusargs("FILE=%s", file)) $fatal(1, "tb_chk: no +FILE");
        if (!$value$plusargs("N=%d", n)) $fatal(1, "tb_chk: no +N");
        if (n < 0 || n > MAXW) $fatal(1, "tb_chk: N=%0d out of range", n);
        if (!$value$plusargs("SEL=%d", sel_arg)) sel_arg = 0;
        sel = sel_arg[1:0];
        if (n > 0) begin
            mem[2*n-1] = 'x;
            $readmemh(file, mem, 0, 2*n-1);
            if ($isunknown(mem[2*n-1])) $fatal(1, "tb_chk: file has fewer than %0d words", n);
        end
        #12 rst_n = 1'b1;
        for (int k = 0; k < n; k++) begin
            @(negedge clk);
            if ($isunknown(mem[2*k]) || mem[2*k+1] > 1) $fatal(1, "tb_chk: bad entry %0d", k);
            word     = mem[2*k];
            count_en = mem[2*k+1][0];
            valid    = 1'b1;
        end
        @(negedge clk);
        valid = 1'b0;
        count_en = 1'b0;
        repeat (4) @(negedge clk);       // counters lag the word by three pipeline stages
        $display("errors=%0d checked=%0d locked=%0d", errors, checked, locked);
        $finish;
    end
endmodule
