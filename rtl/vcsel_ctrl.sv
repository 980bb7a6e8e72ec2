// -----------------------------------------------------------------------------------------------
// vcsel_ctrl.sv: lane logic top
// -----------------------------------------------------------------------------------------------
module vcsel_ctrl #(
    parameter bit CHK = 1'b1         // 0: no bench-side checker, CHK_ERR and CHK_BITS read 0
) (
    // every output comes from a flop
    input  logic         clk100,
    input  logic         clk200,     // 2 x clk100, rising edges aligned (one clock tree)
    input  logic         rst_n,      // clears th, bias_en and drv_en with no clock
    input  logic [7:0]   reg_addr,
    input  logic [15:0]  reg_wdata,
    input  logic         reg_we,
    input  logic         reg_re,
    output logic [15:0]  reg_rdata,
    output logic [15:0]  word16,     // to the serializer, on clk200
    output logic [188:0] th,
    output logic         bias_en,
    output logic         drv_en,
    input  logic         bias_ok,
    input  logic         mon_hi,     // md_sense's comparator, asynchronous
    output logic [7:0]   bias_code,  // to bias_dac
    output logic         bias_on,
    output logic         apc_on,     // to md_sense
    output logic [7:0]   s_code,     // md_sense's set current
    input  logic [31:0]  chk_word,   // from the bench sampler, on clk100
    input  logic         chk_valid,
    output logic         irq
);
    logic        stb;
    logic        enable, loop_en, chk_en;
    logic [1:0]  prbs_sel;
    logic [7:0]  man_code, code, goal;
    logic signed [11:0] temp;
    logic [33*12-1:0] table_q, apc_table_q;
    logic        bias_fault;
    logic        open_loop, limits_lock, idle, bias_on_d, apc, track, locked, mon_s, clamped;
    logic        set_apc_timeout, set_laser_fault;
    logic [7:0]  bias_init, bias_min, bias_max, cap;
    logic [3:0]  state;
    logic        data_en, run, to_zero, clr, set_timeout, set_lost, bias_ok_s, at_goal;
    logic        up, dn, temp_range, code_sat;
    logic [31:0] gen_word;
    logic        gen_valid;
    /* verilator lint_off UNUSEDSIGNAL */   // the serializer takes every word16; bring-up times
    logic        word16_valid;              // its framing in cycles (DATA), not from this valid
    /* verilator lint_on UNUSEDSIGNAL */
    logic [31:0] chk_err, chk_bits;
    logic        chk_locked;

    // tick and registers
    tick u_tick (.clk(clk100), .rst_n, .stb);

    regs u_regs (
        .clk(clk100), .rst_n,
        .reg_addr, .reg_wdata, .reg_we, .reg_re, .reg_rdata,
        .enable, .prbs_sel, .loop_en, .chk_en, .man_code, .temp, .table_q,
        .open_loop, .bias_init, .bias_min, .bias_max, .apc_table_q, .limits_lock,
        .code, .goal, .state, .bias_en, .drv_en, .bias_ok_s, .chk_locked, .bias_on, .apc_on, .mon_s,
        .bias_code, .s_code, .chk_err, .chk_bits,
        .set_temp_range(temp_range), .set_code_sat(code_sat),
        .set_bias_timeout(set_timeout), .set_bias_lost(set_lost),
        .set_apc_timeout, .set_laser_fault, .set_mod_clamp(stb && clamped),
        .bias_fault, .irq
    );
    assign limits_lock = !idle;

    // sequencer, loops and thermometer
    bringup u_bringup (
        .clk(clk100), .rst_n, .stb, .enable,
        .fault_hold(bias_fault),
        .bias_ok, .code, .at_goal, .locked, .apc_fault(set_apc_timeout || set_laser_fault),
        .bias_en, .drv_en, .bias_on, .bias_on_d, .apc_on, .apc, .track, .idle,
        .data_en, .run, .to_zero, .clr,
        .set_timeout, .set_lost, .bias_ok_s, .state
    );

    apcloop u_apcloop (
        .clk(clk100), .rst_n, .stb, .mon_hi, .bias_on, .bias_on_d, .apc, .track, .bias_ok_s,
        .open_loop, .bias_init, .bias_min, .bias_max, .mod_code(code), .temp,
        .table_q(apc_table_q), .bias_code, .s_code, .cap, .locked, .mon_s, .set_apc_timeout,
        .set_laser_fault
    );

    modloop u_modloop (
        .clk(clk100), .rst_n, .run, .to_zero, .loop_en, .man_code, .temp, .table_q, .code,
        .up, .dn, .cap, .goal, .at_goal, .clamped, .temp_range, .code_sat
    );

    therm u_therm (.clk(clk100), .rst_n, .stb, .up, .dn, .clr, .th, .code);

    // word path
    prbs_gen u_gen (.clk(clk100), .rst_n, .en(data_en), .sel(prbs_sel),
                    .word(gen_word), .valid(gen_valid));

    gearbox u_gearbox (.clk100, .clk200, .rst_n, .in_word(gen_word), .in_valid(gen_valid),
                       .out_word(word16), .out_valid(word16_valid));

    // bench-side checker
    if (CHK) begin : g_chk
        prbs_chk u_chk (.clk(clk100), .rst_n, .sel(prbs_sel), .word(chk_word), .valid(chk_valid),
                        .count_en(chk_en), .errors(chk_err), .checked(chk_bits),
                        .locked(chk_locked));
    end else begin : g_no_chk
        /* verilator lint_off UNUSEDSIGNAL */   // the checker's inputs have no load without it
        logic unused;
        assign unused = ^{chk_word, chk_valid, chk_en};
        /* verilator lint_on UNUSEDSIGNAL */
        assign chk_err    = '0;
        assign chk_bits   = '0;
        assign chk_locked = 1'b0;
    end
endmodule
