// -----------------------------------------------------------------------------------------------
// tb_loop.sv: cocotb harness of tick, modloop and therm (bench only)
// -----------------------------------------------------------------------------------------------
`timescale 1ns / 1ps
module tb_loop (
    input  logic              rst_n,
    input  logic              run,          // run, to_zero and clr stand in for bringup
    input  logic              to_zero,
    input  logic              clr,
    input  logic              loop_en,
    input  logic [7:0]        man_code,
    input  logic signed [11:0] temp,
    input  logic              direct,       // therm takes d_up, d_dn, past the loop's limits
    input  logic              d_up,
    input  logic              d_dn,
    output logic              clk,
    output logic              stb,
    output logic [188:0]      th,
    output logic [7:0]        code,
    output logic [7:0]        goal,
    output logic              at_goal,
    output logic              temp_range,
    output logic              code_sat,
    output logic [7:0]        ones,
    output int                th_multi,
    output int                th_offtick,
    output int                th_notherm,
    output int                th_clears,
    output int                th_steps
);
    `include "table_init.svh"            // the table at its reset contents

    initial clk = 1'b0;
    always #5 clk = ~clk;

    // loop, thermometer and watch
    logic up, dn;
    tick u_tick (.clk, .rst_n, .stb);
    // no bias loop here: its clamp stands above every code
    logic clamped;
    modloop u_modloop (.clk, .rst_n, .run, .to_zero, .loop_en, .man_code, .temp,
                       .table_q(TABLE_INIT), .code, .up, .dn, .cap(8'd255), .goal, .at_goal,
                       .clamped, .temp_range, .code_sat);
    therm u_therm (.clk, .rst_n, .stb, .up(direct ? d_up : up), .dn(direct ? d_dn : dn), .clr,
                   .th, .code);
    th_watch u_watch (.clk, .stb, .th, .code, .ones, .multi(th_multi), .offtick(th_offtick),
                      .bad(th_notherm), .clears(th_clears), .steps(th_steps));
endmodule
