// tb_vcsel_ctrl: cocotb harness for vcsel_ctrl. Bench only (not product).
//
// - Clocks: clk200 and clk100 made in one process, rising edges in one time step (as from one
//   clock tree); clk_stop freezes both (the reset test asserts rst_n with no clock edge).
// - Bias block stand-in: bias_ok follows bias_en, rising 300 ns after it and falling with it;
//   bias_kill holds it low (no reference current).
// - Sampler stand-in: word16 is regrouped into word32 (low half first, as the line sends it)
//   and fed back as chk_word / chk_valid, XORed with flip (error injection), while loopback is
//   high; otherwise chk_word holds and chk_valid is low.
// - CHK is passed to vcsel_ctrl: the suites that need no checker build without it, since
//   prbs_chk's counter logic costs about 0.1 ms of Icarus time a clk100 cycle even when idle.
// - Thermometer watch (th_watch): th_multi, th_offtick, th_notherm, th_clears, th_steps.
`timescale 1ns / 1ps
module tb_vcsel_ctrl #(
    parameter bit CHK = 1'b1        // vcsel_ctrl's CHK: 0 where a test needs no checker
) (
    input  logic         rst_n,
    input  logic         clk_stop,
    input  logic [7:0]   reg_addr,
    input  logic [15:0]  reg_wdata,
    input  logic         reg_we,
    input  logic         reg_re,
    output logic [15:0]  reg_rdata,
    output logic         clk100,
    output logic         clk200,
    output logic [15:0]  word16,
    output logic [188:0] th,
    output logic         bias_en,
    output logic         drv_en,
    input  logic         bias_kill,
    output logic         bias_ok,
    input  logic         loopback,
    input  logic [31:0]  flip,
    output logic [31:0]  chk_word,
    output logic         chk_valid,
    output logic         irq,
    output logic [7:0]   ones,
    output int           th_multi,
    output int           th_offtick,
    output int           th_notherm,
    output int           th_clears,
    output int           th_steps
);
    initial begin
        clk100 = 1'b0;
        clk200 = 1'b0;
    end
    always begin
        #2.5 if (!clk_stop) begin clk200 = 1'b1; clk100 = ~clk100; end
        #2.5 clk200 = 1'b0;
    end

    logic bias_dly;
    assign #(300, 0) bias_dly = bias_en;
    assign bias_ok = bias_dly && !bias_kill;

    vcsel_ctrl #(.CHK(CHK)) u_dut (.clk100, .clk200, .rst_n, .reg_addr, .reg_wdata, .reg_we, .reg_re,
                      .reg_rdata, .word16, .th, .bias_en, .drv_en, .bias_ok, .chk_word,
                      .chk_valid, .irq);

    // Sampler stand-in. On a coincident edge the word16 before it is a word's low half; on the
    // mid edge after it, its high half.
    logic [15:0] lo_q;
    logic        lov_q;
    always_ff @(posedge clk200 or negedge rst_n) begin
        if (!rst_n) begin
            lo_q      <= '0;
            lov_q     <= 1'b0;
            chk_word  <= '0;
            chk_valid <= 1'b0;
        end else if (!loopback) begin        // sampler idle (prbs_chk's logic is slow in Icarus)
            chk_valid <= 1'b0;
        end else if (clk100) begin           // coincident edge (clk100 has just risen)
            lo_q  <= word16;
            lov_q <= u_dut.word16_valid;
        end else begin                       // mid edge
            chk_word  <= {word16, lo_q} ^ flip;
            chk_valid <= lov_q && u_dut.word16_valid;
        end
    end

    th_watch u_watch (.clk(clk100), .stb(u_dut.stb), .th, .code(u_dut.code), .ones,
                      .multi(th_multi), .offtick(th_offtick), .bad(th_notherm),
                      .clears(th_clears), .steps(th_steps));
endmodule
