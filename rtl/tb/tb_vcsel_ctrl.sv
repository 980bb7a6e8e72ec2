// -----------------------------------------------------------------------------------------------
// tb_vcsel_ctrl.sv: cocotb harness of vcsel_ctrl (bench only)
// -----------------------------------------------------------------------------------------------
`timescale 1ns / 1ps
module tb_vcsel_ctrl #(
    // Suites that need no checker build with CHK = 0, because prbs_chk costs about 0.1 ms of
    // Icarus time a clk100 cycle even when idle.
    parameter bit CHK = 1'b1
) (
    input  logic         rst_n,
    input  logic         clk_stop,   // freezes both clocks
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
    input  logic         bias_kill,  // holds bias_ok low (no reference current)
    output logic         bias_ok,
    input  logic [8:0]   mpd_code,   // the stand-in MPD's light crosses the set point here
    input  logic         mon_sel,    // 1: mon_hi from mon_in (a model), 0: the stand-in
    input  logic         mon_in,
    output logic         mon_hi,
    output logic [7:0]   bias_code,
    output logic         bias_on,
    output logic         apc_on,
    output logic [7:0]   s_code,
    input  logic         loopback,   // word16 back into the checker
    input  logic [31:0]  flip,       // XORed into chk_word (error injection)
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
    // aligned clocks, rising edges in one time step as from one clock tree
    initial begin
        clk100 = 1'b0;
        clk200 = 1'b0;
    end
    always begin
        #2.5 if (!clk_stop) begin clk200 = 1'b1; clk100 = ~clk100; end
        #2.5 clk200 = 1'b0;
    end

    // bias block stand-in: bias_ok rises 300 ns after bias_en and falls with it
    logic bias_dly;
    assign #(300, 0) bias_dly = bias_en;
    assign bias_ok = bias_dly && !bias_kill;

    // monitor photodiode stand-in: mon_hi while the bias code is at mpd_code or above (511: an
    // open MPD), 200 ns after the code as md_sense's filter would give it
    logic mon_dly;
    assign #(200, 200) mon_dly = bias_on && ({1'b0, bias_code} >= mpd_code);
    // The delayed net is X for its first 200 ns, so it reads low until then, as a settled
    // comparator with no light would.
    assign mon_hi = mon_sel ? mon_in : (mon_dly === 1'b1);

    // device under test
    vcsel_ctrl #(.CHK(CHK)) u_dut (.clk100, .clk200, .rst_n, .reg_addr, .reg_wdata, .reg_we, .reg_re,
                      .reg_rdata, .word16, .th, .bias_en, .drv_en, .bias_ok, .mon_hi, .bias_code,
                      .bias_on, .apc_on, .s_code, .chk_word, .chk_valid, .irq);

    // sampler stand-in
    // word16 is regrouped into word32, low half first as the line sends it. The word16 before a
    // coincident edge is a low half, and the one before the next mid edge its high half.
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

    // thermometer watch
    th_watch u_watch (.clk(clk100), .stb(u_dut.stb), .th, .code(u_dut.code), .ones,
                      .multi(th_multi), .offtick(th_offtick), .bad(th_notherm),
                      .clears(th_clears), .steps(th_steps));
endmodule
