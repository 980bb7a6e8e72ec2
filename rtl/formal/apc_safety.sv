// -----------------------------------------------------------------------------------------------
// apc_safety.sv: the bias loop's safety rules as assertions
// -----------------------------------------------------------------------------------------------
`include "rule.svh"

module apc_safety (
    input  logic         clk,
    input  logic         rst_n,
    input  logic         stb,
    input  logic [6:0]   tick_count,     // tick's divider
    input  logic [3:0]   state,
    input  logic         bias_on,
    input  logic         drv_en,
    input  logic [188:0] th,
    input  logic [7:0]   code,           // therm count
    input  logic [7:0]   bias_code,
    input  logic [7:0]   bias_init,
    input  logic [7:0]   bias_max,
    input  logic         mon_s,          // mon_hi after the synchroniser, as the tick samples it
    input  logic [6:0]   max_ticks,      // apcloop's own count toward LASER_FAULT
    input  logic [8:0]   scaled_now,     // apcloop's registered 291 bias_code >> 8
    input  logic [8:0]   scaled_below,   // the same of bias_code - 1
    input  logic [7:0]   clamp_now,      // apcloop's registered clamp(bias_code)
    input  logic [7:0]   clamp_below,    // apcloop's registered clamp(bias_code - 1)
    input  logic [7:0]   flags
);
    localparam logic [3:0] OFF = 4'd0, BIAS = 4'd1, DATA = 4'd2, DRIVE = 4'd3, RAMP = 4'd4,
                           RUN = 4'd5, DOWN = 4'd6, STOP = 4'd7, FAULT = 4'd8, APC = 4'd9;
    localparam int         LASER_FAULT = 6;
    localparam int         FAULT_TICKS = 64;

    // reset
    // The sby flow turns every asynchronous reset into a synchronous one (async2sync), so a flop
    // reads its reset value in any cycle with rst_n low. rst_n is assumed low in the first cycle
    // and is free after it, so a reset may come at any time.
    logic first = 1'b1;
    always_ff @(posedge clk) first <= 1'b0;
    always_comb if (first) assume (!rst_n);

    logic past_valid;
    always_ff @(posedge clk) past_valid <= !first;

    // clamp(b), written apart from apcloop's
    function automatic logic [8:0] scaled(input logic [7:0] b);
        scaled = 9'((int'(b) * 291) >>> 8);
    endfunction
    function automatic logic [7:0] clamp(input logic [7:0] b);
        int product;
        product = (int'(b) * 291) >>> 8;
        clamp   = (product > 37) ? 8'(product - 37) : 8'd0;
    endfunction

    // state groups
    logic in_loop, tracking, dark_state;
    assign in_loop    = (state == APC) || (state == DATA) || (state == DRIVE) || (state == RAMP) ||
                        (state == RUN);
    assign tracking   = (state == DATA) || (state == DRIVE) || (state == RAMP) || (state == RUN);
    assign dark_state = (state == OFF) || (state == BIAS) || (state == STOP) || (state == FAULT);

    // LASER_FAULT count
    // A tick counts when it samples the code at BIAS_MAX and mon_s low. Any other tick, any cycle
    // outside APC to RUN, and a reset start the count again, so the ticks are in a row in APC to RUN.
    logic [7:0] dark_ticks;
    logic       at_max_dark;
    assign at_max_dark = (bias_code == bias_max) && !mon_s;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)                                          dark_ticks <= '0;
        else if (!in_loop)                                   dark_ticks <= '0;
        else if (stb && !at_max_dark)                        dark_ticks <= '0;
        else if (stb && dark_ticks != 8'(FAULT_TICKS))       dark_ticks <= dark_ticks + 8'd1;
    end

    // rules
    always_ff @(posedge clk) begin
`ifdef RULE_STEP
        // Rule 1 is read exactly. While bias_on stays high the code changes by at most one, and
        // only on an edge with stb high. The code is 0 whenever bias_on is low, and the edge that
        // raises bias_on takes it from 0 to min(BIAS_INIT, BIAS_MAX), because bias_dac's soft path
        // ramps the current at switch-on and at switch-off.
        if (!bias_on) assert (bias_code == 8'd0);
        if (past_valid && $past(bias_on) && bias_on) begin
            assert (bias_code == $past(bias_code) || bias_code == $past(bias_code) + 8'd1 ||
                    bias_code == $past(bias_code) - 8'd1);
            if (bias_code != $past(bias_code)) assert ($past(stb));
        end
        if (past_valid && !$past(bias_on) && bias_on)
            assert ($past(bias_code) == 8'd0 &&
                    bias_code == (($past(bias_init) > $past(bias_max)) ? $past(bias_max) :
                                                                          $past(bias_init)));
`endif
`ifdef RULE_MAX
        // rule 2
        assert (bias_code <= bias_max);
`endif
`ifdef RULE_FAULT
        // rule 3
        if (past_valid && state == FAULT && $past(state) != FAULT)
            assert (!bias_on && !drv_en && th == '0);
`endif
`ifdef RULE_LASER
        // Rule 4 holds the lane to FAULT with LASER_FAULT one edge after the 64th tick, when that
        // tick left it in APC to RUN. A disable or another fault on the same edge has already
        // taken it to DOWN or FAULT, and DOWN counts no ticks.
        if (past_valid && rst_n && $past(rst_n && in_loop && dark_ticks == 8'(FAULT_TICKS)))
            assert (state == FAULT && flags[LASER_FAULT]);

        // helper, the two counts agree
        assert (dark_ticks <= 8'(FAULT_TICKS));
        assert ({1'b0, max_ticks} == dark_ticks);
`endif
`ifdef RULE_CLAMP
        // rule 5
        assert (code <= clamp(bias_code));

        // helpers on tick, state and dark lane
        assert (tick_count <= 7'd99);
        if (stb) assert (tick_count == 7'd0);
        assert (state <= APC);
        if (dark_state) assert (!bias_on);
        if (in_loop) assert (bias_on);
        if (!bias_on) assert (bias_code == 8'd0 && code == 8'd0);

        // helper, clamps fresh off the tick
        if (tracking && tick_count != 7'd1)
            assert (scaled_now == scaled(bias_code) &&
                    scaled_below == scaled((bias_code == 8'd0) ? 8'd0 : bias_code - 8'd1));
        if (tracking && tick_count != 7'd1 && tick_count != 7'd2)
            assert (clamp_now == clamp(bias_code) &&
                    clamp_below == clamp((bias_code == 8'd0) ? 8'd0 : bias_code - 8'd1));
`endif
    end
endmodule

// bound into the top, inner registers by path
bind vcsel_ctrl apc_safety u_apc_safety (
    .clk        (clk100),
    .rst_n      (rst_n),
    .stb        (stb),
    .tick_count (u_tick.cnt),
    .state      (state),
    .bias_on    (bias_on),
    .drv_en     (drv_en),
    .th         (th),
    .code       (code),
    .bias_code  (bias_code),
    .bias_init  (bias_init),
    .bias_max   (bias_max),
    .mon_s      (mon_s),
    .max_ticks  (u_apcloop.max_ticks),
    .scaled_now (u_apcloop.sc_q),
    .scaled_below(u_apcloop.scm_q),
    .clamp_now  (u_apcloop.cl_q),
    .clamp_below(u_apcloop.clm_q),
    .flags      (u_regs.flags)
);
