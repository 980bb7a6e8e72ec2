// -----------------------------------------------------------------------------------------------
// apcloop.sv: laser bias loop on the monitor photodiode
// -----------------------------------------------------------------------------------------------
module apcloop (
    input  logic       clk,
    input  logic       rst_n,          // asynchronous assert, release synchronous to clk
    input  logic       stb,            // 1 MHz tick
    input  logic       mon_hi,         // md_sense's comparator, asynchronous
    input  logic       bias_on,        // bringup's bias_on
    input  logic       bias_on_d,      // bias_on on the next edge (bringup's next state)
    input  logic       apc,            // state APC: settle, then climb to lock
    input  logic       track,          // DATA, DRIVE, RAMP, RUN: follow mon_hi both ways
    input  logic       bias_ok_s,      // the bias block's reference is there
    input  logic       open_loop,      // APC_CTRL.open_loop: hold BIAS_INIT, no search
    input  logic [7:0] bias_init,
    input  logic [7:0] bias_min,
    input  logic [7:0] bias_max,
    input  logic [7:0] mod_code,       // therm count
    input  logic signed [11:0] temp,   // TEMP, 1/8 C
    input  logic [33*12-1:0] table_q,  // APC_TABLE0..32, Q8.4 set codes
    output logic [7:0] bias_code,
    output logic [7:0] s_code,         // md_sense's set current, 4 uA a code
    output logic [7:0] cap,            // the modulation's clamp for this tick
    output logic       locked,         // APC may pass to DATA on this edge
    output logic       mon_s,          // mon_hi after the synchroniser
    output logic       set_apc_timeout,
    output logic       set_laser_fault
);
    localparam logic [2:0] SETTLE_TICKS = 3'd4;      // md_sense's filter and comparator, 8 tau
    localparam logic [8:0] APC_TICKS    = 9'd400;    // APC_TIMEOUT
    localparam logic [6:0] FAULT_TICKS  = 7'd64;     // at BIAS_MAX with mon_hi low

    logic       mon_meta;
    logic [2:0] settle;                              // ticks in APC, up to SETTLE_TICKS
    logic [8:0] apc_ticks;                           // ticks in APC, up to APC_TICKS
    logic [6:0] max_ticks;                           // ticks in a row at BIAS_MAX, mon_hi low
    logic [8:0] sc_q, scm_q;                         // 291 b >> 8 of bias_code and bias_code - 1
    logic [7:0] cl_q, clm_q;                         // clamp(bias_code), clamp(bias_code - 1)
    logic       fall_q, fall_qq;                     // fall, one and two cycles late

    // set point
    // The set code comes from APC_TABLE at TEMP exactly as the modulation goal comes from TABLE,
    // saturated at 255.
    logic [8:0] s_value;
    /* verilator lint_off UNUSEDSIGNAL */   // modloop's own copy raises TEMP_RANGE
    logic       s_range;
    /* verilator lint_on UNUSEDSIGNAL */
    interp u_interp (.clk, .rst_n, .temp, .table_q, .value(s_value), .temp_range(s_range));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) s_code <= '0;
        else        s_code <= s_value[8] ? 8'd255 : s_value[7:0];
    end

    // mon_hi synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            mon_meta <= 1'b0;
            mon_s    <= 1'b0;
        end else begin
            mon_meta <= mon_hi;
            mon_s    <= mon_meta;
        end
    end

    // modulation clamp
    // clamp(b) = max(0, (291 b >> 8) - 37) keeps a zero at 2 mA or more with the DACs' worst gains
    // (62.5 uA a bias code, 55 uA a modulation code). The product and the offset take a stage each,
    // two cycles behind the code, which moves at most once a tick, so both are fresh on every tick
    // edge.
    function automatic logic [8:0] scaled_of(input logic [7:0] b);   // 291 b >> 8 = b + (35 b >> 8)
        scaled_of = 9'(({4'd0, b, 5'd0} + {8'd0, b, 1'b0} + {9'd0, b}) >> 8) + {1'b0, b};
    endfunction
    function automatic logic [7:0] clamp_of(input logic [8:0] q);
        clamp_of = (q > 9'd37) ? 8'(q - 9'd37) : 8'd0;
    endfunction

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sc_q  <= '0;
            scm_q <= '0;
            cl_q  <= '0;
            clm_q <= '0;
        end else begin
            sc_q  <= scaled_of(bias_code);
            scm_q <= scaled_of((bias_code == 8'd0) ? 8'd0 : bias_code - 8'd1);
            cl_q  <= clamp_of(sc_q);
            clm_q <= clamp_of(scm_q);
        end
    end

    // steps on the tick
    // A falling bias waits for the modulation: while the bias would fall, the modulation is held
    // to the clamp one code lower, and the bias steps down only once the modulation is already
    // there, so a zero never falls below the clamp's current.
    logic settled, climb, lock_now, step_up, fall, step_dn, at_max_low;
    assign settled  = (settle == SETTLE_TICKS);
    assign climb    = apc && settled && !open_loop && bias_ok_s && !mon_s;
    assign lock_now = apc && settled && bias_ok_s && (open_loop || mon_s);
    assign step_up  = stb && (climb || (track && !open_loop && !mon_s)) && (bias_code < bias_max);
    assign fall     = track && !open_loop && mon_s && (bias_code > bias_min);
    assign step_dn  = stb && track && fall_qq && (bias_code > bias_min) && (mod_code <= clm_q);
    assign cap      = fall_q ? clm_q : cl_q;
    assign locked   = stb && lock_now;

    // fall, registered
    // The bias_min compare is kept off the path from cap through modloop into the th lines.
    // modloop registers its target from cap a cycle later, so the tick's down step reads fall two
    // cycles late, exactly as the target it stepped the modulation to.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) {fall_qq, fall_q} <= '0;
        else        {fall_qq, fall_q} <= {fall_q, fall};
    end

    // LASER_FAULT: ticks at BIAS_MAX with mon_hi low, in APC to RUN only, so that a disable at
    // BIAS_MAX ramps down in DOWN as it should
    assign at_max_low      = (apc || track) && (bias_code == bias_max) && !mon_s;
    assign set_laser_fault = (apc || track) && (max_ticks == FAULT_TICKS);
    assign set_apc_timeout = apc && (apc_ticks == APC_TICKS);

    // code and counters
    // The code is 0 whenever bias_on is low. It takes min(BIAS_INIT, BIAS_MAX) on the edge that
    // raises bias_on, where bias_dac's soft path ramps the current, and moves one code a tick after.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            bias_code <= '0;
            settle    <= '0;
            apc_ticks <= '0;
            max_ticks <= '0;
        end else begin
            if (!bias_on_d)                 bias_code <= '0;
            else if (!bias_on)              bias_code <= (bias_init > bias_max) ? bias_max : bias_init;
            else if (step_up)               bias_code <= bias_code + 8'd1;
            else if (step_dn)               bias_code <= bias_code - 8'd1;

            if (!apc) begin
                settle    <= '0;
                apc_ticks <= '0;
            end else if (stb) begin
                if (!settled)               settle <= settle + 3'd1;
                if (apc_ticks != APC_TICKS) apc_ticks <= apc_ticks + 9'd1;
            end

            if (!(apc || track))            max_ticks <= '0;
            else if (stb)                   max_ticks <= at_max_low ?
                                                ((max_ticks == FAULT_TICKS) ? max_ticks : max_ticks + 7'd1) : '0;
        end
    end
endmodule
